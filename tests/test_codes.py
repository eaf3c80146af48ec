import pathlib
import re
import subprocess

from heiquad import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_tt_search_returns_fc_typ(tmp_path):
    """The typical fp code is what the trim search finds at tt, with the typical Q code."""
    fc_typ, _ = sim.typical_codes()
    result = subprocess.run(
        ["signoff", "sim", "signoff/heiquad.toml", "tune", "--corner", "tt",
         "--out", str(tmp_path / "tune")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"fc_code=(\d+)", result.stdout)
    assert found, result.stdout + result.stderr
    assert int(found.group(1)) == fc_typ
