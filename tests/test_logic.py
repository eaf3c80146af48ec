"""The logic bench's reading of the testbench's output and its copy of the clock-gating cell."""

import pytest

from heiquad import bench_logic
from heiquad.sim import SimError


def output(counts=None, total=None, extra=""):
    counts = counts or {name: 0 for name in bench_logic.CASES}
    lines = ["reset: search began 323 clocks after the release"]
    lines += [f"case {name} failures {count}" for name, count in counts.items()]
    lines.append(f"failures = {sum(counts.values()) if total is None else total}")
    return "\n".join(lines) + "\n" + extra


# ---------------------------------------------------------------- OUTPUT


def test_known_output():
    counts = {name: 0 for name in bench_logic.CASES}
    counts["window"] = 3
    counts["pd"] = 2
    found, total = bench_logic.failures_of(output(counts))
    assert total == 5
    assert found["window"] == 3 and found["pd"] == 2 and found["targets"] == 0


def test_missing_case():
    counts = {name: 0 for name in bench_logic.CASES if name != "idle"}
    with pytest.raises(SimError, match="idle"):
        bench_logic.failures_of(output(counts))


def test_garbled_count():
    text = output().replace("case noisy failures 0", "case noisy failures x")
    with pytest.raises(SimError, match="garbled"):
        bench_logic.failures_of(text)
    with pytest.raises(SimError, match="garbled"):
        bench_logic.failures_of(output().replace("failures = 0", "failures = -1"))


def test_total_not_the_sum():
    counts = {name: 0 for name in bench_logic.CASES}
    counts["edges"] = 4
    with pytest.raises(SimError, match="sum"):
        bench_logic.failures_of(output(counts, total=3))


def test_case_twice_or_no_total():
    with pytest.raises(SimError, match="twice"):
        bench_logic.failures_of(output(extra="case pd failures 0\n"))
    with pytest.raises(SimError, match="no total"):
        bench_logic.failures_of(output().replace("failures = 0\n", ""))
    with pytest.raises(SimError):
        bench_logic.failures_of("")


# ---------------------------------------------------------------- KIT CELLS

LIBRARY = """`timescale 1ns/10ps
module sg13g2_and2_1 (X, A, B);
\tand (X, A, B);
endmodule
module sg13g2_inv_1 (Y, A);
endmodule
`timescale 1ns/1ps
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
\tand (GCLK, CLK, GATE);
endmodule
module sg13g2_lgcp_2 (GCLK, CLK, GATE);
endmodule
"""


def test_kit_cells_alone():
    # each cell under the timescale before it; the others left out
    assert bench_logic.kit_cells(LIBRARY) == (
        "`timescale 1ns/10ps\n`celldefine\nmodule sg13g2_and2_1 (X, A, B);\n\tand (X, A, B);\nendmodule\n"
        "`endcelldefine\n"
        "`timescale 1ns/1ps\n`celldefine\nmodule sg13g2_lgcp_1 (GCLK, CLK, GATE);\n"
        "\tand (GCLK, CLK, GATE);\nendmodule\n`endcelldefine\n")


def test_kit_cells_missing_or_cut():
    with pytest.raises(SimError, match="no module sg13g2_lgcp_1"):
        bench_logic.kit_cells(LIBRARY.replace("sg13g2_lgcp_1 ", "sg13g2_lgcp_4 "))
    with pytest.raises(SimError, match="no module sg13g2_and2_1"):
        bench_logic.kit_cells(LIBRARY.replace("sg13g2_and2_1 ", "sg13g2_and2_2 "))
    with pytest.raises(SimError, match="sg13g2_lgcp_1 has no endmodule"):
        bench_logic.kit_cells(LIBRARY.split("\tand (GCLK")[0])
    with pytest.raises(SimError, match="sg13g2_and2_1 has no endmodule"):
        bench_logic.kit_cells(LIBRARY.replace("\tand (X, A, B);\nendmodule\n", "", 1))
