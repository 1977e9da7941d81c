import math

import pytest

import budget


def test_square_law_coefficient_known_answer():
    # I = k Vov^2 with k = 5 mA/V^2 and Vov = 0.2 V: I = 200 uA, gm = 2 mS, gm/ID = 10
    assert budget.square_law_coefficient(10.0, 200e-6) == pytest.approx(5e-3)


def test_dac_step_in_s_known_answer():
    # k_sum = 10 mA/V^2: S in DC terms is k_sum*A^2*area/(4 T) = 10e-3*9e-4*1.712e-9/(4*32e-9) A,
    # about 120 nA; one step is two 4 nA units
    signal = 10e-3 * budget.AMPLITUDE**2 * budget.PULSE_AREA_S / (4 * budget.WINDOW)
    assert signal == pytest.approx(120.4e-9, rel=0.01)
    assert budget.dac_step_in_s(4e-9, 10e-3) == pytest.approx(8e-9 / signal, rel=1e-6)


def test_offset_sigma_scales_with_gm_and_area():
    base = [{"kind": "nfet", "count": 1, "gm": 1e-3, "w": 4.0, "l": 1.0}]
    one = budget.offset_sigma_in_s(base, 10e-3)
    # 1 mS times 3.4 mV/um over 2 um is 1.7 uA
    assert one == pytest.approx(1.7e-6 * 4 * budget.WINDOW / (10e-3 * budget.AMPLITUDE**2 * budget.PULSE_AREA_S))
    twice_gm = [dict(base[0], gm=2e-3)]
    assert budget.offset_sigma_in_s(twice_gm, 10e-3) == pytest.approx(2 * one)
    two_devices = [dict(base[0], count=2)]
    assert budget.offset_sigma_in_s(two_devices, 10e-3) == pytest.approx(math.sqrt(2) * one)
    pmos = [dict(base[0], kind="pfet")]
    assert budget.offset_sigma_in_s(pmos, 10e-3) == pytest.approx(one * 5.9 / 3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_worst_in_either_order(order):
    pulse = dict(list({"ss": 30.0, "ff": 22.0}.items())[::order])
    empty = dict(list({"ss": -1.0, "ff": 2.0}.items())[::order])
    (pulse_margin, pulse_run), (empty_margin, empty_run) = budget.margins(pulse, empty, 10.0)
    assert (pulse_margin, pulse_run) == (12.0, "ff")
    assert (empty_margin, empty_run) == (8.0, "ff")


def test_margins_need_both_kinds_of_window():
    with pytest.raises(ValueError):
        budget.margins({}, {"tt": 0.0}, 1.0)


def write_table(path, rows, columns="corner,temp_c,l_um,id_w_a_per_um,gm_id_per_v,ft_hz"):
    path.write_text("# generated\n" + columns + "\n" + "\n".join(rows) + "\n")
    return path


def test_operating_point_interpolates_in_log_density(tmp_path):
    table = budget.read_table(write_table(tmp_path / "t.csv", [
        "tt,27,0.15,1e-6,20,1e9", "tt,27,0.15,1e-4,10,1e10", "ss,-40,0.15,1e-4,12,5e9"]))
    gm_id, ft = budget.operating_point(table, "tt", 0.15, 1e-5)
    assert gm_id == pytest.approx(15.0)
    assert ft == pytest.approx(5.5e9)
    with pytest.raises(ValueError):
        budget.operating_point(table, "tt", 0.15, 1e-3)
    with pytest.raises(ValueError):
        budget.operating_point(table, "ff", 0.15, 1e-5)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        budget.read_table(write_table(tmp_path / "a.csv", ["tt,27,0.15,abc,10,1e9"]))
    with pytest.raises(ValueError):
        budget.read_table(write_table(tmp_path / "b.csv", ["tt,0.15"], columns="corner,l_um"))
    with pytest.raises(FileNotFoundError):
        budget.read_table(tmp_path / "absent.csv")


CONTROLLER_TEXT = """module ctrl #(
    parameter int VOTES = 63,
    parameter int COARSE_WAIT = 4, // parameter int VOTES = 1
    /* parameter int COARSE_WAIT_STEP = 3, */
    parameter int COARSE_WAIT_STEP = 2,
    parameter int FINE_WAIT = 8
) (
    output logic [6:0] coarse,
    output logic [5:0] trim
);
    localparam int FRAME_CYCLES = 7;
endmodule
"""
SEARCH = ("VOTES", "COARSE_WAIT", "COARSE_WAIT_STEP", "FINE_WAIT", "FRAME_CYCLES")


def test_search_frames_hand_cases():
    parameters = budget.rtl_parameters(CONTROLLER_TEXT, SEARCH)
    assert parameters == {"VOTES": 63, "COARSE_WAIT": 4, "COARSE_WAIT_STEP": 2, "FINE_WAIT": 8, "FRAME_CYCLES": 7}
    coarse, fine = budget.port_width(CONTROLLER_TEXT, "coarse"), budget.port_width(CONTROLLER_TEXT, "trim")
    assert (coarse, fine) == (7, 6)
    # coarse waits 4+6+8+10+12+14 = 54, fine wait 8, 13 decisions of 63 votes
    assert budget.search_frames(parameters, coarse, fine) == 54 + 8 + 13 * 63
    # two coarse bits: only the second waits, and only COARSE_WAIT
    small = {"VOTES": 3, "COARSE_WAIT": 5, "COARSE_WAIT_STEP": 7, "FINE_WAIT": 2}
    assert budget.search_frames(small, 2, 1) == 5 + 2 + 3 * 3


@pytest.mark.parametrize("edit", [
    ("parameter int VOTES = 63,", ""),
    ("parameter int FINE_WAIT = 8", "parameter int FINE_WAIT = 2 * 4"),
    ("localparam int FRAME_CYCLES = 7;", "localparam int FRAME_CYCLES = 7;\n    localparam int FRAME_CYCLES = 8;"),
])
def test_missing_or_garbled_parameter_fails(edit):
    with pytest.raises(ValueError):
        budget.rtl_parameters(CONTROLLER_TEXT.replace(*edit), SEARCH)


def test_missing_port_fails():
    with pytest.raises(ValueError):
        budget.port_width(CONTROLLER_TEXT.replace("[5:0] trim", "trim"), "trim")


def test_controller_source_parses():
    time, votes, frames = budget.search_length()
    assert votes >= 1 and frames > 13 * votes
    # seven cycles of 8 ns make the 56 ns frame
    assert time == pytest.approx(frames * 56e-9, rel=1e-6, abs=0)


def test_thermal_floor_hand_case():
    points = {name: {"gm": 1e-3} for names in budget.CHANNEL_NOISE.values() for name in names}
    # six devices of 1 mS into outputs that each meet rdiff / 2 = 10 kohm, white over the window
    density = (10e3) ** 2 * 4 * budget.noise.BOLTZMANN * 300 * (2 / 3) * 6e-3
    assert density == pytest.approx(6.627e-15, rel=1e-3, abs=0)
    assert budget.thermal_floor(points, 20e3, 0.0, 300) == pytest.approx(density * budget.WINDOW / 2, rel=1e-9, abs=0)
    assert budget.thermal_floor(points, 20e3, 3e-9, 300) < density * budget.WINDOW / 2


def gate_elements():
    elements = {}
    for gates, links in budget.GATE_LINKS.values():
        for _, resistors, capacitors in gates:
            elements.update({name: 20e3 * len(resistors) for name in resistors})
            elements.update({name: 2e-12 / len(capacitors) for name in capacitors})
        elements.update({name: 2e-12 / len(links) for name in links})
    return elements


def test_gate_link_variance_sums_three_equal_groups():
    points = {device: {"gm": 1e-3} for gates, _ in budget.GATE_LINKS.values() for device, _, _ in gates}
    one = budget.noise.linked_gates_window_variance(20e3, 2e-12, 2e-12, 1e-3, 1e-3, 300, budget.WINDOW)
    assert budget.gate_link_variance(gate_elements(), points, 300) == pytest.approx(3 * one, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_gate_networks_fail(order):
    points = {device: {"gm": 1e-3} for gates, _ in budget.GATE_LINKS.values() for device, _, _ in gates}
    elements = gate_elements()
    gates, _ = budget.GATE_LINKS["in_p gates"]
    elements[gates[order][2][0]] *= 1.5
    with pytest.raises(ValueError):
        budget.gate_link_variance(elements, points, 300)
    del elements[gates[order][2][0]]
    with pytest.raises(KeyError):
        budget.gate_link_variance(elements, points, 300)


def test_chain_noise_needs_the_extracted_squarer(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "EXTRACTED_SQUARER", tmp_path / "none.spice")
    with pytest.raises(FileNotFoundError):
        budget.chain_noise_run(tmp_path, ("tt", "tt", 1.8, 27))
