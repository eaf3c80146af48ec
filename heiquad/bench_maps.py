"""maps bench, outside CI: fp and Q of the model filter over every fc and every qc code.

Block runs on a grid of code pairs give the model its parameters, interpolated in code between
the grid's points; code pairs off the grid are checked against the transistor filter.
"""

import csv

from heiquad import bench_model, bench_tune, blocks, measure, model, response as response_figures, sim

TARGET_HZ = 2.0e6
SWEEP = "ac dec 200 400k 10Meg"
GRID_FC = [0, 16, 32, 48, 64, 80, 96, 112, 127]
CHECKED_FC = [8, 72, 120]
CHECKED_QC = [3, 11]


def model_map(folder, runs, codes, name):
    """{(fc, qc): figures} of the model filter at every code pair, all filters in one deck."""
    # the model is differential, so its CM level only says where its nodes sit
    vcm = float(sim.env_value("SIGNOFF_VDD")) / 2
    filters, lines = [], [".control", SWEEP]
    for fc, qc in codes:
        tag = f"_f{fc}_q{qc}"
        filters.append((tag, blocks.interpolate(runs, fc, qc), vcm, model.AC_SOURCES))
        lines += bench_model.WRITE_RESPONSE.format(tag=tag, name=f"{name}{tag}").splitlines()
    lines.append(".endc")
    sim.run(model.deck(f"Heiquad model over {len(codes)} code pairs", filters, "\n".join(lines)),
            folder, name, model=True)
    return {(fc, qc): measure.bandpass_figures(*response_figures.read(folder / f"{name}_f{fc}_q{qc}.txt"))
            for fc, qc in codes}


def main():
    folder = sim.signoff_dir()
    _, qc_typ = sim.typical_codes()
    grid_qc = [0, qc_typ, 15]
    runs = blocks.swept_block_runs(folder, [(fc, qc) for qc in grid_qc for fc in GRID_FC], "grid")

    # FP CODE AT THREE Q CODES, THEN Q CODE AT THE TUNED FP CODE
    fc_map = model_map(folder, runs, [(fc, qc) for qc in grid_qc for fc in range(128)], "map_fc")
    tuned = min(range(128), key=lambda fc: abs(fc_map[(fc, qc_typ)]["fp_hz"] - TARGET_HZ))
    qc_map = model_map(folder, runs, [(tuned, qc) for qc in range(16)], "map_qc")
    table = fc_map | qc_map

    with open(folder / "map.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["fc", "qc", "fp_mhz", "q", "gain_bp_db", "gain_lp_db"])
        for (fc, qc), figures in sorted(table.items()):
            writer.writerow([fc, qc, f"{figures['fp_hz'] / 1e6:.5f}", f"{figures['q']:.4f}",
                             f"{figures['gain_bp_db']:.4f}", f"{figures['gain_lp_db']:.4f}"])

    # CHECKS AGAINST THE TRANSISTORS
    checks = [(fc, qc_typ) for fc in CHECKED_FC] + [(tuned, qc) for qc in CHECKED_QC]
    fp_err, q_err = [], []
    with open(folder / "checks.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["fc", "qc", "fp_mhz_model", "fp_mhz_transistors", "q_model", "q_transistors"])
        start, stop = SWEEP.split()[3:5]
        for fc, qc in checks:
            transistors = bench_tune.response(folder, fc, qc, f"check_f{fc}_q{qc}", points=200, start=start,
                                              stop=stop)
            modelled = table[(fc, qc)]
            fp_err.append(100 * (modelled["fp_hz"] / transistors["fp_hz"] - 1))
            q_err.append(100 * (modelled["q"] / transistors["q"] - 1))
            writer.writerow([fc, qc, f"{modelled['fp_hz'] / 1e6:.5f}", f"{transistors['fp_hz'] / 1e6:.5f}",
                             f"{modelled['q']:.4f}", f"{transistors['q']:.4f}"])
            print(f"* fc {fc:3d}, qc {qc:2d}: fp {modelled['fp_hz'] / 1e6:.4f} MHz (model) against "
                  f"{transistors['fp_hz'] / 1e6:.4f} (transistors), Q {modelled['q']:.3f} against {transistors['q']:.3f}")

    print(f"fp_lo_mhz = {fc_map[(0, qc_typ)]['fp_hz'] / 1e6:.4f}")
    print(f"fp_hi_mhz = {fc_map[(127, qc_typ)]['fp_hz'] / 1e6:.4f}")
    print(f"fc_code = {tuned}")
    print(f"q_qc0 = {qc_map[(tuned, 0)]['q']:.4f}")
    print(f"q_qc15 = {qc_map[(tuned, 15)]['q']:.4f}")
    print(f"check_fp_err_pct = {max(fp_err, key=abs):.4f}")
    print(f"check_q_err_pct = {max(q_err, key=abs):.4f}")


if __name__ == "__main__":
    sim.bench_main("maps", main)
