"""heiquad.wrdata.read_wrdata on files that ngspice-45 wrote (tests/cases/*.cir made them) and on garbled ones."""

import math
from pathlib import Path

import numpy as np
import pytest

from heiquad.measure import MeasureError, bandpass_figures, hd3_dbc, tone_ratio_db
from heiquad.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_biquad_ac_complex_columns_and_figures():
    d = read_wrdata(CASES / "biquad_ac.txt", ["v(bp)", "v(lp)", "mag(v(bp))"])
    assert set(d) == {"frequency", "v(bp)", "v(lp)", "mag(v(bp))"}
    f, bp, lp = d["frequency"], d["v(bp)"], d["v(lp)"]
    assert np.iscomplexobj(bp) and np.iscomplexobj(lp)
    assert not np.iscomplexobj(d["mag(v(bp))"]) and not np.iscomplexobj(f)
    assert len(f) == 31 and f[0] == 1.4e6
    np.testing.assert_allclose(np.abs(bp), d["mag(v(bp))"], rtol=1e-7)
    # The lowpass node integrates the bandpass node: v(lp) = w0/(j w) v(bp).
    np.testing.assert_allclose(lp, (2e6 / f) * bp / 1j, rtol=1e-6)
    r = bandpass_figures(f, bp, lp)
    assert r["fp_hz"] == pytest.approx(2.0e6, rel=2e-3)
    assert r["q"] == pytest.approx(8.0, rel=1e-2)
    assert r["gain_bp_db"] == pytest.approx(0.0, abs=0.05)
    assert r["gain_lp_db"] == pytest.approx(0.0, abs=0.05)


def test_complex_names_given():
    path = CASES / "biquad_ac.txt"
    d = read_wrdata(path, ["v(bp)", "mag(v(bp))"], complex_names=["v(bp)"])
    assert np.iscomplexobj(d["v(bp)"])
    with pytest.raises(MeasureError, match="one column"):
        read_wrdata(path, ["mag(v(bp))"], complex_names=["mag(v(bp))"])
    # named as real while written twice: two real vectors of one name, ambiguous
    with pytest.raises(MeasureError, match="more than one"):
        read_wrdata(path, ["v(bp)"], complex_names=[])
    with pytest.raises(MeasureError, match="not all among names"):
        read_wrdata(path, ["v(bp)"], complex_names=["v(lp)"])


def test_tran_tones_real_timesteps():
    d = read_wrdata(CASES / "tones_tran.txt", ["v(x)", "v(y)"])
    t = d["time"]
    assert not np.iscomplexobj(d["v(x)"])
    assert t[0] == 0.0 and t[-1] == pytest.approx(2.2e-6)
    assert (np.diff(t) > 0).all() and np.ptp(np.diff(t)) > 1e-8  # ngspice's own, irregular steps
    assert hd3_dbc(t, d["v(x)"], 1e6, 0.2e-6, 2) == pytest.approx(-40.0, abs=0.15)
    assert tone_ratio_db(t, d["v(y)"], 2e6, 3e6, 1e6, 0.2e-6, 2) == pytest.approx(20 * math.log10(3), abs=0.15)


def test_expressions_complex_and_real_mixed():
    names = ["v(a,b)", "v(b)-v(c)", "mag(v(c))", "db(v(b))", "v(c)"]
    d = read_wrdata(CASES / "rc_expr_ac.txt", names)
    for n in ("v(a,b)", "v(b)-v(c)", "v(c)"):
        assert np.iscomplexobj(d[n]), n
    for n in ("mag(v(c))", "db(v(b))"):
        assert not np.iscomplexobj(d[n]), n
    # v(a) = 1: the three complex vectors add up to it, real and imaginary parts alike
    np.testing.assert_allclose(d["v(a,b)"] + d["v(b)-v(c)"] + d["v(c)"], 1.0, atol=1e-8)
    np.testing.assert_allclose(d["mag(v(c))"], np.abs(d["v(c)"]), rtol=1e-7)
    vb = d["v(b)-v(c)"] + d["v(c)"]
    np.testing.assert_allclose(d["db(v(b))"], 20 * np.log10(np.abs(vb)), atol=1e-6)
    assert (d["v(c)"].imag <= 0).all()  # a lowpass lags: the imaginary column is the second


def test_lookup_ignores_letter_case():
    d = read_wrdata(CASES / "rc_expr_ac.txt", ["V(C)", "FREQUENCY"])
    assert np.iscomplexobj(d["V(C)"])
    np.testing.assert_array_equal(d["FREQUENCY"], d["frequency"])


def test_name_with_spaces():
    d = read_wrdata(CASES / "rc_spaced_ac.txt", ["v(b) - v(c)", "v(c)"])
    assert np.iscomplexobj(d["v(b) - v(c)"])
    # not asked for, the spaced name splits into three and the header no longer fits the rows
    with pytest.raises(MeasureError, match="spaces"):
        read_wrdata(CASES / "rc_spaced_ac.txt", ["v(c)"])


def test_scale_repeated_without_singlescale():
    d = read_wrdata(CASES / "rc_nosingle_ac.txt", ["v(b)", "mag(v(c))"])
    assert np.iscomplexobj(d["v(b)"]) and not np.iscomplexobj(d["mag(v(c))"])
    assert len(d["frequency"]) == 13


def test_appended_second_header_refused():
    with pytest.raises(MeasureError, match="appendwrite"):
        read_wrdata(CASES / "rc_append_ac.txt", ["v(c)"])


HEADER = " time            v(out)          v(in)          \n"
ROW = " {:.8e} {: .8e} {: .8e} \n"


def write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_garbled_files(tmp_path):
    good = HEADER + "".join(ROW.format(i * 1e-9, 0.1 * i, -0.2 * i) for i in range(5))
    d = read_wrdata(write(tmp_path, good), ["v(out)", "v(in)"])
    np.testing.assert_allclose(d["v(in)"], -0.2 * np.arange(5))
    assert d["time"].dtype == float

    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(write(tmp_path, good), ["v(nowhere)"])
    ragged = good + " 5.0e-09  1.0e-01\n"
    with pytest.raises(MeasureError, match=":7: 2 columns"):
        read_wrdata(write(tmp_path, ragged), ["v(out)"])
    for token in ("abc", "nan", "-inf", "1.0e-01x", "1_000"):
        bad = good + f" 5.0e-09  {token}  1.0\n"
        with pytest.raises(MeasureError, match="non-numeric"):
            read_wrdata(write(tmp_path, bad), ["v(out)"])
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(write(tmp_path, HEADER), ["v(out)"])
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, "\n\n"), ["v(out)"])
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, good.split("\n", 1)[1]), ["v(out)"])
    with pytest.raises(MeasureError, match="non-finite"):
        read_wrdata(write(tmp_path, good + " 5.0e-09  1e999  1.0\n"), ["v(out)"])
    with pytest.raises(MeasureError, match="names"):
        read_wrdata(write(tmp_path, good), [])
    copy_differs = " time            v(a)            time            v(b)\n 1.0 2.0 1.0 3.0\n 2.0 2.0 2.5 3.0\n"
    with pytest.raises(MeasureError, match="differs from the scale"):
        read_wrdata(write(tmp_path, copy_differs), ["v(a)"])
    with pytest.raises(MeasureError, match="cannot read"):
        (tmp_path / "bin.txt").write_bytes(b"\xff\xfe\x00garbage")
        read_wrdata(tmp_path / "bin.txt", ["v(out)"])
