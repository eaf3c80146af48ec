"""bias bench: saturation of the bias and CM cells, and XG3's tail against its share, at the end codes."""

from heiquad import measure, sim

BIAS_CELLS = ["XB", "XCMB", "XCML"]
CODES = [(0, 0), (0, 15), (127, 0), (127, 15)]

# CODE PINS
# A device whose gate is a code pin, pd, its complement or vdd is a switch, held in deep triode on purpose.
SWITCH_GATES = {"vdd", "pd", "pdb", *(f"fc{i}" for i in range(7)), *(f"qc{i}" for i in range(4))}

# Q DAC
# XGin has eight tail fingers a side on its vtail port; XG3's share is its whole tail a side
OTA_FINGERS = 8


def exception(device):
    """Why a device is left out of the margin (a dummy, a switch or a diode), or None."""
    _, drain, gate, _ = device
    if sim.is_dummy(device):
        return "dummy, drain and source on one net"
    if gate in SWITCH_GATES:
        return f"switch, gate {gate}"
    if gate == drain:
        return "diode"
    return None


def open_switch_nets(devices, fc, qc):
    """Nets behind the switches that the code holds open: their DAC units carry no current."""
    bits = {f"fc{i}": (fc >> i) & 1 for i in range(7)} | {f"qc{i}": (qc >> i) & 1 for i in range(4)}
    return {d[3] for d in devices if bits.get(d[2]) == 0}


def share(qc):
    """XG3's designed tail current, as a fraction of one tail finger of XGin."""
    return 0.5 * (12 + qc) / 19


def tail_current(values, devices, name):
    """Sum of |ids| over the devices whose gate is the cell's vtail port."""
    tails = [d[0] for d in devices if d[2] == "vtail"]
    if not tails:
        raise sim.SimError(f"{name} has no device on vtail")
    return sum(abs(values[f"{path}[ids]"]) for path in tails)


def operating_point(folder, fc, qc, checked, xg3, xgin, devices):
    """One op at a code pair: (margin records, qdac error in %)."""
    prints = [f"print {d[0]}[vds] {d[0]}[vdss]" for d in checked]
    prints += [f"print {d[0]}[ids]" for d in xg3 + xgin if d[2] == "vtail"]
    name = f"op_fc{fc}_qc{qc}"
    deck = sim.filter_deck(f"Heiquad bias at fc = {fc}, qc = {qc}", ".control\nop\n" + "\n".join(prints) + "\n.endc",
                           fc, qc, sources="Vsp srcp vcm dc 0\nVsn srcn vcm dc 0")
    log = sim.run(deck, folder, name)
    values = {}
    for line in log.splitlines():
        if line.startswith("@") and "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    try:
        records = []
        off = open_switch_nets(devices, fc, qc)
        for d in checked:
            if d[1] in off:
                print(f"* not judged at fc {fc}, qc {qc}: {d[0]} (off, behind an open switch)")
                continue
            records.append((f"{name}:{d[0]}", values[f"{d[0]}[vds]"], values[f"{d[0]}[vdss]"]))
        finger = tail_current(values, xgin, "XGin") / (2 * OTA_FINGERS)
        damping = tail_current(values, xg3, "XG3") / 2
    except KeyError as error:
        raise sim.SimError(f"{name} printed no {error}") from error
    error_pct = 100 * (damping / (share(qc) * finger) - 1)
    print(f"* fc {fc:3d}, qc {qc:2d}: XG3 tail {1e9 * damping:.1f} nA, share {share(qc):.4f} of "
          f"{1e9 * finger:.1f} nA, error {error_pct:+.2f}%")
    return records, error_pct


def main():
    folder = sim.signoff_dir()
    devices = sim.mos_devices(BIAS_CELLS)
    checked = []
    for device in devices:
        reason = exception(device)
        if reason:
            print(f"* not judged: {device[0]} ({reason})")
        else:
            checked.append(device)
    xg3 = sim.mos_devices(["XG3"])
    xgin = sim.mos_devices(["XGin"])

    records, errors = [], []
    for fc, qc in CODES:
        found, error_pct = operating_point(folder, fc, qc, checked, xg3, xgin, devices)
        records += found
        errors.append(error_pct)

    terminals = {d[0]: f"({d[1]} {d[2]} {d[3]})" for d in checked}
    for name, vds, vdsat in sorted(records, key=lambda r: r[1] - r[2])[:5]:
        print(f"* margin {1e3 * (vds - vdsat):7.1f} mV: {name} {terminals[name.split(':')[1]]}")
    _, margin = measure.sat_margin(records)
    print(f"bias_margin_mv = {1e3 * margin:.2f}")
    print(f"qdac_err_pct = {max(abs(e) for e in errors):.2f}")


if __name__ == "__main__":
    sim.bench_main("bias", main)
