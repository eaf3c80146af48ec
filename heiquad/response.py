"""BP and LP responses that an .ac run writes with wrdata, and their printed figures."""

import os
import pathlib
import sys

from heiquad import measure, wrdata


def read(path):
    data = wrdata.read_wrdata(path, ["hbp", "hlp"], complex_names=["hbp", "hlp"])
    return data["frequency"], data["hbp"], data["hlp"]


def print_figures(figures):
    print(f"fp_mhz = {figures['fp_hz'] / 1e6:.5f}")
    print(f"q = {figures['q']:.4f}")
    print(f"gain_bp_db = {figures['gain_bp_db']:.4f}")
    print(f"gain_lp_db = {figures['gain_lp_db']:.4f}")


def main():
    """Post of the response bench: the figures of response.txt in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("response: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print_figures(measure.bandpass_figures(*read(pathlib.Path(folder) / "response.txt")))
    except measure.MeasureError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
