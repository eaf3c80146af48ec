"""tune bench: trim search on the fp code, then the tuned filter's figures."""

from heiquad import measure, response as response_figures, sim, trim

TARGET_HZ = 2.0e6
SIGNAL_PATH = ["XGin", "XG4", "XG2", "XG3", "XG1"]

AC = """.control
ac dec {points} {start} {stop}
let hbp = v(bpp) - v(bpn)
let hlp = v(lpp) - v(lpn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt hbp hlp
.endc"""


def response(folder, fc, qc, name, points=100, start="500k", stop="8Meg"):
    """fp, Q and node gains of the filter at one code pair, from an .ac run."""
    analysis = AC.format(points=points, start=start, stop=stop, name=name)
    sim.run(sim.filter_deck(f"Heiquad response at fc = {fc}", analysis, fc, qc), folder, name)
    return measure.bandpass_figures(*response_figures.read(folder / f"{name}.txt"))


def trim_fc(folder, qc):
    """Code whose fp is nearest 2.0 MHz, by successive approximation (8 .ac runs at most)."""
    def fp_at(code):
        return response(folder, code, qc, f"search_fc{code}")["fp_hz"]

    code, fp, seen = trim.search_code(fp_at, TARGET_HZ)
    for searched in sorted(seen):
        print(f"* fc {searched:3d}: fp {seen[searched] / 1e6:.4f} MHz")
    return code


def noise_uvrms(folder, fc, qc):
    """Differential BP output noise integrated from 1 to 3 MHz."""
    analysis = """.control
noise v(bpp,bpn) Vsp dec 200 1Meg 3Meg
setplot noise2
print onoise_total
.endc"""
    log = sim.run(sim.filter_deck("Heiquad output noise", analysis, fc, qc), folder, "noise")
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("onoise_total")]
    if len(values) != 1:
        raise sim.SimError("noise run printed no onoise_total")
    return float(values[0]) * 1e6


def sat_margin_mv(folder, fc, qc):
    """Worst Vds - Vdsat over the signal path at the operating point, at rest and with 40 mV in."""
    devices = sim.mos_paths(SIGNAL_PATH)
    prints = "\n".join(f"print {d}[vds] {d}[vdss]" for d in devices)
    records = []
    for name, half in (("op_rest", 0.0), ("op_40mv", 0.02)):
        sources = f"Vsp srcp vcm dc {half}\nVsn srcn vcm dc {-half}"
        log = sim.run(sim.filter_deck("Heiquad operating point", f".control\nop\n{prints}\n.endc",
                                      fc, qc, sources=sources), folder, name)
        values = {}
        for line in log.splitlines():
            if line.startswith("@") and "=" in line:
                key, value = line.split("=")
                values[key.strip()] = float(value)
        for d in devices:
            try:
                records.append((f"{name}:{d}", values[f"{d}[vds]"], values[f"{d}[vdss]"]))
            except KeyError as error:
                raise sim.SimError(f"{name} printed no {error}") from error
    worst, margin = measure.sat_margin(records)
    for kind in ("xmt", "xm1", "xm3", "xm5", "xm7"):
        name, vds, vdsat = min((r for r in records if f".{kind}" in r[0]), key=lambda r: r[1] - r[2])
        print(f"* saturation margin {1e3 * (vds - vdsat):6.1f} mV: {name}")
    return margin * 1e3


def main():
    folder = sim.signoff_dir()
    _, qc = sim.typical_codes()
    fc = trim_fc(folder, qc)
    tuned = response(folder, fc, qc, "tuned", points=400, start="1Meg", stop="4Meg")
    print(f"fc_code = {fc}")
    response_figures.print_figures(tuned)
    print(f"noise_uvrms = {noise_uvrms(folder, fc, qc):.2f}")
    print(f"sat_margin_mv = {sat_margin_mv(folder, fc, qc):.2f}")


if __name__ == "__main__":
    sim.bench_main("tune", main)
