"""BP and LP responses that an .ac run writes with wrdata, and their printed figures."""

from heiquad import wrdata


def read(path):
    data = wrdata.read_wrdata(path, ["hbp", "hlp"], complex_names=["hbp", "hlp"])
    return data["frequency"], data["hbp"], data["hlp"]


def print_figures(figures):
    print(f"fp_mhz = {figures['fp_hz'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_bp_db = {figures['gain_bp_db']:.4f}")
    print(f"gain_lp_db = {figures['gain_lp_db']:.4f}")

