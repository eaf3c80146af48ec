import math

import numpy as np
import pytest

from heiquad import bench_model, blocks, model, sim
from heiquad.measure import MeasureError

W = 2 * math.pi * blocks.F_BLOCK


# ---- ONE POLE ----

def test_one_pole_recovers_a_lag():
    gm, tau = blocks.one_pole(50e-6 / (1 + 1j * W * 200e-12))
    assert gm == pytest.approx(50e-6, rel=1e-9)
    assert tau == pytest.approx(200e-12, rel=1e-9)


def test_one_pole_gives_a_lead_as_a_negative_tau():
    gm, tau = blocks.one_pole(4e-6 * (1 + 1j * W * 80e-12))
    assert gm == pytest.approx(4e-6, rel=1e-9)
    assert tau == pytest.approx(-80e-12, rel=1e-9)


def test_one_pole_tells_twice_the_delay():
    _, tau_1 = blocks.one_pole(50e-6 / (1 + 1j * W * 100e-12))
    _, tau_2 = blocks.one_pole(50e-6 / (1 + 1j * W * 200e-12))
    assert tau_2 / tau_1 == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("y21", [-50e-6 + 1e-9j, 0j, complex("nan"), 1e-9 - 50e-6j])
def test_one_pole_refuses_what_no_cell_gives(y21):
    with pytest.raises(MeasureError):
        blocks.one_pole(y21)


# ---- ADMITTANCE ----

def test_admittance_splits_conductance_and_capacitance():
    g, c = blocks.admittance(1e-6 + 1j * W * 100e-15)
    assert g == pytest.approx(1e-6)
    assert c == pytest.approx(100e-15)


def test_admittance_refuses_a_negative_part():
    with pytest.raises(MeasureError):
        blocks.admittance(1e-6 - 1j * W * 1e-15)
    with pytest.raises(MeasureError):
        blocks.admittance(-1e-9 + 1j * W * 1e-15)
    g, _ = blocks.admittance(-1e-9 + 1j * W * 1e-15, negative_conductance=True)
    assert g == pytest.approx(-1e-9)


# ---- TANH RANGE ----

def transfer(vlin, gm=50e-6, offset=0.0, even=0.0):
    vd = np.arange(-32, 33) * 0.005
    return vd, gm * vlin * np.tanh(vd / vlin) + offset + even * vd ** 2


@pytest.mark.parametrize("vlin", [0.12, 0.26, 0.5])
def test_tanh_range_recovers_the_range(vlin):
    gm, found = blocks.tanh_range(*transfer(vlin, offset=3e-7, even=2e-5))
    assert found == pytest.approx(vlin, rel=1e-3)
    assert gm == pytest.approx(50e-6, rel=1e-3)


def test_tanh_range_takes_the_points_in_either_order():
    vd, current = transfer(0.2)
    assert blocks.tanh_range(vd[::-1], current[::-1]) == pytest.approx(blocks.tanh_range(vd, current))


def test_tanh_range_refuses_a_transfer_that_does_not_compress():
    vd = np.arange(-8, 9) * 0.01
    with pytest.raises(MeasureError):
        blocks.tanh_range(vd, 50e-6 * vd)
    with pytest.raises(MeasureError):
        blocks.tanh_range(vd, 50e-6 * vd + 1e-3 * vd ** 3)


@pytest.mark.parametrize("vd, current", [
    ([0.0, 0.01, 0.02, 0.03, 0.04], [0, 1, 2, 3, 4]),
    ([-0.02, -0.01, 0.0, 0.01], [-2, -1, 0, 1]),
    ([-0.02, -0.01, 0.0, 0.01, 0.02], [-2, -1, float("nan"), 1, 2]),
])
def test_tanh_range_refuses_a_garbled_sweep(vd, current):
    with pytest.raises(MeasureError):
        blocks.tanh_range(vd, current)


# ---- PHASE ERROR ----

def test_phase_error_is_the_excess_phase_less_one_over_a():
    tau = math.tan(math.radians(0.2)) / W
    assert blocks.phase_error_deg(tau, 50e-6, 0.5e-6) == pytest.approx(0.2 - math.degrees(0.01), abs=1e-9)
    assert blocks.phase_error_deg(0.0, 50e-6, 1e-6) == pytest.approx(-math.degrees(0.02), abs=1e-9)
    assert blocks.phase_error_deg(tau, 50e-6, 0.0) > 0 > blocks.phase_error_deg(-tau, 50e-6, 0.0)


def test_node_loss_counts_a_side_half():
    parameters = {"A": {"gout": 2e-6, "gin": 0.0}, "B": {"gout": 1e-6, "gin": 0.4e-6}}
    assert bench_model.node_loss(parameters, ["A", "B"], ["B"]) == pytest.approx(1.7e-6)


def test_node_loss_takes_every_cell_on_its_node():
    top, _ = blocks.top_instances()
    for instance in blocks.TRANSCONDUCTORS + blocks.LOADS:
        nets = top[instance][1]
        inputs = blocks.load_nets(instance, nets)
        assert (instance in bench_model.BP_CELLS[1]) == (inputs == ["bpp", "bpn"]), instance
        assert (instance in bench_model.LP_CELLS[1]) == (inputs == ["lpp", "lpn"]), instance
        if instance in blocks.TRANSCONDUCTORS:
            assert (instance in bench_model.BP_CELLS[0]) == (set(nets[2:4]) == {"bpp", "bpn"}), instance
            assert (instance in bench_model.LP_CELLS[0]) == (set(nets[2:4]) == {"lpp", "lpn"}), instance


# ---- SIMULATOR OUTPUT ----

def test_read_op_takes_each_node_once():
    log = "v(xdut.vtail) = 4.512345e-01\nv(bpp) = 6.000000e-01\n"
    assert blocks.read_op(log, ["xdut.vtail", "bpp"]) == {"xdut.vtail": 0.4512345, "bpp": 0.6}


@pytest.mark.parametrize("log", ["v(bpp) = 6.0e-01\n", "v(bpp) = 6e-1\nv(bpp) = 6e-1\nv(bpn) = 1\n",
                                 "v(bpp) = six\nv(bpn) = 1\n"])
def test_read_op_refuses_a_missing_double_or_garbled_node(log):
    with pytest.raises(sim.SimError):
        blocks.read_op(log, ["bpp", "bpn"])


def test_read_complex_takes_real_and_imaginary_parts():
    assert blocks.read_complex("i(vx_a_d) = 1.5e-06,-2.0e-08\n", "i(vx_a_d)") == complex(1.5e-6, -2e-8)
    with pytest.raises(sim.SimError):
        blocks.read_complex("i(vx_a_d) = 1.5e-06\n", "i(vx_a_d)")


# ---- FIXTURE AND MODEL NETLIST ----

OTA_PINS = ["inp", "inn", "outp", "outn", "vtail", "vcasn", "vload", "vcmc", "vdd", "vss"]


def test_fixture_drives_inputs_of_one_copy_and_outputs_of_the_other():
    volts = dict(zip(OTA_PINS[:-1], [0.6, 0.6, 0.61, 0.61, 0.45, 0.9, 0.7, 0.75, 1.2]))
    lines = blocks.fixture("XG1", "hq_ota", OTA_PINS, volts)
    assert "Vxg1_a_d xg1_a_inp xg1_a_ci dc 0 ac 0.5" in lines
    assert "Exg1_a_m xg1_a_ci xg1_a_inn xg1_a_inp xg1_a_ci 1" in lines
    assert "Vxg1_b_outp xg1_b_outp 0 dc 0.61 ac 0.5" in lines
    assert "Vxg1_b_outn xg1_b_outn 0 dc 0.61 ac 0.5 180" in lines
    assert "Vxg1_a_outp xg1_a_outp 0 dc 0.61" in lines
    assert not [line for line in lines if line.startswith("Vxg1_a_inp") or "vss" in line.split()[1:3]]


def test_fixture_of_a_cm_amplifier_has_only_its_input_copy():
    pins = ["outp", "outn", "vcm", "vcmc", "vtail", "vdd", "vss"]
    lines = blocks.fixture("XCML", "hq_cmfb_lp", pins, dict(zip(pins[:-1], [0.6, 0.6, 0.6, 0.8, 0.45, 1.2])))
    assert not [line for line in lines if "_b_" in line]
    assert not [line for line in lines if line.startswith("H")]


CALINJ_PINS = ["inj", "injb", "en", "bpp", "bpn", "vtail", "vdd", "vss"]
CALINJ_NETS = ["inj", "injb", "cal_en", "bpp", "bpn", "vtail", "vdd", "vss"]
CMP_PINS = ["inp", "inn", "az", "clk", "en", "q", "vtail", "vdd", "vss"]
CMP_NETS = ["lpp", "lpn", "az", "cmp_clk", "cal_en", "cmp_q", "vtail", "vdd", "vss"]


def test_a_calibration_cell_is_driven_on_the_node_it_loads():
    assert blocks.load_nets("XCI", CALINJ_NETS) == ["bpp", "bpn"]
    assert blocks.input_pins("XCI", CALINJ_PINS, CALINJ_NETS) == ["bpp", "bpn"]
    assert blocks.load_nets("XCMP", CMP_NETS) == ["lpp", "lpn"]
    assert blocks.input_pins("XCMP", CMP_PINS, CMP_NETS) == ["inp", "inn"]
    assert blocks.input_pins("XCML", ["outp", "outn", "vcm"], ["lpp", "lpn", "vcml"]) == ["outp", "outn"]


def test_a_calibration_cell_on_the_other_side_keeps_the_node_order():
    nets = ["lpn", "lpp", "az", "cmp_clk", "cal_en", "cmp_q", "vtail", "vdd", "vss"]
    assert blocks.input_pins("XCMP", CMP_PINS, nets) == ["inn", "inp"]


@pytest.mark.parametrize("nets", [
    ["inj", "injb", "cal_en", "bpp", "lpn", "vtail", "vdd", "vss"],
    ["bpp", "bpn", "cal_en", "lpp", "lpn", "vtail", "vdd", "vss"],
])
def test_a_calibration_cell_on_no_node_or_two_is_refused(nets):
    with pytest.raises(sim.SimError):
        blocks.load_nets("XCI", nets)


def test_fixture_of_a_calibration_cell_drives_its_signal_pins_and_holds_the_rest():
    volts = dict(zip(CALINJ_PINS[:-1], [0.0, 0.0, 0.0, 0.76, 0.76, 0.45, 1.2]))
    lines = blocks.fixture("XCI", "hq_calinj", CALINJ_PINS, volts, ["bpp", "bpn"])
    assert "Vxci_a_d xci_a_bpp xci_a_ci dc 0 ac 0.5" in lines
    assert "Exci_a_m xci_a_ci xci_a_bpn xci_a_bpp xci_a_ci 1" in lines
    assert "Vxci_a_cm xci_a_ci 0 dc 0.76" in lines
    assert "Vxci_a_en xci_a_en 0 dc 0" in lines
    assert "Vxci_a_vtail xci_a_vtail 0 dc 0.45" in lines
    assert "Xxci_a xci_a_inj xci_a_injb xci_a_en xci_a_bpp xci_a_bpn xci_a_vtail xci_a_vdd 0 hq_calinj" in lines
    assert not [line for line in lines if "_b_" in line or line.startswith("H")]
    # a source on every pin but vss and the driven pair, and on nothing else
    held = sorted(line.split()[1] for line in lines if line.startswith("V") and "_a_d " not in line)
    assert held == sorted(f"xci_a_{pin}" for pin in ["ci", "inj", "injb", "en", "vtail", "vdd"])


def test_fixture_refuses_inputs_that_are_not_its_pins():
    volts = dict(zip(CMP_PINS[:-1], [0.6] * 8))
    with pytest.raises(sim.SimError):
        blocks.fixture("XCMP", "hq_cmp", CMP_PINS, volts, ["lpp", "lpn"])


def load_log(instance, y_side):
    """ngspice's currents of a load with admittance y_side a side, at +0.5 and -0.5."""
    name = instance.lower()
    current = -0.5 * y_side
    return (f"i(v{name}_a_d) = {current.real:.9e},{current.imag:.9e}\n"
            f"i(e{name}_a_m) = {current.real:.9e},{current.imag:.9e}\n")


def test_a_load_gives_its_capacitance_and_conductance_a_side():
    y_side = 0.78e-9 + 1j * W * 41.4e-15
    found = blocks.parameters(load_log("XCMP", y_side), None, {"XCMP": ("hq_cmp", CMP_PINS)})
    assert found["XCMP"]["cin"] == pytest.approx(41.4e-15, rel=1e-6)
    assert found["XCMP"]["gin"] == pytest.approx(0.78e-9, rel=1e-6)


def test_a_load_whose_currents_are_swapped_or_missing_is_refused():
    with pytest.raises(MeasureError):
        blocks.parameters(load_log("XCMP", -(0.78e-9 + 1j * W * 41.4e-15)), None, {"XCMP": ("hq_cmp", CMP_PINS)})
    with pytest.raises(sim.SimError):
        blocks.parameters(load_log("XCMP", 1j * W * 41.4e-15), None, {"XCI": ("hq_calinj", CALINJ_PINS)})


def parameters_of_every_cell():
    cell = {"gm": 50e-6, "vlin": 0.26, "tau": 1.6e-10, "gout": 9e-7, "cout": 1e-13, "cin": 8e-15,
            "fnoise": 3.9, "gin": 0.0}
    found = {instance: dict(cell) for instance in blocks.TRANSCONDUCTORS}
    found |= {instance: {"cin": 1.5e-14, "gin": 0.0} for instance in blocks.CM_AMPLIFIERS}
    found |= {"XCI": {"cin": 0.9e-15, "gin": 2e-12}, "XCMP": {"cin": 41.4e-15, "gin": 0.8e-9}}
    return found


def test_model_netlist_replaces_the_cells_and_keeps_the_capacitors():
    text = model.netlist(parameters_of_every_cell(), tag="_t")
    lines = text.splitlines()
    assert "NXG3 bpp bpn bpn bpp vcm m_xg3_t" in lines
    assert "NXG4 inp inn bpn bpp vcm m_xg4_t" in lines
    assert "XC1 lpp lpn vss hq_cint" in lines
    assert "Xw1 bpp vss cparasitic c=20f" in lines
    assert not [line for line in lines if "vtail" in line or line.startswith("XB ")]
    assert "CXCMBp bpp vss 1.5e-14" in lines
    assert not [line for line in lines if line.startswith(("RXCMB", "RXCML"))]


def test_model_netlist_puts_the_calibration_cells_on_their_nodes():
    lines = model.netlist(parameters_of_every_cell()).splitlines()
    assert "CXCIp bpp vss 9e-16" in lines and "CXCIn bpn vss 9e-16" in lines
    assert "RXCIp bpp vcm 5e+11" in lines
    assert "CXCMPp lpp vss 4.14e-14" in lines and "CXCMPn lpn vss 4.14e-14" in lines
    assert "RXCMPp lpp vcm 1.25e+09" in lines and "RXCMPn lpn vcm 1.25e+09" in lines


def test_model_load_keeps_a_negative_conductance_and_omits_none():
    assert model.load("XCMB", {"cin": 1.5e-14, "gin": -6e-11}, ["bpp", "bpn"])[1] == "RXCMBp bpp vcm -1.66667e+10"
    assert len(model.load("XCMB", {"cin": 1.5e-14, "gin": 0.0}, ["bpp", "bpn"])) == 2


def test_model_netlist_refuses_a_load_without_its_block_run():
    parameters = parameters_of_every_cell()
    del parameters["XCMP"]
    with pytest.raises(sim.SimError):
        model.netlist(parameters)
    parameters = parameters_of_every_cell()
    del parameters["XCI"]["gin"]
    with pytest.raises(sim.SimError):
        model.netlist(parameters)


def test_model_cards_carry_every_parameter():
    cards = model.cards(parameters_of_every_cell()).splitlines()
    assert len(cards) == len(blocks.TRANSCONDUCTORS)
    assert cards[0].startswith(".model m_xgin hq_gm gm=5e-05 vlin=0.26 tau=1.6e-10 gout=9e-07")


def test_model_cards_refuse_a_cell_without_its_small_signal_parameters():
    parameters = parameters_of_every_cell()
    del parameters["XG2"]["tau"]
    with pytest.raises(sim.SimError):
        model.cards(parameters)
    del parameters["XG1"]["vlin"]
    parameters["XG2"]["tau"] = 0.0
    assert "vlin" not in model.cards(parameters).splitlines()[-1]


# ---- INTERPOLATION OVER THE CODES ----

def grid_runs(value):
    return {(fc, qc): {"XG1": {"gm": value(fc, qc)}} for fc in (0, 16, 32, 48, 64, 80, 96, 112, 127) for qc in (0, 7, 15)}


def test_interpolation_is_exact_on_the_grid_and_for_a_smooth_law():
    runs = grid_runs(lambda fc, qc: 1e-6 * (29 + fc) * (12 + qc) ** 2)
    assert blocks.interpolate(runs, 64, 7)["XG1"]["gm"] == pytest.approx(1e-6 * 93 * 19 ** 2, rel=1e-12)
    assert blocks.interpolate(runs, 40, 3)["XG1"]["gm"] == pytest.approx(1e-6 * 69 * 15 ** 2, rel=1e-9)


def test_interpolation_follows_a_curved_law_between_grid_points():
    runs = grid_runs(lambda fc, qc: math.sqrt(29 + fc))
    assert blocks.interpolate(runs, 100, 7)["XG1"]["gm"] == pytest.approx(math.sqrt(129), rel=1e-4)
    assert blocks.interpolate(runs, 5, 7)["XG1"]["gm"] == pytest.approx(math.sqrt(34), rel=1e-3)


def test_interpolation_refuses_a_code_off_the_grid_or_a_hole_in_it():
    runs = grid_runs(lambda fc, qc: 1.0)
    with pytest.raises(MeasureError):
        blocks.interpolate(runs, 128, 7)
    del runs[(64, 7)]
    with pytest.raises(MeasureError):
        blocks.interpolate(runs, 40, 7)
