import pathlib
import re

import numpy as np
import pytest

from heiquad import bench_dist, measure, response, sim, tones

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write_tran(path, t, v, name="vbp"):
    lines = [f" {'time':<15} {name:<15}"]
    lines += [f" {a: .8e} {b: .8e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


# TONES

def test_selectivity_known_ratio_both_orders(tmp_path):
    t = np.linspace(0, 22.2e-6, 40001)
    v = 0.05 * np.sin(2 * np.pi * 2e6 * t) + 0.005 * np.sin(2 * np.pi * 3e6 * t)
    write_tran(tmp_path / "a.txt", t, v)
    assert tones.selectivity_db(tmp_path / "a.txt") == pytest.approx(20.0, abs=0.05)
    v = 0.005 * np.sin(2 * np.pi * 2e6 * t) + 0.05 * np.sin(2 * np.pi * 3e6 * t)
    write_tran(tmp_path / "b.txt", t, v)
    assert tones.selectivity_db(tmp_path / "b.txt") == pytest.approx(-20.0, abs=0.05)


def test_hd3_known_answer(tmp_path):
    f0 = 2.0137e6
    t = np.linspace(0, tones.SETTLE_S + 20 / f0 + 0.2e-6, 60001)
    v = 0.08 * np.sin(2 * np.pi * f0 * t) + 0.0008 * np.sin(2 * np.pi * 3 * f0 * t)
    write_tran(tmp_path / "h.txt", t, v)
    assert tones.hd3(tmp_path / "h.txt", f0) == pytest.approx(-40.0, abs=0.1)


def test_tones_short_record_fails(tmp_path):
    t = np.linspace(0, 15e-6, 3001)
    write_tran(tmp_path / "s.txt", t, np.sin(2 * np.pi * 2e6 * t))
    with pytest.raises(measure.MeasureError):
        tones.selectivity_db(tmp_path / "s.txt")


def test_tones_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        tones.selectivity_db(tmp_path / "none.txt")


def test_tone_sources_chain_and_amplitude():
    text = bench_dist.tone_sources([2.0e6, 3.0e6], 0.04)
    lines = text.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("Vsp0 srcp tp1 sin(0 0.02 2000000.0 0 0 0)")
    assert lines[1].startswith("Vsp1 tp1 vcm sin(0 0.02 3000000.0 0 0 0)")
    assert lines[2].endswith("180)") and lines[2].startswith("Vsn0 srcn tn1")
    assert bench_dist.tone_sources([2.0e6], 0.08).splitlines()[0] == "Vsp0 srcp vcm sin(0 0.04 2000000.0 0 0 0)"


# RESPONSE

def test_response_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        response.read(tmp_path / "response.txt")


# NETLIST HELPERS

def test_typical_codes_read_from_the_one_file():
    fc, qc = sim.typical_codes()
    text = (ROOT / "benches" / "codes.inc").read_text()
    assert f"fc_typ={fc}" in text and f"qc_typ={qc}" in text
    assert 0 <= fc <= 127 and 0 <= qc <= 15


def test_mos_devices_of_the_signal_path():
    paths = [device[0] for device in sim.mos_devices(["XGin", "XG3"])]
    assert len(paths) == 18  # 10 in hq_ota, 8 in hq_ota_damp
    assert "@n.xdut.xgin.xm1.nsg13_lv_nmos" in paths
    assert "@n.xdut.xg3.xm5.nsg13_lv_pmos" in paths


def test_mos_devices_of_an_extracted_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* extracted\n"
        ".subckt hq_ota inp inn outp outn vtail vcasn vload vcmc vdd vss\n"
        "X0 outn vcasn dp vss sg13_lv_nmos w=16u l=0.5u\n"
        "X1 dp inp\n+ sp vss sg13_lv_nmos w=4u l=0.15u\n"
        "C0 outn vss 1f\n"
        "X2 outn vload vdd vdd sg13_lv_pmos w=96u l=4u\n"
        ".ends\n"
        ".subckt hq_ota_eq inp inn outp outn vtail vcasn vload vcmc vdd vss\n"
        "Xa outp vcasn dn vss sg13_lv_nmos w=14u l=0.5u\n"
        ".ends\n")
    devices = sim.mos_devices(["XGin", "XG4"], netlists=[netlist])
    assert devices == [
        ("@n.xdut.xgin.x0.nsg13_lv_nmos", "outn", "vcasn", "dp"),
        ("@n.xdut.xgin.x1.nsg13_lv_nmos", "dp", "inp", "sp"),
        ("@n.xdut.xgin.x2.nsg13_lv_pmos", "outn", "vload", "vdd"),
        ("@n.xdut.xg4.xa.nsg13_lv_nmos", "outp", "vcasn", "dn"),
    ]
    with pytest.raises(sim.SimError):
        sim.mos_devices(["XG1", "XG3"], netlists=[netlist])  # hq_ota_damp is not in the file


def test_is_dummy():
    assert sim.is_dummy(("@n.x0", "vss", "vss", "vss"))
    assert sim.is_dummy(("@n.x1", "vss", "inp", "vss"))
    assert not sim.is_dummy(("@n.x2", "dp", "inp", "sp"))
    assert not sim.is_dummy(("@n.x3", "sp", "inp", "dp"))  # drain and source swapped by the extraction


def test_mos_devices_unknown_instance_fails():
    with pytest.raises(sim.SimError):
        sim.mos_devices(["XG9"])


def test_filter_deck_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimError):
        sim.filter_deck("t", "", 31, 2)


def test_run_fails_on_ngspice_error(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXbad a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path)


def test_run_passes_a_clean_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = sim.run(deck, tmp_path)
    value = float(re.search(r"v\(b\) = (\S+)", log).group(1))
    assert value == pytest.approx(0.75, rel=1e-6)
