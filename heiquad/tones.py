"""Tone figures of a transient: selectivity of 2.0 MHz over 3.0 MHz, and HD3."""

from heiquad import measure, sim, wrdata

SETTLE_S = 12e-6
F_BASE = 1.0e6
WINDOW_PERIODS = 10


def selectivity_db(path):
    """Ratio of the 2.0 MHz tone to the 3.0 MHz tone at BP, over 10 us after 12 us of settling."""
    data = wrdata.read_wrdata(path, ["vbp"])
    return measure.tone_ratio_db(data["time"], data["vbp"], 2.0e6, 3.0e6, F_BASE,
                                 SETTLE_S, WINDOW_PERIODS)


def hd3(path, f0, periods=20):
    data = wrdata.read_wrdata(path, ["vbp"])
    return measure.hd3_dbc(data["time"], data["vbp"], f0, SETTLE_S, periods)


def main():
    print(f"sel_db = {selectivity_db(sim.signoff_dir() / 'tones.txt'):.3f}")


if __name__ == "__main__":
    sim.bench_main("func", main)
