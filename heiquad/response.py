"""Figures of the response bench at the typical codes, with no trim search."""

import os
import pathlib
import sys

from heiquad import measure, wrdata


def read(path):
    data = wrdata.read_wrdata(path, ["hbp", "hlp"], complex_names=["hbp", "hlp"])
    return data["frequency"], data["hbp"], data["hlp"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set (run through signoff)")
    figures = measure.bandpass_figures(*read(pathlib.Path(folder) / "response.txt"))
    print(f"fp_mhz = {figures['fp_hz'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_bp_db = {figures['gain_bp_db']:.4f}")
    print(f"gain_lp_db = {figures['gain_lp_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"response: {error}", file=sys.stderr)
        sys.exit(1)
