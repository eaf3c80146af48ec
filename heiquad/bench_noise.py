"""noise bench, outside CI: output noise with and without XG4, and each cell's share, tuned.

The transistor filter gives the totals; the model, whose cells carry their own noise from the
block runs, splits them among the cells and the driver's resistors.
"""

import csv
import re

from heiquad import bench_model, blocks, measure, model, response as response_figures, sim

NOISE = "noise v(bpp{tag}, bpn{tag}) Vsp{tag} dec 200 1Meg 3Meg"


def total_uvrms(log, name):
    """The integrated noise printed as 'name = value' after a noise run."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({blocks.NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise sim.SimError(f"the noise run printed {name} {len(found)} times, not once")
    return 1e6 * float(found[0])


def transistor_noise(folder, fc, qc, top, name):
    analysis = "\n".join([".control", NOISE.format(tag=""), "let total = onoise_total", "print total",
                          "ac dec 400 1Meg 4Meg", "let hbp = v(bpp) - v(bpn)", "let hlp = v(lpp) - v(lpn)",
                          "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt hbp hlp", ".endc"])
    log = sim.run(sim.filter_deck(f"Heiquad noise, {name}", analysis, fc, qc, top=top), folder, name)
    gain = measure.bandpass_figures(*response_figures.read(folder / f"{name}.txt"))
    return total_uvrms(log, "total"), gain["gain_bp_db"]


def main():
    folder = sim.signoff_dir()
    fc, qc, _, volts, parameters = bench_model.tuned_blocks(folder)

    # TRANSISTORS, WITH AND WITHOUT XG4
    top = (sim.ROOT / "spice" / "heiquad.spice").read_text()
    if len(re.findall(r"^XG4 ", top, re.M)) != 1:
        raise sim.SimError("the top has no single XG4 line to leave out")
    without = folder / "heiquad_without_xg4.spice"
    without.write_text(re.sub(r"^XG4 .*\n", "", top, flags=re.M))
    with_xg4, gain_with = transistor_noise(folder, fc, qc, None, "noise_with_xg4")
    without_xg4, gain_without = transistor_noise(folder, fc, qc, without, "noise_without_xg4")

    # MODEL: TOTALS, THEN ONE NOISY CELL AT A TIME
    quiet = {i: dict(p, fnoise=0.0) if i in blocks.TRANSCONDUCTORS else p for i, p in parameters.items()}
    filters = [("_all", parameters, volts["vcm"], model.AC_SOURCES),
               ("_noxg4", parameters, volts["vcm"], model.AC_SOURCES, ("XG4",)),
               ("_quiet", quiet, volts["vcm"], model.AC_SOURCES)]
    for instance in blocks.TRANSCONDUCTORS:
        alone = dict(quiet, **{instance: parameters[instance]})
        filters.append((f"_{instance.lower()}", alone, volts["vcm"], model.AC_SOURCES))
    lines = [".control"]
    for tag, *_ in filters:
        lines += [NOISE.format(tag=tag), f"let total{tag} = onoise_total", f"print total{tag}"]
    lines.append(".endc")
    log = sim.run(model.deck("Heiquad model noise", filters, "\n".join(lines)), folder, "model_noise", model=True)
    totals = {tag: total_uvrms(log, f"total{tag}") for tag, *_ in filters}

    with open(folder / "noise.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["source", "uvrms"])
        writer.writerow(["transistors, with XG4", f"{with_xg4:.2f}"])
        writer.writerow(["transistors, without XG4", f"{without_xg4:.2f}"])
        writer.writerow(["model, with XG4", f"{totals['_all']:.2f}"])
        writer.writerow(["model, without XG4", f"{totals['_noxg4']:.2f}"])
        writer.writerow(["model, driver resistors alone", f"{totals['_quiet']:.2f}"])
        for instance in blocks.TRANSCONDUCTORS:
            writer.writerow([f"model, {instance} alone with the resistors", f"{totals['_' + instance.lower()]:.2f}"])

    print(f"* fc {fc}: BP gain at fp {gain_with:+.2f} dB with XG4, {gain_without:+.2f} dB without")
    for instance in blocks.TRANSCONDUCTORS:
        alone = totals["_" + instance.lower()] ** 2 - totals["_quiet"] ** 2
        print(f"* {instance}: {100 * alone / totals['_all'] ** 2:.1f}% of the model's noise power")
    print(f"* driver resistors: {100 * totals['_quiet'] ** 2 / totals['_all'] ** 2:.1f}%")
    print(f"noise_uvrms = {with_xg4:.2f}")
    print(f"noise_without_xg4_uvrms = {without_xg4:.2f}")
    print(f"gain_without_xg4_db = {gain_without:.3f}")
    print(f"model_noise_uvrms = {totals['_all']:.2f}")
    print(f"model_noise_without_xg4_uvrms = {totals['_noxg4']:.2f}")


if __name__ == "__main__":
    sim.bench_main("noise", main)
