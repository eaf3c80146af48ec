"""model bench: trim search, block runs in the filter's bias, then the model filter against the transistors."""

from heiquad import bench_tune, blocks, measure, model, response as response_figures, sim

SWEEP = "ac dec 400 1Meg 4Meg"
WRITE_RESPONSE = """let hbp = v(bpp{tag}) - v(bpn{tag})
let hlp = v(lpp{tag}) - v(lpn{tag})
set wr_singlescale
set wr_vecnames
wrdata {name}.txt hbp hlp"""
RESPONSE = "{op}\n{sweep}\n" + WRITE_RESPONSE

# NODE LOSS
# (outputs, inputs) on each node; XG3's Gm3 damps BP on purpose and is no loss
BP_CELLS = (["XGin", "XG4", "XG2", "XG3"], ["XG1", "XG3", "XCMB", "XCI"])
LP_CELLS = (["XG1"], ["XG2", "XCML", "XCMP"])


def transistor_run(folder, fc, qc):
    """The transistor filter at one code: its figures and the op voltage of every block's nets."""
    top, ports = blocks.top_instances()
    nets = sorted({net for instance in blocks.TRANSCONDUCTORS + blocks.LOADS
                   for net in top[instance][1] if net != "vss"})
    nodes = {net: blocks.deck_node(net, ports) for net in nets}
    analysis = RESPONSE.format(op="op\n" + blocks.op_prints(nodes.values()), sweep=SWEEP, tag="",
                               name="transistors")
    log = sim.run(sim.filter_deck(f"Heiquad transistors at fc = {fc}", f".control\n{analysis}\n.endc", fc, qc),
                  folder, "transistors")
    volts = blocks.read_op(log, list(nodes.values()))
    figures = measure.bandpass_figures(*response_figures.read(folder / "transistors.txt"))
    return figures, {net: volts[node] for net, node in nodes.items()}


def model_run(folder, parameters, vcm_volts, name="model"):
    analysis = ".control\n" + RESPONSE.format(op="", sweep=SWEEP, tag="", name=name) + "\n.endc"
    deck = model.deck("Heiquad model filter", [("", parameters, vcm_volts, model.AC_SOURCES)], analysis)
    sim.run(deck, folder, name, model=True)
    return measure.bandpass_figures(*response_figures.read(folder / f"{name}.txt"))


def node_loss(parameters, outputs, inputs):
    """Differential conductance of a node from the cells' outputs and inputs on it.

    Each cell's figure is a side's, and a side's conductance counts half across the pair.
    """
    return 0.5 * (sum(parameters[i]["gout"] for i in outputs)
                  + sum(parameters[i]["gin"] for i in inputs))


def print_parameters(parameters):
    for instance in blocks.TRANSCONDUCTORS:
        p = parameters[instance]
        print(f"* {instance:4s} gm {1e6 * p['gm']:.3f} uS, tau {1e12 * p['tau']:.1f} ps "
              f"({p['phase_deg']:.3f} deg), gout {1e9 * p['gout']:.2f} nS, cout {1e15 * p['cout']:.1f} fF, "
              f"cin {1e15 * p['cin']:.1f} fF, vlin {1e3 * p['vlin']:.1f} mV, fnoise {p['fnoise']:.2f}")
    for instance in blocks.LOADS:
        p = parameters[instance]
        print(f"* {instance:4s} cin {1e15 * p['cin']:.2f} fF, gin {1e9 * p['gin']:.3f} nS")


def tuned_blocks(folder):
    """Trim search on the transistors, then block runs at the code found.

    Returns fc, qc, the transistor filter's figures, its op voltages and the blocks' parameters.
    """
    _, qc = sim.typical_codes()
    fc = bench_tune.trim_fc(folder, qc)
    transistors, volts = transistor_run(folder, fc, qc)
    parameters = blocks.block_run(folder, volts, fc, qc)
    print_parameters(parameters)
    return fc, qc, transistors, volts, parameters


def main():
    folder = sim.signoff_dir()
    fc, qc, transistors, volts, parameters = tuned_blocks(folder)
    modelled = model_run(folder, parameters, volts["vcm"])

    # INTEGRATOR PHASE ERRORS
    loss_bp = node_loss(parameters, *BP_CELLS)
    loss_lp = node_loss(parameters, *LP_CELLS)
    phase_bp = blocks.phase_error_deg(parameters["XG2"]["tau"], parameters["XG2"]["gm"], loss_bp)
    phase_lp = blocks.phase_error_deg(parameters["XG1"]["tau"], parameters["XG1"]["gm"], loss_lp)

    print(f"* transistors at fc {fc}, qc {qc}: fp {transistors['fp_hz'] / 1e6:.5f} MHz, "
          f"Q {transistors['q']:.4f}, BP {transistors['gain_bp_db']:+.3f} dB, LP {transistors['gain_lp_db']:+.3f} dB")
    print(f"fc_code = {fc}")
    response_figures.print_figures(modelled)
    print(f"fp_err_pct = {100 * abs(modelled['fp_hz'] / transistors['fp_hz'] - 1):.4f}")
    print(f"q_err_pct = {100 * abs(modelled['q'] / transistors['q'] - 1):.4f}")
    print(f"phase_err_bp_deg = {phase_bp:.4f}")
    print(f"phase_err_lp_deg = {phase_lp:.4f}")


if __name__ == "__main__":
    sim.bench_main("model", main)
