"""calnoise bench: the decision's noise at the trim's code, and the chance that hq_cal decides a bit wrongly."""

import math
import re

import numpy as np

from heiquad import bench_tune, cal, measure, sim, wrdata

PERIOD = 500e-9
AMPLITUDE = 20e-3  # the least LP amplitude in calibration that the rows allow
COUPLING = 24e-15  # hq_cmp's coupling capacitors at the typical cap corner
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
HELD = {"g1": "vb", "g2": "vb", "g3": "vl"}  # zeroed nodes and their zeroing levels
HOLD = "1g"
RTL = sim.ROOT / "rtl" / "hq_cal.sv"

# The comparator amplifies: cal_en high, az and cmp_clk low. Its zeroed nodes float then on the
# charge the switches left, which an operating point cannot find, so each is held at its zeroing
# level by 1 Gohm. Their noise lies below 6 kHz, where the difference of two samples removes it;
# the kT/C that the switches leave is added apart.
HOLDERS = "\n".join(f"Rhold{node}{side} xdut.xcmp.{node}{side} xdut.xcmp.{level} {HOLD}"
                    for node, level in HELD.items() for side in "ab")

NOISE = """.control
alter @ven[dc] = {vdd}
op
print {levels}
ac dec 50 10k 1G
let hlp = v(lpp) - v(lpn)
let hg1 = v(xdut.xcmp.g1a) - v(xdut.xcmp.g1b)
let hg3 = v(xdut.xcmp.g3a) - v(xdut.xcmp.g3b)
set wr_singlescale
set wr_vecnames
wrdata gains.txt hlp hg1 hg3
noise v(xdut.xcmp.g3a, xdut.xcmp.g3b) Vsp dec 50 10k 1G
setplot noise1
let g3 = onoise_spectrum
wrdata g3noise.txt g3
noise v(lpp, lpn) Vsp dec 50 10k 1G
setplot noise3
let lp = onoise_spectrum
wrdata lpnoise.txt lp
.endc"""


def rtl_parameter(text, name):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise sim.SimError(f"rtl/hq_cal.sv sets {name} {len(found)} times, expected once")
    return int(found[0])


def read_op(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasureError(f"the operating point printed {name} {len(found)} times")
        values[name] = float(found[0])
    return values


def read_complex(path, names):
    data = wrdata.read_wrdata(path, names, complex_names=names)
    return data["frequency"], {name: data[name] for name in names}


def main():
    folder = sim.signoff_dir()
    vdd = float(sim.env_value("SIGNOFF_VDD"))
    kelvin = float(sim.env_value("SIGNOFF_TEMP")) + 273.15
    corner = sim.env_value("SIGNOFF_CORNER")
    _, qc = sim.typical_codes()
    text = RTL.read_text()
    decisions, rounds = rtl_parameter(text, "DECISIONS"), rtl_parameter(text, "ROUNDS")

    # SIGNAL HALF A CODE FROM THE THRESHOLD
    # LP's phase moves by 2Q radians per unit of detuning, so V(T/4) - V(3T/4) moves by 2A 2Q delta
    code = bench_tune.trim_fc(folder, qc)
    step = code + 1 if code < 127 else code - 1
    here = bench_tune.response(folder, code, qc, f"fp_fc{code}", points=2000, start="1.7Meg", stop="2.4Meg")
    there = bench_tune.response(folder, step, qc, f"fp_fc{step}", points=2000, start="1.7Meg", stop="2.4Meg")
    delta = abs(there["fp_hz"] / here["fp_hz"] - 1)
    signal = 2 * AMPLITUDE * 2 * here["q"] * delta / 2

    # NOISE AT THE LATCH INPUT
    levels = [f"v(xdut.xcmp.{node}{side})" for node in HELD for side in "ab"]
    levels += [f"v(xdut.xcmp.{level})" for level in sorted(set(HELD.values()))]
    analysis = NOISE.format(vdd=vdd, levels=" ".join(levels))
    run_folder = folder / "noise"
    log = sim.run(sim.filter_deck("Heiquad decision noise at the comparator", analysis, code, qc,
                                  sources="Vsp srcp vcm dc 0 ac 0.5\nVsn srcn vcm dc 0 ac 0.5 180\n" + HOLDERS),
                  run_folder, "noise")
    op = read_op(log, levels)
    for node, level in HELD.items():
        for side in "ab":
            off = op[f"v(xdut.xcmp.{node}{side})"] - op[f"v(xdut.xcmp.{level})"]
            if abs(off) > 0.01:
                raise measure.MeasureError(f"{node}{side} sits {1e3 * off:.1f} mV from {level}: not held")

    f, gains = read_complex(run_folder / "gains.txt", ["hlp", "hg1", "hg3"])
    g3 = wrdata.read_wrdata(run_folder / "g3noise.txt", ["g3"])
    lp = wrdata.read_wrdata(run_folder / "lpnoise.txt", ["lp"])
    at = int(np.argmin(abs(f - 1 / PERIOD)))
    to_g3 = abs(gains["hg3"][at] / gains["hlp"][at])
    to_g1 = abs(gains["hg1"][at] / gains["hlp"][at])
    sampled = cal.sampled_sigma(g3["frequency"], g3["g3"], PERIOD) / to_g3
    lp_alone = cal.sampled_sigma(lp["frequency"], lp["lp"], PERIOD)
    passive = corner_cap_scale(corner)
    held = cal.ktc_sigma(kelvin, COUPLING * passive / to_g1, to_g1)
    sigma = math.hypot(sampled, held)

    p = 0.5 * math.erfc(signal / sigma / math.sqrt(2))
    wrong = cal.wrong_majority(p, decisions, rounds)
    print(f"fc_code = {code}")
    print(f"* fp {here['fp_hz'] / 1e6:.4f} MHz at fc {code}, {there['fp_hz'] / 1e6:.4f} MHz at fc {step}, "
          f"Q {here['q']:.2f}")
    print(f"* LP to the latch input {to_g3:.2f} at 2.0 MHz, to g1 {to_g1:.3f}")
    print(f"* V(T/4) - V(3T/4), rms: LP alone {1e3 * lp_alone:.3f} mV, LP and the preamplifier "
          f"{1e3 * sampled:.3f} mV, kT/C on g1 {1e3 * held:.3f} mV")
    print(f"sigma_mv = {1e3 * sigma:.4f}")
    print(f"signal_mv = {1e3 * signal:.4f}")
    print(f"* one decision half a code from the threshold is wrong with {p:.4g}; "
          f"{decisions} decisions a round, {rounds} rounds")
    print(f"wrong_per_thousand = {1e3 * wrong:.4f}")


def corner_cap_scale(corner):
    """The cap corner's scale on cap_cmim for a signoff corner name."""
    passive = {"tt": "typ", "ss_cold": "wcs", "ff_hot": "bcs"}.get(corner)
    if passive is None:
        raise sim.SimError(f"no cap corner known for {corner}")
    return CAP_SCALE[passive]


if __name__ == "__main__":
    sim.bench_main("calnoise", main)
