"""peak bench: trim search on the fp code, then the saturation margin at the HD3 run's signal peak."""

import numpy as np

from heiquad import bench_dist, sim, tones, wrdata

LINES = ["v(vcm)", "v(xdut.vcml)", "v(xdut.vcasn)", "v(xdut.vcase)", "v(xdut.vload)", "v(xdut.vtail)"]


def main():
    folder = sim.signoff_dir()
    _, qc = sim.typical_codes()
    fc, fp = bench_dist.tuned(folder, qc)

    # the margin is the least over settled cycles, so a few cycles past the settling time do
    periods = 5
    stop = tones.SETTLE_S + periods / fp + 0.2e-6
    devices = bench_dist.judged_devices()
    vectors = " ".join(f"{d[0]}[vds] {d[0]}[vdss]" for d in devices)
    lines = " ".join(LINES)
    deck = sim.filter_deck("Heiquad signal peak at fp, 80 mV peak",
                           bench_dist.TRAN.format(stop=stop, name="hd3", saved=f"{vectors} {lines}",
                                                  more=f"wrdata hd3_sat.txt {vectors}\nwrdata hd3_lines.txt {lines}"),
                           fc, qc, sources=bench_dist.tone_sources([fp], 0.08))
    sim.run(deck, folder, "hd3")

    # BIAS LINES
    # printed for each sample, so that a die in triode can be traced to the replica that moved
    data = wrdata.read_wrdata(folder / "hd3_lines.txt", LINES)
    settled = data["time"] >= tones.SETTLE_S
    print("* lines: " + ", ".join(f"{name[2:-1].removeprefix('xdut.')} {np.mean(data[name][settled]):.4f} V"
                                  for name in LINES))
    print(f"peak_margin_mv = {bench_dist.peak_margin_mv(folder / 'hd3_sat.txt', devices):.2f}")


if __name__ == "__main__":
    sim.bench_main("peak", main)
