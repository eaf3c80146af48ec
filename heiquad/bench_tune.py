"""tune bench: trim search on the fp code, then the tuned filter's figures."""

from heiquad import measure, response as response_figures, sim, trim

TARGET_HZ = 2.0e6
SIGNAL_PATH = ["XGin", "XG4", "XG2", "XG3", "XG1"]

AC = """.control
{levels}
ac dec {points} {start} {stop}
let hbp = v(bpp) - v(bpn)
let hlp = v(lpp) - v(lpn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt hbp hlp
.endc"""


def response(folder, fc, qc, name, points=100, start="500k", stop="8Meg", levels=""):
    """fp, Q and node gains of the filter at one code pair, from an .ac run.

    levels: control lines (alter ...) that set the bench's pins before the run.
    """
    analysis = AC.format(levels=levels, points=points, start=start, stop=stop, name=name)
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


def main():
    folder = sim.signoff_dir()
    _, qc = sim.typical_codes()
    fc = trim_fc(folder, qc)
    tuned = response(folder, fc, qc, "tuned", points=400, start="1Meg", stop="4Meg")
    print(f"fc_code = {fc}")
    response_figures.print_figures(tuned)
    print(f"noise_uvrms = {noise_uvrms(folder, fc, qc):.2f}")


if __name__ == "__main__":
    sim.bench_main("tune", main)
