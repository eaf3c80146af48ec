"""The filter model: the top's netlist with each transconductor replaced by the Verilog-A cell."""

from heiquad import blocks, sim

SIGNAL_NETS = {"inp", "inn", "bpp", "bpn", "lpp", "lpn"}
PORTS = "inp inn bpp bpn lpp lpn vcm vss"
CARD_KEYS = ["gm", "vlin", "tau", "gout", "cout", "cin", "fnoise"]
LARGE_SIGNAL_KEYS = {"vlin", "fnoise"}


def cards(parameters, tag=""):
    """One .model card of hq_gm for each transconductor.

    Small-signal block runs give no tanh range or noise, and those cards keep the module's defaults.
    """
    lines = []
    for instance in blocks.TRANSCONDUCTORS:
        values = parameters[instance]
        missing = [key for key in CARD_KEYS if key not in values and key not in LARGE_SIGNAL_KEYS]
        if missing:
            raise sim.SimError(f"{instance} has no {', '.join(missing)} for its model card")
        fields = " ".join(f"{key}={values[key]:.9g}" for key in CARD_KEYS if key in values)
        lines.append(f".model m_{instance.lower()}{tag} hq_gm {fields}")
    return "\n".join(lines)


def netlist(parameters, tag="", without=()):
    """Subcircuit heiquad_model{tag}: the top with model cells, its capacitors and signal wire loads.

    A load (CM amplifier or calibration cell) enters as its input capacitance a side to vss and
    its input conductance a side to vcm, and the bias cell not at all: the model is
    differential, and its CM is held at vcm by each cell's output conductance.
    Instances named in without are left out.
    """
    top, _ = blocks.top_instances()
    lines = [f".subckt heiquad_model{tag} {PORTS}"]
    for instance, (cell, nets) in top.items():
        if instance in without:
            continue
        if instance in blocks.TRANSCONDUCTORS:
            lines.append(f"N{instance} {' '.join(nets[:4])} vcm m_{instance.lower()}{tag}")
        elif instance in blocks.LOADS:
            lines += load(instance, parameters.get(instance, {}), blocks.load_nets(instance, nets))
        elif cell == "hq_cint":
            lines.append(f"{instance} {' '.join(nets)} {cell}")
        elif cell == "cparasitic":
            if nets[0] in SIGNAL_NETS:
                lines.append(f"{instance} {' '.join(nets)} cparasitic {wire_load(instance)}")
        elif instance != "XB":
            raise sim.SimError(f"the model has no place for {instance} ({cell})")
    missing = [i for i in blocks.TRANSCONDUCTORS + blocks.LOADS if i not in top]
    if missing:
        raise sim.SimError(f"no instance {missing} in the top")
    lines.append(f".ends heiquad_model{tag}")
    return "\n".join(lines)


def load(instance, values, pair):
    """A load's lines: cin to vss and gin to vcm on each net of pair.

    A CM amplifier's gin can be slightly negative (a degenerated pair's source capacitance), and
    the resistor keeps that sign, so the model's node loss is what the block run measured.
    """
    if not {"cin", "gin"} <= set(values):
        raise sim.SimError(f"{instance} has no input capacitance and conductance from the block run")
    lines = []
    for side, net in zip("pn", pair):
        lines.append(f"C{instance}{side} {net} vss {values['cin']:.6g}")
        if values["gin"] != 0:
            lines.append(f"R{instance}{side} {net} vcm {1 / values['gin']:.6g}")
    return lines


def wire_load(instance):
    """The c= of a wire load line of the top."""
    path = sim.ROOT / "spice" / "heiquad.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            found = [w for w in words if w.startswith("c=")]
            if len(found) == 1:
                return found[0]
    raise sim.SimError(f"no c= on {instance} in {path}")


def bench(tag, vcm_volts, sources, cload="0.25p"):
    """Bench conditions around one model filter: 500 ohm halves to vcm, cload on every output."""
    n = lambda net: f"{net}{tag}"
    return "\n".join([
        f"Vcm{tag} {n('vcm')} 0 dc {vcm_volts:.6g}",
        sources.format(srcp=n("srcp"), srcn=n("srcn"), vcm=n("vcm"), tag=tag),
        f"Rsp{tag} {n('srcp')} {n('inp')} 500",
        f"Rsn{tag} {n('srcn')} {n('inn')} 500",
        *(f"Cl{net}{tag} {n(net)} 0 {cload}" for net in ("bpp", "bpn", "lpp", "lpn")),
        f"Xmodel{tag} {' '.join(n(p) if p != 'vss' else '0' for p in PORTS.split())} heiquad_model{tag}",
    ])


AC_SOURCES = "Vsp{tag} {srcp} {vcm} dc 0 ac 0.5\nVsn{tag} {srcn} {vcm} dc 0 ac 0.5 180"


def deck(title, filters, analysis):
    """A model deck: filters is a list of (tag, parameters, vcm volts, sources[, instances left out])."""
    header = sim.env_path("SIGNOFF_HEADER")
    netlist_path = sim.env_path("SIGNOFF_NETLIST")
    parts = [title, f".include {header}", f".include {netlist_path}"]
    for tag, parameters, vcm_volts, sources, *without in filters:
        parts += [cards(parameters, tag), netlist(parameters, tag, *without), bench(tag, vcm_volts, sources)]
    return "\n".join(parts + [analysis, ".end", ""])
