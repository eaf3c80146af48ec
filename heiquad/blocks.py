"""Block runs: each cell of the filter alone, in the filter's own bias.

The filter's operating point gives every pin voltage of a cell. A fixture holds a copy of the cell
at those voltages with sources and measures its differential short-circuit currents at 2 MHz:
one copy driven at its inputs (Gm, input admittance, output noise, DC transfer) and one at its
outputs (output admittance). A CM amplifier or calibration cell is a load on its node, and only
its input copy is built. The model's parameters are fitted to these runs.
"""

import math
import pathlib
import re

import numpy as np
from scipy import interpolate as scipy_interpolate, optimize

from heiquad import sim, wrdata
from heiquad.measure import MeasureError

F_BLOCK = 2.0e6
BOLTZMANN = 1.380649e-23
TRANSCONDUCTORS = ["XGin", "XG4", "XG2", "XG3", "XG1"]
CM_AMPLIFIERS = ["XCMB", "XCML"]
# off in normal operation (en = 0), and measured as loads like the CM amplifiers
CALIBRATION_CELLS = ["XCI", "XCMP"]
LOADS = CM_AMPLIFIERS + CALIBRATION_CELLS
NODES = [("bpp", "bpn"), ("lpp", "lpn")]

# TANH FIT
# twice the 80 mV peak that the HD3 row drives, a point every 5 mV
SWEEP_HALF_V = 0.08
SWEEP_STEP_V = 0.005

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---- NETLISTS ----

def subckt_ports(paths):
    """{cell: [ports]} from the .subckt lines of the files, continuation lines joined."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def top_instances(top="heiquad"):
    """{instance: (cell, [nets])} of the top's subcircuit instances, and the top's ports."""
    path = sim.ROOT / "spice" / f"{top}.spice"
    cells = sim._subcircuits([path])
    if top not in cells:
        raise sim.SimError(f"no subcircuit {top} in {path}")
    instances = {}
    for words in cells[top]:
        if words[0].lower().startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            instances[words[0]] = (plain[-1], plain[:-1])
    return instances, subckt_ports([path])[top]


def deck_node(net, top_ports, prefix="xdut"):
    """The deck's name of a net of the top: a port keeps its pin's name, vss is ground."""
    if net == "vss":
        return "0"
    return net if net in top_ports else f"{prefix}.{net}"


def op_prints(names):
    """Control lines that print the voltage of every named node, one a line."""
    return "\n".join(f"print v({name})" for name in names)


def read_op(log, names):
    """{node: volts} from the 'v(node) = value' lines of an op; every node exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^v\({re.escape(name)}\)\s*=\s*({NUMBER})\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise sim.SimError(f"the op printed v({name}) {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def read_complex(log, name):
    """A complex value printed by ngspice as 'name = re,im', exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER}),({NUMBER})\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise sim.SimError(f"the block run printed {name} {len(found)} times, not once")
    return complex(float(found[0][0]), float(found[0][1]))


def read_real(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise sim.SimError(f"the block run printed {name} {len(found)} times, not once")
    return float(found[0])


# ---- FIXTURE ----

def load_nets(instance, nets):
    """The two nets of the top that a fixture drives: for a calibration cell the filter node that
    it loads, for every other cell its first two.
    """
    if instance not in CALIBRATION_CELLS:
        return list(nets[:2])
    found = [list(pair) for pair in NODES if all(net in nets for net in pair)]
    if len(found) != 1:
        raise sim.SimError(f"{instance} is wired to {len(found)} of the nodes {NODES}, not one")
    return found[0]


def input_pins(instance, pins, nets):
    """The cell's pins on the nets of load_nets."""
    return [pins[nets.index(net)] for net in load_nets(instance, nets)]


def fixture(instance, cell, pins, volts, inputs=None):
    """Netlist lines of both copies of one cell, each pin held at its voltage in volts.

    Copy a: differential input from one source VD (dc sweep and ac 0.5) and a mirror E about the
    inputs' CM, outputs held by sources. Copy b: inputs held, outputs driven by ac 0.5 and
    ac 0.5 180. A load (CM amplifier or calibration cell) has only copy a, driven at inputs
    (the first two pins unless given). Only pins get sources, so a node inside the cell that
    floats in the filter floats here too. A voltage given as a node's name is copied from that
    node of the filter by a controlled source, so the fixture follows the filter's op without
    loading it.
    """
    name = instance.lower()
    inputs = list(pins[:2] if inputs is None else inputs)
    if len(inputs) != 2 or not all(pin in pins for pin in inputs):
        raise sim.SimError(f"{instance}: inputs {inputs} are not two of its pins {pins}")
    outputs = [] if instance in LOADS else pins[2:4]
    node = lambda copy, pin: "0" if pin == "vss" else f"{name}_{copy}_{pin}"
    lines = [f"* {instance} ({cell})",
             f"V{name}_a_d {node('a', inputs[0])} {name}_a_ci dc 0 ac 0.5",
             f"E{name}_a_m {name}_a_ci {node('a', inputs[1])} {node('a', inputs[0])} {name}_a_ci 1"]
    for source, held in held_sources(instance, pins, inputs):
        copy, pin = source.split("_")[1:3]
        plus = f"{name}_a_ci" if pin == "cm" else node(copy, pin)
        drive = ""
        if copy == "b" and pin in outputs:
            drive = " ac 0.5" if pin == outputs[0] else " ac 0.5 180"
        levels = [volts[p] for p in held]
        if all(isinstance(level, str) for level in levels):
            mean = " + ".join(f"v({level})" for level in levels)
            lines += [f"B{source[1:]} {source}_dc 0 v = ({mean}) / {len(levels)}",
                      f"V{source[1:]} {plus} {source}_dc dc 0{drive}"]
        else:
            lines.append(f"V{source[1:]} {plus} 0 dc {sum(levels) / len(levels):.9g}{drive}")
    for copy in ("a",) if instance in LOADS else ("a", "b"):
        lines.append(f"X{name}_{copy} {' '.join(node(copy, p) for p in pins)} {cell}")
    if outputs:
        # (i(outp) - i(outn)) / 2 as a voltage, for .noise
        lines += [f"H{name}_p {name}_np 0 V{name}_a_{outputs[0]} 0.5",
                  f"H{name}_n {name}_np {name}_nd V{name}_a_{outputs[1]} 0.5"]
    return lines


def current_prints(instances):
    """Control lines that print every fixture current that parameters() reads."""
    lines = []
    for instance, (cell, pins) in instances.items():
        name = instance.lower()
        lines += [f"print i(v{name}_a_d)", f"print i(e{name}_a_m)"]
        if instance not in LOADS:
            lines += [f"print i(v{name}_{copy}_{pin})" for copy in "ab" for pin in pins[2:4]]
    return lines


def fixture_analysis(instances):
    """Control lines: the ac point, then each transconductor's DC transfer and output noise."""
    lines = [".control", f"ac lin 1 {F_BLOCK:.0f} {F_BLOCK:.0f}", *current_prints(instances)]
    for instance, (cell, pins) in instances.items():
        if instance in LOADS:
            continue
        name = instance.lower()
        lines += [f"dc v{name}_a_d {-SWEEP_HALF_V} {SWEEP_HALF_V} {SWEEP_STEP_V}",
                  f"let idiff = 0.5 * (i(v{name}_a_{pins[2]}) - i(v{name}_a_{pins[3]}))",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata dc_{name}.txt idiff",
                  f"noise v({name}_nd) v{name}_a_d lin 1 {F_BLOCK:.0f} {F_BLOCK:.0f}",
                  f"let noise_{name} = onoise_spectrum",
                  f"print noise_{name}"]
    lines.append(".endc")
    return "\n".join(lines)


# ---- FITS ----

def one_pole(y21, f=F_BLOCK):
    """(gm, tau) of the model's Gm through a measured transconductance y21 at f.

    A lag (tau > 0) is gm / (1 + j w tau), a lead (tau < 0) is gm (1 - j w tau).
    """
    y21 = complex(y21)
    if not math.isfinite(abs(y21)) or y21.real <= 0:
        raise MeasureError(f"transconductance {y21:.6g} has no positive real part")
    excess = -math.atan2(y21.imag, y21.real)
    tau = math.tan(excess) / (2 * math.pi * f)
    if abs(tau) > 1e-6:
        raise MeasureError(f"transconductance {y21:.6g}: excess phase {math.degrees(excess):.3f} deg is no cell's")
    stretch = math.sqrt(1 + (2 * math.pi * f * tau) ** 2)
    return (abs(y21) * stretch if tau >= 0 else abs(y21) / stretch), tau


def admittance(y, f=F_BLOCK, what="admittance", negative_conductance=False):
    """(conductance, capacitance) of an admittance per side at f.

    The capacitance must be positive, and so must the conductance unless negative_conductance
    (a degenerated pair's gate shows a small negative one through its source capacitance).
    """
    y = complex(y)
    if not (math.isfinite(y.real) and math.isfinite(y.imag)):
        raise MeasureError(f"{what} {y} is not finite")
    if y.imag < 0 or (y.real < 0 and not negative_conductance):
        raise MeasureError(f"{what} {y:.6g} has a negative conductance or capacitance")
    return y.real, y.imag / (2 * math.pi * f)


def tanh_range(vd, current):
    """(gm0, vlin) of i = gm0 vlin tanh(vd / vlin) fitted to the odd part of a DC transfer.

    vd must be symmetric about 0 (each point and its negative); the even part (offset and
    second order) is removed first. A transfer that does not compress is an error.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape or vd.size < 5:
        raise MeasureError("the DC transfer needs at least five points of vd and current")
    if not (np.isfinite(vd).all() and np.isfinite(current).all()):
        raise MeasureError("the DC transfer has non-finite points")
    order = np.argsort(vd)
    vd, current = vd[order], current[order]
    if not np.allclose(vd, -vd[::-1], atol=1e-9):
        raise MeasureError("the DC transfer is not swept symmetrically about 0")
    odd = 0.5 * (current - current[::-1])
    keep = vd > 0
    x, y = vd[keep], odd[keep]

    def residual(vlin):
        shape = vlin * np.tanh(x / vlin)
        gain = float(shape @ y / (shape @ shape))
        return float(np.sum((y - gain * shape) ** 2)), gain

    cubic = np.polyfit(np.concatenate([-x, x]), np.concatenate([-y, y]), 3)
    if not (cubic[0] < 0 < cubic[2]):
        raise MeasureError("the DC transfer does not compress: no tanh range fits")
    best = optimize.minimize_scalar(lambda v: residual(v)[0], bounds=(0.2 * x.max(), 200 * x.max()),
                                    method="bounded", options={"xatol": 1e-6})
    vlin = float(best.x)
    if vlin > 100 * x.max():
        raise MeasureError(f"the tanh range {vlin:.4g} V lies far outside the sweep")
    return residual(vlin)[1], vlin


def phase_error_deg(tau, gm, conductance, f=F_BLOCK):
    """An integrator's phase error at f: excess phase of its Gm less 1/A.

    A is gm over the node's differential conductance; a lag counts positive.
    """
    return math.degrees(math.atan(2 * math.pi * f * tau) - conductance / gm)


# ---- BLOCK RUN ----

def parameters(log, folder, instances, temp_c=None):
    """Model parameters of every transconductor, input capacitance and conductance of every load.

    Without temp_c only the ac point is read (no tanh range, no noise).
    """
    omega = 2 * math.pi * F_BLOCK
    found = {}
    for instance, (cell, pins) in instances.items():
        name = instance.lower()
        # into the cell at inp and at inn
        into_p = -read_complex(log, f"i(v{name}_a_d)")
        into_n = read_complex(log, f"i(e{name}_a_m)")
        g_in, c_in = admittance(into_p - into_n, what=f"{instance} input admittance",
                                negative_conductance=True)
        if instance in LOADS:
            found[instance] = {"cin": c_in, "gin": g_in}
            continue
        y21 = 0.5 * (read_complex(log, f"i(v{name}_a_{pins[2]})") - read_complex(log, f"i(v{name}_a_{pins[3]})"))
        gm, tau = one_pole(y21)
        y22 = -read_complex(log, f"i(v{name}_b_{pins[2]})") + read_complex(log, f"i(v{name}_b_{pins[3]})")
        gout, cout = admittance(y22, what=f"{instance} output admittance")
        found[instance] = {"gm": gm, "tau": tau, "gout": gout, "cout": cout, "cin": c_in, "gin": g_in,
                           "phase_deg": math.degrees(math.atan(omega * tau))}
        if temp_c is not None:
            data = wrdata.read_wrdata(folder / f"dc_{name}.txt", ["idiff"])
            sweep = next(k for k in data if k != "idiff")
            _, found[instance]["vlin"] = tanh_range(2 * data[sweep], data["idiff"])
            # onoise_spectrum is a density in A per root hertz here
            noise = read_real(log, f"noise_{name}") ** 2
            found[instance]["fnoise"] = noise / (4 * BOLTZMANN * (temp_c + 273.15) * gm)
    return found


def cells_in_place():
    """{instance: (cell, ports)} and {instance: nets} of every block, checked against the netlist."""
    netlist = sim.env_path("SIGNOFF_NETLIST")
    top, _ = top_instances()
    ports = subckt_ports([netlist])
    chosen, wiring = {}, {}
    for instance in TRANSCONDUCTORS + LOADS:
        if instance not in top:
            raise sim.SimError(f"no instance {instance} in the top")
        cell, nets = top[instance]
        if cell not in ports:
            raise sim.SimError(f"no subcircuit {cell} in {netlist}")
        if len(ports[cell]) != len(nets):
            raise sim.SimError(f"{instance} has {len(nets)} nets, {cell} has {len(ports[cell])} ports")
        chosen[instance] = (cell, ports[cell])
        wiring[instance] = nets
    return chosen, wiring


def block_run(folder, volts, fc, qc):
    """Run the fixture deck with the filter's op and return the parameters of every block.

    volts maps each net of the top to its operating voltage in the filter.
    """
    chosen, wiring = cells_in_place()
    lines = []
    for instance, (cell, pins) in chosen.items():
        held = {p: volts[n] for p, n in zip(pins, wiring[instance]) if n != "vss"}
        lines += fixture(instance, cell, pins, held, input_pins(instance, pins, wiring[instance]))
    deck = "\n".join([f"Heiquad block runs at fc = {fc}, qc = {qc}", f".include {sim.env_path('SIGNOFF_HEADER')}",
                      f".include {sim.env_path('SIGNOFF_NETLIST')}", *lines, fixture_analysis(chosen), ".end", ""])
    log = sim.run(deck, folder, "blocks")
    return parameters(log, folder, chosen, float(sim.env_value("SIGNOFF_TEMP")))


# ---- BLOCK RUNS OVER THE CODES ----

def held_sources(instance, pins, inputs=None):
    """(source, pins whose mean it holds) of every fixture source that carries a bias."""
    name = instance.lower()
    inputs = list(pins[:2] if inputs is None else inputs)
    found = [(f"v{name}_a_cm", inputs)]
    for copy in ("a",) if instance in LOADS else ("a", "b"):
        for pin in pins:
            if pin != "vss" and (copy == "b" or pin not in inputs):
                found.append((f"v{name}_{copy}_{pin}", [pin]))
    return found


def swept_block_runs(folder, codes, name="codes"):
    """Block runs at every (fc, qc) of codes in one deck: {(fc, qc): parameters}.

    The deck holds the transistor filter and the fixtures, whose sources copy the filter's
    node voltages, so one ac point at each code pair gives every block's parameters there.
    """
    chosen, wiring = cells_in_place()
    _, ports = top_instances()
    lines = []
    for instance, (cell, pins) in chosen.items():
        nodes = {p: deck_node(n, ports) for p, n in zip(pins, wiring[instance]) if n != "vss"}
        lines += fixture(instance, cell, pins, nodes, input_pins(instance, pins, wiring[instance]))
    vdd = float(sim.env_value("SIGNOFF_VDD"))
    control = [".control"]
    for fc, qc in codes:
        # the bench's code sources are set directly, since a reset would parse the kit again
        control += [f"alter vfc{i} dc = {vdd * ((fc >> i) & 1):g}" for i in range(7)]
        control += [f"alter vqc{i} dc = {vdd * ((qc >> i) & 1):g}" for i in range(4)]
        control += [f"ac lin 1 {F_BLOCK:.0f} {F_BLOCK:.0f}", f"echo point {fc} {qc}", *current_prints(chosen)]
    control.append(".endc")
    deck = sim.filter_deck(f"Heiquad block runs over {len(codes)} code pairs", "\n".join(lines + control),
                           codes[0][0], codes[0][1], sources="Vsp srcp vcm dc 0\nVsn srcn vcm dc 0")
    log = sim.run(deck, folder, name)
    sections = re.split(r"^point (\d+) (\d+)\s*$", log, flags=re.M)
    found = {}
    for fc, qc, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        code = (int(fc), int(qc))
        if code in found:
            raise sim.SimError(f"the block runs printed code pair {code} twice")
        found[code] = parameters(text, folder, chosen)
    missing = [code for code in codes if code not in found]
    if missing:
        raise sim.SimError(f"the block runs printed no figures at {missing[:4]}")
    return found


def interpolate(runs, fc, qc):
    """Parameters at (fc, qc) from block runs on a grid: a cubic spline over fc at each qc of
    the grid, then the polynomial through the grid's qc points (a parabola through three).
    """
    fcs = sorted({code[0] for code in runs})
    qcs = sorted({code[1] for code in runs})
    missing = [(f, q) for f in fcs for q in qcs if (f, q) not in runs]
    if missing or len(fcs) < 4 or len(qcs) < 2:
        raise MeasureError(f"block runs on {len(fcs)} fc x {len(qcs)} qc codes, missing {missing[:3]}: no grid")
    if not (fcs[0] <= fc <= fcs[-1] and qcs[0] <= qc <= qcs[-1]):
        raise MeasureError(f"code pair ({fc}, {qc}) lies outside the grid of block runs")
    found = {}
    for instance, first in runs[(fcs[0], qcs[0])].items():
        found[instance] = {}
        for key in first:
            along_fc = [float(scipy_interpolate.CubicSpline(fcs, [runs[(f, q)][instance][key] for f in fcs])(fc))
                        for q in qcs]
            found[instance][key] = float(np.polyval(np.polyfit(qcs, along_fc, len(qcs) - 1), qc))
    return found

