"""ngspice runs of the filter for the command benches and the tools."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MODEL_OSDI = ROOT / "build" / "va" / "hq_gm.osdi"

# corners outside signoff: name -> (mos, res and cap, vdd, temp)
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, -20),
    "ff_hot": ("ff", "bcs", 1.32, 85),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ff_cold": ("ff", "bcs", 1.32, -20),
    "ff_hot_low": ("ff", "bcs", 1.08, 85),
}


class SimError(RuntimeError):
    pass


def corner_header(corner):
    mos, passive, vdd, temp = CORNERS[corner]
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        ".option reltol=1e-4 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def typical_codes():
    text = (ROOT / "benches" / "codes.inc").read_text()
    found = dict(re.findall(r"\b(fc_typ|qc_typ)=(\d+)", text))
    if set(found) != {"fc_typ", "qc_typ"}:
        raise SimError("benches/codes.inc must set fc_typ and qc_typ")
    return int(found["fc_typ"]), int(found["qc_typ"])


DUT = ("Xdut inp inn bpp bpn lpp lpn vcm iref fc6 fc5 fc4 fc3 fc2 fc1 fc0 qc3 qc2 qc1 qc0 pd cal_en inj "
       "injb az cmp_clk cmp_q vdd 0 heiquad")


def filter_deck(title, analysis, fc, qc, cload="0.25p", sources=None, top=None, dut=DUT, includes=()):
    """A deck of the whole filter under the bench conditions, run inside signoff's command bench.

    top is the file of the top subcircuit, spice/heiquad.spice unless a bench gives its own variant;
    includes are further files after it, and dut the instance line.
    """
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    extra = "\n".join(f".include {path}" for path in includes)
    if sources is None:
        sources = ("Vsp srcp vcm dc 0 ac 0.5\n"
                   "Vsn srcn vcm dc 0 ac 0.5 180")
    return f"""{title}
.include {header}
.include {netlist}
.include {top or ROOT / "spice" / "heiquad.spice"}
{extra}
.include {ROOT}/benches/codes.inc
.param fc={fc} qc={qc} cload={cload}
.include {ROOT}/benches/dut.inc
{dut}
{sources}
{analysis}
.end
"""


def run(deck, folder, name="run", model=False):
    """Run a deck in batch mode with the kit's OSDI models; fail on any ngspice error.

    With model=True the deck also loads the filter's Verilog-A model, and a singular matrix
    fails the run: a model node without a DC path is solved from an arbitrary point.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = [KIT / "osdi" / lib for lib in OSDI]
    if model:
        if not MODEL_OSDI.is_file():
            raise SimError(f"{MODEL_OSDI} is missing: run make first")
        libraries.append(MODEL_OSDI)
    init = "\n".join(f"osdi '{lib}'" for lib in libraries)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init + "\n")
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice timed out on {folder / name}.sp") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = r"^Error|[Ee]rror:|interrupted|aborted|too small|[Tt]ransient op failed|measure .* failed|unrecognized parameter"
    if model:
        fatal += r"|[Ss]ingular"
    bad = [line for line in log.splitlines() if re.search(fatal, line)]
    if result.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {folder / name}.sp: {bad[:3]}")
    return log


def _subcircuits(paths):
    """{name: [instance lines]} of every .subckt in the files, continuation lines joined."""
    cells = {}
    for path in paths:
        lines = []
        for line in pathlib.Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name, cells[words[1]] = words[1], []
            elif keyword == ".ends":
                name = None
            elif name:
                cells[name].append(words)
    return cells


def cell_netlists():
    """Files that hold the leaf cells as simulated: signoff's netlist in a bench, else spice/."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return [pathlib.Path(netlist)]
    return sorted((ROOT / "spice").glob("hq_*.spice"))


def mos_devices(instances, top="heiquad", prefix="xdut", netlists=None):
    """(ngspice path, drain, gate, source) of every MOS inside the named instances of the top.

    The cells are read from the netlist that is simulated, so an extracted cell, whose
    devices Magic names on its own, gives its own paths.
    """
    cells = _subcircuits([ROOT / "spice" / f"{top}.spice"])
    if top not in cells:
        raise SimError(f"no subcircuit {top} in spice/")
    leaves = _subcircuits(netlists or cell_netlists())
    devices = []
    for words in cells[top]:
        if words[0] not in instances:
            continue
        cell = words[-1]
        if cell not in leaves:
            raise SimError(f"no subcircuit {cell} in {[str(p) for p in netlists or cell_netlists()]}")
        found = 0
        for inner in leaves[cell]:
            model = next((w for w in inner[1:6] if w.lower().startswith("sg13_lv_")), None)
            if not inner[0].lower().startswith("x") or not model:
                continue
            path = f"@n.{prefix}.{words[0].lower()}.{inner[0].lower()}.n{model.lower()}"
            devices.append((path, inner[1], inner[2], inner[3]))
            found += 1
        if not found:
            raise SimError(f"no MOS found in {words[0]} ({cell})")
    absent = [i for i in instances if i not in {w[0] for w in cells[top]}]
    if absent:
        raise SimError(f"no instance {absent} in {top}")
    return devices


def is_dummy(device):
    """A device of mos_devices whose drain and source are one net: a dummy, carrying no current."""
    return device[1] == device[3]


def signoff_dir():
    return pathlib.Path(env_value("SIGNOFF_DIR"))


def env_value(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set (run through signoff)")
    return value


def env_path(name):
    path = pathlib.Path(env_value(name))
    if not path.is_file():
        raise SimError(f"{name} names {path}, which is not a file")
    return path


def bench_main(name, body):
    """Run a bench's main: a measurement or simulation that fails exits 1 with its message."""
    from heiquad.measure import MeasureError

    try:
        body()
    except (MeasureError, SimError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
