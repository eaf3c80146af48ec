"""logic bench: hq_cal against its self-checking Icarus testbench, compiled and run in the bench's folder."""

import re
import shutil
import subprocess

from heiquad import sim

TESTBENCH = "benches/hq_cal_tb.sv"
RTL = "rtl/hq_cal.sv"
STDCELL = sim.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
# the kit cells that hq_cal instantiates: the clock's stop and its gate
CELLS = ("sg13g2_and2_1", "sg13g2_lgcp_1")
TIMEOUT = 300  # seconds; the run takes a few

# as the testbench prints them
CASES = (
    "targets",
    "edges",
    "window",
    "noisy",
    "manual",
    "reset",
    "unknown",
    "pd",
    "restart",
    "clock_stop",
    "fail_tie",
    "fail_low",
    "fail_high",
    "idle",
)


def kit_cells(library):
    """hq_cal's kit cells out of the kit's Verilog library, as the Makefile's awk takes them.

    Icarus cannot parse the library as a whole (ifnone paths), so each cell is written with the
    library's last `timescale before it and inside `celldefine.
    """
    scale, kept, keep, found = "", [], False, []
    for line in library.splitlines():
        if line.startswith("`timescale"):
            scale = line
            continue
        words = line.split()
        if words[:1] == ["module"] and keep:
            raise sim.SimError(f"module {found[-1]} has no endmodule in the kit's Verilog library")
        if words[:1] == ["module"] and len(words) > 1 and words[1] in CELLS:
            keep = True
            found.append(words[1])
            kept += [scale, "`celldefine"]
        if keep:
            kept.append(line)
        if line.startswith("endmodule") and keep:
            kept.append("`endcelldefine")
            keep = False
    if keep:
        raise sim.SimError(f"module {found[-1]} has no endmodule in the kit's Verilog library")
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise sim.SimError(f"no module {', '.join(missing)} in the kit's Verilog library")
    return "\n".join(kept) + "\n"


# ---------------------------------------------------------------- OUTPUT


def failures_of(output):
    """{case: failures} and the total from the testbench's output; every case once, the total their sum."""
    counts, total = {}, None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["case"]:
            found = re.fullmatch(r"case (\w+) failures (\d+)", line.strip())
            if not found:
                raise sim.SimError(f"garbled case line: {line!r}")
            name, count = found.group(1), int(found.group(2))
            if name not in CASES:
                raise sim.SimError(f"unknown case {name!r}")
            if name in counts:
                raise sim.SimError(f"case {name} printed twice")
            counts[name] = count
        elif words[:1] == ["failures"]:
            found = re.fullmatch(r"failures = (\d+)", line.strip())
            if not found:
                raise sim.SimError(f"garbled total line: {line!r}")
            if total is not None:
                raise sim.SimError("the total printed twice")
            total = int(found.group(1))
    missing = [name for name in CASES if name not in counts]
    if missing:
        raise sim.SimError(f"no line for the cases {missing}")
    if total is None:
        raise sim.SimError("no total line")
    if total != sum(counts.values()):
        raise sim.SimError(f"the total {total} is not the sum of the cases, {sum(counts.values())}")
    return counts, total


# ---------------------------------------------------------------- RUN


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise sim.SimError(f"{what} timed out after {TIMEOUT} s") from error
    (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise sim.SimError(f"{what} failed ({result.returncode}): {(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def main():
    folder = sim.signoff_dir().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sim.SimError(f"{tool} is not installed")
    library = STDCELL / "sg13g2_stdcell.v"
    primitives = STDCELL / "sg13g2_udp.v"
    for path in (library, primitives):
        if not path.is_file():
            raise sim.SimError(f"{path} is missing")

    gate = folder / "kit_cells.v"
    gate.write_text(kit_cells(library.read_text()))
    run(["iverilog", "-g2012", "-s", "hq_cal_tb", "-o", "hq_cal_tb.vvp",
         str(sim.ROOT / TESTBENCH), str(sim.ROOT / RTL), str(gate), str(primitives)], folder, "iverilog")
    output = run(["vvp", "-n", "hq_cal_tb.vvp"], folder, "vvp")

    # The testbench's own total line is held back, so the figure is printed once, after the parse.
    for line in output.splitlines():
        if not line.startswith("failures"):
            print(f"* {line}")
    _, total = failures_of(output)
    print(f"failures = {total}")


if __name__ == "__main__":
    sim.bench_main("logic", main)
