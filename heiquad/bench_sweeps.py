"""sweeps bench, outside CI: HD3 against amplitude and two-tone IM3 in band, from the model.

One point of each sweep is checked against the transistor filter.
"""

import csv

from heiquad import bench_dist, bench_model, measure, model, sim, tones, wrdata

HD3_MV = [10, 20, 40, 60, 80, 100, 120, 150, 200]
HD3_CHECK_MV = 80
HD3_PERIODS = 20

# IM3: two tones 100 kHz apart inside the 250 kHz band, products at 1.85 and 2.15 MHz
IM3_HZ = (1.95e6, 2.05e6)
IM3_BASE_HZ = 50e3
IM3_MV = [10, 20, 40, 60, 80, 100]
IM3_CHECK_MV = 40

TRAN = """.option reltol=1e-6
.control
tran 2n {stop} 0 2n
{lets}
.endc"""


def write_bp(tag, name):
    return [f"let vbp = v(bpp{tag}) - v(bpn{tag})", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}{tag}.txt vbp"]


def model_tones(folder, parameters, vcm, tones_hz, amplitudes_mv, stop, name):
    """One model filter for each amplitude (peak differential of each tone), all in one transient."""
    filters, lets = [], []
    for millivolts in amplitudes_mv:
        tag = f"_a{millivolts}"
        sources = bench_dist.tone_sources(tones_hz, 1e-3 * millivolts, tag=tag)
        filters.append((tag, parameters, vcm, sources))
        lets += write_bp(tag, name)
    deck = model.deck(f"Heiquad model, {name}", filters, TRAN.format(stop=stop, lets="\n".join(lets)))
    sim.run(deck, folder, name, model=True)
    return {millivolts: wrdata.read_wrdata(folder / f"{name}_a{millivolts}.txt", ["vbp"]) for millivolts in amplitudes_mv}


def transistor_tones(folder, fc, qc, tones_hz, peak_diff, stop, name):
    analysis = f".control\ntran 4n {stop} 0 4n\n" + "\n".join(write_bp("", name)) + "\n.endc"
    deck = sim.filter_deck(f"Heiquad transistors, {name}", analysis, fc, qc,
                           sources=bench_dist.tone_sources(tones_hz, peak_diff))
    sim.run(deck, folder, name)
    return wrdata.read_wrdata(folder / f"{name}.txt", ["vbp"])


def hd3(data, fp):
    return measure.hd3_dbc(data["time"], data["vbp"], fp, tones.SETTLE_S, HD3_PERIODS)


def im3(data):
    low, high = IM3_HZ
    return measure.tone_ratio_db(data["time"], data["vbp"], 2 * low - high, low, IM3_BASE_HZ, tones.SETTLE_S, 1)


def main():
    folder = sim.signoff_dir()
    fc, qc, transistors, volts, parameters = bench_model.tuned_blocks(folder)
    fp = transistors["fp_hz"]

    # HD3 AT FP
    stop = tones.SETTLE_S + HD3_PERIODS / fp + 0.2e-6
    runs = model_tones(folder, parameters, volts["vcm"], [fp], HD3_MV, stop, "hd3")
    hd3_model = {millivolts: hd3(data, fp) for millivolts, data in runs.items()}
    hd3_check = hd3(transistor_tones(folder, fc, qc, [fp], 1e-3 * HD3_CHECK_MV, stop, "hd3_check"), fp)

    # IM3 IN BAND
    stop = tones.SETTLE_S + 1 / IM3_BASE_HZ + 0.2e-6
    runs = model_tones(folder, parameters, volts["vcm"], list(IM3_HZ), IM3_MV, stop, "im3")
    im3_model = {millivolts: im3(data) for millivolts, data in runs.items()}
    im3_check = im3(transistor_tones(folder, fc, qc, list(IM3_HZ), 1e-3 * IM3_CHECK_MV, stop, "im3_check"))

    with open(folder / "sweeps.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["record", "peak_mv", "model_dbc", "transistors_dbc"])
        for millivolts, value in hd3_model.items():
            check = f"{hd3_check:.2f}" if millivolts == HD3_CHECK_MV else ""
            writer.writerow(["hd3", millivolts, f"{value:.2f}", check])
        for millivolts, value in im3_model.items():
            check = f"{im3_check:.2f}" if millivolts == IM3_CHECK_MV else ""
            writer.writerow(["im3", millivolts, f"{value:.2f}", check])

    print(f"* fc {fc}, fp {fp / 1e6:.4f} MHz")
    for millivolts, value in hd3_model.items():
        print(f"* HD3 at {millivolts} mV peak: {value:.2f} dBc (model)")
    for millivolts, value in im3_model.items():
        print(f"* IM3 at {millivolts} mV peak a tone: {value:.2f} dBc (model)")
    print(f"hd3_model_dbc = {hd3_model[HD3_CHECK_MV]:.3f}")
    print(f"hd3_transistors_dbc = {hd3_check:.3f}")
    print(f"im3_model_dbc = {im3_model[IM3_CHECK_MV]:.3f}")
    print(f"im3_transistors_dbc = {im3_check:.3f}")


if __name__ == "__main__":
    sim.bench_main("sweeps", main)
