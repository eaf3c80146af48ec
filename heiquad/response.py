"""Figures of the response bench at the typical codes, with no trim search."""

from heiquad import measure, sim, wrdata


def read(path):
    data = wrdata.read_wrdata(path, ["hbp", "hlp"], complex_names=["hbp", "hlp"])
    return data["frequency"], data["hbp"], data["hlp"]


def print_figures(figures):
    print(f"fp_mhz = {figures['fp_hz'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_bp_db = {figures['gain_bp_db']:.4f}")
    print(f"gain_lp_db = {figures['gain_lp_db']:.4f}")


def main():
    print_figures(measure.bandpass_figures(*read(sim.signoff_dir() / "response.txt")))


if __name__ == "__main__":
    sim.bench_main("response", main)
