"""dist bench: trim search on the fp code, then HD3 at fp and the two-tone selectivity."""

from heiquad import bench_tune, measure, sim, tones, wrdata

TRAN = """.control
save bpp bpn {saved}
tran 4n {stop} 0 4n
let vbp = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vbp
{more}
.endc"""


def tone_sources(tones_hz, peak_diff, tag=""):
    """Differential sine sources, one series source a tone on each side, returned to vcm.

    tag is appended to every name and node, for a deck that holds several filters.
    """
    half = peak_diff / 2
    lines = []
    for side, phase, top in (("p", 0, "srcp"), ("n", 180, "srcn")):
        nodes = [top] + [f"t{side}{i}" for i in range(1, len(tones_hz))] + ["vcm"]
        nodes = [f"{node}{tag}" for node in nodes]
        for i, f in enumerate(tones_hz):
            lines.append(f"Vs{side}{i}{tag} {nodes[i]} {nodes[i + 1]} sin(0 {half} {f} 0 0 {phase})")
    return "\n".join(lines)


def peak_margin_mv(path, devices):
    """Least Vds - Vdsat of the signal-path devices over the settled cycles of the HD3 run."""
    names = [f"{d[0]}[{q}]" for d in devices for q in ("vds", "vdss")]
    data = wrdata.read_wrdata(path, names)
    records = [(d[0], data[f"{d[0]}[vds]"], data[f"{d[0]}[vdss]"]) for d in devices]
    name, margin, when = measure.peak_margin(data["time"], records, tones.SETTLE_S)
    drain, gate, source = next(d[1:] for d in devices if d[0] == name)
    print(f"* peak margin {1e3 * margin:.1f} mV in {name} (d {drain}, g {gate}, s {source}) "
          f"at {1e6 * when:.3f} us")
    return 1e3 * margin


def tuned(folder, qc):
    """The trim's code and its fp from a fine .ac run, both printed."""
    fc = bench_tune.trim_fc(folder, qc)
    fp = bench_tune.response(folder, fc, qc, "tuned", points=400, start="1Meg", stop="4Meg")["fp_hz"]
    print(f"* fc {fc}, fp {fp / 1e6:.4f} MHz")
    return fc, fp


def judged_devices():
    """The signal-path devices whose saturation is judged; dummies are printed and left out."""
    devices = []
    for device in sim.mos_devices(bench_tune.SIGNAL_PATH):
        if sim.is_dummy(device):
            print(f"* not judged: {device[0]} (dummy, drain and source on {device[1]})")
        else:
            devices.append(device)
    return devices


def main():
    folder = sim.signoff_dir()
    _, qc = sim.typical_codes()
    fc, fp = tuned(folder, qc)

    periods = 20
    stop = tones.SETTLE_S + periods / fp + 0.2e-6
    # SATURATION AT THE SIGNAL PEAK
    devices = judged_devices()
    vectors = " ".join(f"{d[0]}[vds] {d[0]}[vdss]" for d in devices)
    deck = sim.filter_deck("Heiquad HD3 at fp, 80 mV peak",
                           TRAN.format(stop=stop, name="hd3", saved=vectors,
                                       more=f"wrdata hd3_sat.txt {vectors}"),
                           fc, qc, sources=tone_sources([fp], 0.08))
    sim.run(deck, folder, "hd3")
    print(f"hd3_dbc = {tones.hd3(folder / 'hd3.txt', fp, periods):.3f}")
    print(f"peak_margin_mv = {peak_margin_mv(folder / 'hd3_sat.txt', devices):.2f}")

    deck = sim.filter_deck("Heiquad 2.0 and 3.0 MHz tones, 40 mV peak each",
                           TRAN.format(stop=tones.SETTLE_S + tones.WINDOW_PERIODS / tones.F_BASE
                                       + 0.2e-6, name="tones", saved="", more=""), fc, qc,
                           sources=tone_sources([2.0e6, 3.0e6], 0.04))
    sim.run(deck, folder, "tones")
    print(f"sel_db = {tones.selectivity_db(folder / 'tones.txt'):.3f}")


if __name__ == "__main__":
    sim.bench_main("dist", main)
