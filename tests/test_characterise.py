import copy

import pytest

from ilpadcorner.characterise import CharacterisationError, end_state, pad_data
from ilpadcorner.pads import PADS

PAD = "sg13g2_IOPadOut4mA"


def record():
    """One output pad on a two-by-two grid, rise window 0.1 to 10.1 ns, fall window 10.1 to 20.1 ns."""
    results = {
        "t0_p0_leak0": {"p0_leak0_vdd": 2e-10, "p0_leak0_iovdd": 4e-10},
        "t0_p0_leak1": {"p0_leak1_vdd": 3e-10, "p0_leak1_iovdd": 1e-9},
    }
    points = []
    for load_index, load in enumerate((1.0, 2.0)):
        for slew_index in range(2):
            pid = f"t0_p0_l{load_index}_s{slew_index}_pad"
            edges = {"output_rise": [0.1, 10.1], "output_fall": [10.1, 20.1]}
            points.append({"id": pid, "windows": {"p0": {"edges": edges, "load": load, "end": 20.1}}})
            results[pid] = {
                "p0_output_delay_rise": (1.3 + slew_index * 0.1 + load_index) * 1e-9,
                "p0_output_delay_fall": (1.1 + slew_index * 0.1 + load_index) * 1e-9,
                "p0_output_slew_rise": (1.0 + load_index) * 1e-9,
                "p0_output_slew_fall": (0.9 + load_index) * 1e-9,
                "p0_output_settle_rise": 3.0e-9,
                "p0_output_settle_fall": 13.0e-9,
                "p0_output_q_vdd_rise": -1e-14,
                "p0_output_q_vdd_fall": -2e-14,
                "p0_output_q_iovdd_rise": -5e-12,
                "p0_output_q_iovdd_fall": -1e-12,
                "p0_output_q_c2p_rise": -4.8e-14,
                "p0_output_q_c2p_fall": 4.9e-14,
                "ilpc_reach": 20.6e-9,
            }
    grids = {"output": {"slews": [0.02, 0.1], "loads": [1.0, 2.0]}}
    return {
        "supply": "typ_1p2V_3p3V",
        "temperatures": [25.0],
        "vdd": 1.2,
        "iovdd": 3.3,
        "instances": [{"id": "p0", "pad": PAD, "grids": grids, "leakage_states": ["!c2p", "c2p"]}],
        "points": points,
        "results": results,
    }


def test_tables_are_in_library_units(header):
    tables = pad_data(record(), PAD, 25.0, header).arc("output").tables
    assert tables["cell_rise"].values[1, 0] == pytest.approx(1.4)
    assert tables["cell_fall"].values[0, 1] == pytest.approx(2.1)
    assert tables["rise_transition"].values[0, 1] == pytest.approx(2.0)
    assert tables["fall_transition"].values[1, 0] == pytest.approx(0.9)


def test_energy_by_hand(header):
    energy = pad_data(record(), PAD, 25.0, header).arc("output").energy
    # rise from iovdd: 5 pC at 3.3 V is 16.5 pJ, less 1 nA of leakage (state c2p) for 10 ns
    # at 3.3 V and less 1 pF at 3.3 V squared (10.89 pJ)
    assert energy[("rise", "iovdd")].values[0, 0] == pytest.approx(16.5 - 3.3e-5 - 10.89, abs=1e-9)
    # fall from iovdd charges no load: 1 pC at 3.3 V less 0.4 nA (state !c2p) for 10 ns at 3.3 V
    assert energy[("fall", "iovdd")].values[0, 0] == pytest.approx(3.3 - 1.32e-5, abs=1e-9)
    # vdd charges no pad load: 10 fC at 1.2 V less 0.3 nA for 10 ns at 1.2 V
    assert energy[("rise", "vdd")].values[0, 1] == pytest.approx(0.012 - 3.6e-6, abs=1e-9)


def test_capacitance_and_leakage_by_hand(header):
    data = pad_data(record(), PAD, 25.0, header)
    assert data.capacitance["c2p"] == pytest.approx((0.04, 0.04083333))
    assert data.leakage[("!c2p", "iovdd")] == pytest.approx(4e-10 * 3.3 / 1e-12)
    assert data.leakage[("c2p", "vdd")] == pytest.approx(3e-10 * 1.2 / 1e-12)


def test_window_just_long_enough_passes_and_just_short_fails(header):
    ok = record()
    # fall settles at 13 ns; two 0.9 ns transitions later is 14.8 ns, so the window may end there
    ok["points"][0]["windows"]["p0"]["edges"]["output_fall"] = [10.1, 14.81]
    pad_data(ok, PAD, 25.0, header)
    short = copy.deepcopy(ok)
    short["points"][0]["windows"]["p0"]["edges"]["output_fall"] = [10.1, 14.79]
    with pytest.raises(CharacterisationError, match="too close to the window end at 14.790 ns"):
        pad_data(short, PAD, 25.0, header)


def test_temperature_not_in_the_session_fails(header):
    with pytest.raises(CharacterisationError, match="no temperature 85"):
        pad_data(record(), PAD, 85.0, header)


def test_pad_not_in_the_session_fails(header):
    with pytest.raises(CharacterisationError, match="no instance of sg13g2_IOPadOut30mA"):
        pad_data(record(), "sg13g2_IOPadOut30mA", 25.0, header)


def three_state_record():
    """A three-state pad on one slew and one load: enable edges in the pad group, disable
    edges starting at 0.1 and 30 ns in windows 20 ns long."""
    results = {f"t0_p0_leak{k}": {f"p0_leak{k}_vdd": 1e-10, f"p0_leak{k}_iovdd": 1e-10} for k in range(4)}
    results["t0_p0_l0_s0_core"] = {"p0_capacitance_q_sense_rise": -5.28e-13, "p0_capacitance_q_sense_fall": 5.28e-13}
    pad_group = {"ilpc_reach": 80.5e-9}
    pad_edges = {}
    for number, (arc, edge) in enumerate((("output", "rise"), ("output", "fall"), ("enable", "rise"), ("enable", "fall"))):
        start = 20.0 * number
        pad_edges[f"{arc}_{edge}"] = [start, start + 20.0]
        pad_group.update(
            {
                f"p0_{arc}_delay_{edge}": (1.3 + 0.1 * number) * 1e-9,
                f"p0_{arc}_slew_{edge}": (0.5 + 0.1 * number) * 1e-9,
                f"p0_{arc}_settle_{edge}": (start + 3.0) * 1e-9,
                f"p0_{arc}_q_vdd_{edge}": -1e-14,
                f"p0_{arc}_q_iovdd_{edge}": -1e-12,
                f"p0_{arc}_q_{'c2p' if arc == 'output' else 'c2p_en'}_{edge}": (-4e-14 if edge == "rise" or arc == "enable" else 4e-14),
            }
        )
    results["t0_p0_l0_s0_pad"] = pad_group
    results["t0_p0_l0_s0_disable"] = {
        "p0_disable_before_fall": 4.6e-3,
        "p0_disable_delay_fall": 1.2e-9,
        "p0_disable_off_fall": 1.6e-9,
        "p0_disable_q_c2p_en_fall": 3.0e-14,
        "p0_disable_before_rise": -5.7e-3,
        "p0_disable_delay_rise": 0.93e-9,
        "p0_disable_off_rise": 31.1e-9,
        "p0_disable_q_c2p_en_rise": 3.6e-14,
        "ilpc_reach": 50.5e-9,
    }
    edges = {"disable_fall": [0.1, 20.1], "disable_rise": [30.0, 50.0]}
    grid = {"slews": [0.02, 0.1], "loads": [1.0]}
    return {
        "supply": "typ_1p2V_3p3V",
        "temperatures": [25.0],
        "vdd": 1.2,
        "iovdd": 3.3,
        "instances": [
            {
                "id": "p0",
                "pad": "sg13g2_IOPadTriOut16mA",
                "grids": {"output": grid, "enable": grid, "disable": grid},
                "leakage_states": ["c2p_en&!c2p", "c2p_en&c2p", "!c2p_en&!c2p&!pad", "!c2p_en&c2p&pad"],
            }
        ],
        "points": [
            {"id": "t0_p0_l0_s0_pad", "windows": {"p0": {"edges": pad_edges, "load": 1.0}}},
            {"id": "t0_p0_l0_s0_disable", "windows": {"p0": {"edges": edges, "load": 1.0}}},
        ],
        "results": results,
    }


def one_slew(data_record):
    """The record cut to its first slew, so that every table is one entry."""
    data_record = copy.deepcopy(data_record)
    for arc in data_record["instances"][0]["grids"].values():
        arc["slews"] = arc["slews"][:1]
    return data_record


def three_state(header, data_record):
    return pad_data(one_slew(data_record), "sg13g2_IOPadTriOut16mA", 25.0, header)


def test_disable_delays_over_slew_alone_and_enable_transitions(header):
    data = three_state(header, three_state_record())
    disable, enable = data.arc("disable").tables, data.arc("enable").tables
    assert disable["cell_fall"].index_2 is None and disable["cell_rise"].index_2 is None
    assert disable["cell_fall"].values[0] == pytest.approx(1.2)
    assert disable["cell_rise"].values[0] == pytest.approx(0.93)
    # rise with rise, fall with fall, at the same slew and load
    assert disable["rise_transition"].values[0, 0] == pytest.approx(enable["rise_transition"].values[0, 0])
    assert disable["fall_transition"].values[0, 0] == pytest.approx(enable["fall_transition"].values[0, 0])
    assert enable["rise_transition"].values[0, 0] != pytest.approx(enable["fall_transition"].values[0, 0])
    # 0.528 pC over 3.3 V
    assert data.capacitance["pad"] == pytest.approx((0.16, 0.16))


def test_holding_current_of_the_wrong_sign_fails(header):
    for edge, value in (("fall", 0.0), ("rise", 1e-9)):
        wrong = three_state_record()
        wrong["results"]["t0_p0_l0_s0_disable"][f"p0_disable_before_{edge}"] = value
        with pytest.raises(CharacterisationError, match=f"disable {edge} .* was not driving against the held pad"):
            three_state(header, wrong)
    weak = three_state_record()
    weak["results"]["t0_p0_l0_s0_disable"]["p0_disable_before_rise"] = -1e-9
    three_state(header, weak)


def test_holding_current_that_turns_off_after_its_window_fails(header):
    late = three_state_record()
    late["results"]["t0_p0_l0_s0_disable"]["p0_disable_off_fall"] = 20.1e-9
    three_state(header, late)
    late["results"]["t0_p0_l0_s0_disable"]["p0_disable_off_fall"] = 20.11e-9
    with pytest.raises(CharacterisationError, match="after its window ends at 20.100 ns"):
        three_state(header, late)


def test_disable_without_the_enable_grid_fails(header):
    other = three_state_record()
    other["instances"][0]["grids"]["disable"] = {"slews": [0.05], "loads": [1.0]}
    with pytest.raises(CharacterisationError, match="enable arc's slews and one load"):
        three_state(header, other)


def test_end_states_of_each_arc():
    assert end_state(PADS["sg13g2_IOPadOut4mA"], "output", "rise") == "c2p"
    assert end_state(PADS["sg13g2_IOPadTriOut16mA"], "enable", "fall") == "c2p_en&!c2p"
    assert end_state(PADS["sg13g2_IOPadIn"], "input", "rise") == "pad"
    assert end_state(PADS["sg13g2_IOPadInOut30mA"], "input", "fall") == "!c2p_en&!c2p&!pad"
