import copy

import pytest

from ilpadcorner.characterise import CharacterisationError, end_state, pad_data
from ilpadcorner.pads import PADS

PAD = "sg13g2_IOPadOut4mA"


def record():
    """One output pad on a two-by-two grid, rise window 0.1 to 10.1 ns, fall window 10.1 to 20.1 ns."""
    results = {
        "t0_leak0": {"p0_leak0_vdd": 2e-10, "p0_leak0_iovdd": 4e-10},
        "t0_leak1": {"p0_leak1_vdd": 3e-10, "p0_leak1_iovdd": 1e-9},
    }
    points = []
    for load_index, load in enumerate((1.0, 2.0)):
        for slew_index in range(2):
            pid = f"t0_l{load_index}_s{slew_index}_pad"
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


def disable_record():
    """A three-state pad whose disable edges start 0.1 and 30 ns, windows 20 ns long."""
    results = {f"t0_leak{k}": {f"p0_leak{k}_vdd": 1e-10, f"p0_leak{k}_iovdd": 1e-10} for k in range(4)}
    edges = {"disable_fall": [0.1, 20.1], "disable_rise": [30.0, 50.0]}
    results["t0_l0_s0_core"] = {"p0_capacitance_q_sense_rise": -5.28e-13, "p0_capacitance_q_sense_fall": 5.28e-13}
    results["t0_l0_s0_disable"] = {
        "p0_disable_before_fall": 3.3 * 0.9801,
        "p0_disable_delay_fall": 3.0e-9,
        "p0_disable_cross_fall": 3.1e-9,
        "p0_disable_cross2_fall": 3.6e-9,
        "p0_disable_q_c2p_en_fall": 3.0e-14,
        "p0_disable_before_rise": 3.3 * 0.0199,
        "p0_disable_delay_rise": 2.4e-9,
        "p0_disable_cross_rise": 32.5e-9,
        "p0_disable_cross2_rise": 32.75e-9,
        "p0_disable_q_c2p_en_rise": 3.6e-14,
        "ilpc_reach": 50.5e-9,
    }
    return {
        "supply": "typ_1p2V_3p3V",
        "temperatures": [25.0],
        "vdd": 1.2,
        "iovdd": 3.3,
        "instances": [
            {
                "id": "p0",
                "pad": "sg13g2_IOPadTriOut16mA",
                "grids": {"disable": {"slews": [0.02], "loads": [1.0]}},
                "leakage_states": ["c2p_en&!c2p", "c2p_en&c2p", "!c2p_en&!c2p&!pad", "!c2p_en&c2p&pad"],
            }
        ],
        "points": [{"id": "t0_l0_s0_disable", "windows": {"p0": {"edges": edges, "load": 1.0}}}],
        "results": results,
    }


def disable_only(header, data_record):
    return pad_data(data_record, "sg13g2_IOPadTriOut16mA", 25.0, header)


def test_disable_sag_just_under_the_limit_passes_and_just_over_fails(header):
    data = disable_only(header, disable_record())
    assert data.arc("disable").tables["cell_fall"].values[0, 0] == pytest.approx(3.0)
    assert data.arc("disable").tables["cell_rise"].values[0, 0] == pytest.approx(2.4)
    # 0.528 pC over 3.3 V
    assert data.capacitance["pad"] == pytest.approx((0.16, 0.16))
    # the first tenth of movement took 0.5 ns and 0.25 ns, a slope that crosses 80 % of the swing in 8 times that
    assert data.arc("disable").tables["fall_transition"].values[0, 0] == pytest.approx(4.0)
    assert data.arc("disable").tables["rise_transition"].values[0, 0] == pytest.approx(2.0)
    # c2p_en only falls in disable edges, so its capacitance waits for the enable edges
    assert "c2p_en" not in data.capacitance
    sagging = disable_record()
    sagging["results"]["t0_l0_s0_disable"]["p0_disable_before_rise"] = 3.3 * 0.0201
    with pytest.raises(CharacterisationError, match="sags the driven level by 2.01 %"):
        disable_only(header, sagging)


def test_disable_crossing_after_its_window_fails(header):
    late = disable_record()
    late["results"]["t0_l0_s0_disable"]["p0_disable_cross_fall"] = 20.2e-9
    with pytest.raises(CharacterisationError, match="after its window ends at 20.100 ns"):
        disable_only(header, late)


def test_end_states_of_each_arc():
    assert end_state(PADS["sg13g2_IOPadOut4mA"], "output", "rise") == "c2p"
    assert end_state(PADS["sg13g2_IOPadTriOut16mA"], "enable", "fall") == "c2p_en&!c2p"
    assert end_state(PADS["sg13g2_IOPadIn"], "input", "rise") == "pad"
    assert end_state(PADS["sg13g2_IOPadInOut30mA"], "input", "fall") == "!c2p_en&!c2p&!pad"
