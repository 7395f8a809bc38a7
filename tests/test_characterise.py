import copy

import pytest

from ilpadcorner.characterise import CharacterisationError, pad_data

PAD = "sg13g2_IOPadOut4mA"


def record():
    """One instance on a two-by-two grid, rise window 0.1 to 10.1 ns, fall window 10.1 to 20.1 ns."""
    results = {
        "t0_leak0": {"p0_leak0_vdd": 2e-10, "p0_leak0_iovdd": 4e-10},
        "t0_leak1": {"p0_leak1_vdd": 3e-10, "p0_leak1_iovdd": 1e-9},
    }
    points = []
    for load_index, load in enumerate((1.0, 2.0)):
        for slew_index in range(2):
            pid = f"t0_l{load_index}_s{slew_index}_pad"
            points.append(
                {"id": pid, "windows": {"p0": {"rise": 0.1, "fall": 10.1, "end": 20.1, "load": load}}}
            )
            results[pid] = {
                "p0_delay_rise": (1.3 + slew_index * 0.1 + load_index) * 1e-9,
                "p0_delay_fall": (1.1 + slew_index * 0.1 + load_index) * 1e-9,
                "p0_slew_rise": (1.0 + load_index) * 1e-9,
                "p0_slew_fall": (0.9 + load_index) * 1e-9,
                "p0_settle_rise": 3.0e-9,
                "p0_settle_fall": 13.0e-9,
                "p0_q_vdd_rise": -1e-14,
                "p0_q_vdd_fall": -2e-14,
                "p0_q_iovdd_rise": -5e-12,
                "p0_q_iovdd_fall": -1e-12,
                "p0_q_in_rise": -4.8e-14,
                "p0_q_in_fall": 4.9e-14,
                "ilpc_reach": 20.6e-9,
            }
    return {
        "supply": "typ_1p2V_3p3V",
        "temperatures": [25.0],
        "vdd": 1.2,
        "iovdd": 3.3,
        "instances": [{"id": "p0", "pad": PAD, "arc": "output", "slews": [0.02, 0.1], "loads": [1.0, 2.0]}],
        "points": points,
        "results": results,
    }


def test_tables_are_in_library_units(header):
    data = pad_data(record(), PAD, 25.0, header)
    tables = data.arcs[0].tables
    assert tables["cell_rise"].values[1, 0] == pytest.approx(1.4)
    assert tables["cell_fall"].values[0, 1] == pytest.approx(2.1)
    assert tables["rise_transition"].values[0, 1] == pytest.approx(2.0)
    assert tables["fall_transition"].values[1, 0] == pytest.approx(0.9)


def test_energy_by_hand(header):
    data = pad_data(record(), PAD, 25.0, header)
    energy = data.arcs[0].energy
    # rise from iovdd: 5 pC at 3.3 V is 16.5 pJ, less 1 nA of leakage for 10 ns at 3.3 V
    # and less 1 pF at 3.3 V squared (10.89 pJ)
    assert energy[("rise", "iovdd")].values[0, 0] == pytest.approx(16.5 - 3.3e-5 - 10.89, abs=1e-9)
    # fall from iovdd charges no load: 1 pC at 3.3 V less 0.4 nA for 10 ns at 3.3 V
    assert energy[("fall", "iovdd")].values[0, 0] == pytest.approx(3.3 - 1.32e-5, abs=1e-9)
    # rise from vdd at the 2 pF load still charges nothing from vdd: 10 fC at 1.2 V less 0.3 nA for 10 ns
    assert energy[("rise", "vdd")].values[0, 1] == pytest.approx(0.012 - 3.6e-6, abs=1e-9)


def test_capacitance_and_leakage_by_hand(header):
    data = pad_data(record(), PAD, 25.0, header)
    assert data.capacitance["c2p"] == pytest.approx((0.04, 0.04083333))
    assert data.leakage[("!c2p", "iovdd")] == pytest.approx(4e-10 * 3.3 / 1e-12)
    assert data.leakage[("c2p", "vdd")] == pytest.approx(3e-10 * 1.2 / 1e-12)


def test_window_just_long_enough_passes_and_just_short_fails(header):
    ok = record()
    # fall settles at 13 ns; two 0.9 ns transitions later is 14.8 ns, so the window may end there
    for point in ok["points"]:
        point["windows"]["p0"]["end"] = 14.81 if point["id"].endswith("l0_s0_pad") else 20.1
    pad_data(ok, PAD, 25.0, header)
    short = copy.deepcopy(ok)
    short["points"][0]["windows"]["p0"]["end"] = 14.79
    with pytest.raises(CharacterisationError, match="too close to the window end at 14.790 ns"):
        pad_data(short, PAD, 25.0, header)


def test_temperature_not_in_the_session_fails(header):
    with pytest.raises(CharacterisationError, match="no temperature 85"):
        pad_data(record(), PAD, 85.0, header)


def test_pad_not_in_the_session_fails(header):
    with pytest.raises(CharacterisationError, match="no instance of sg13g2_IOPadOut30mA"):
        pad_data(record(), "sg13g2_IOPadOut30mA", 25.0, header)
