import math

import numpy as np
import pytest

from ilpadcorner import characterise
from ilpadcorner.characterise import ArcData, PadData
from ilpadcorner.tables import Table
from ilpadcorner.temperature import InterpolationError, interpolate, interpolate_leakage, leakage_grid, nodes

SWEEP = (-40.0, 25.0, 85.0, 125.0)


def test_the_three_nearest_temperatures_are_the_nodes():
    assert nodes(SWEEP, 55.0) == [25.0, 85.0, 125.0]
    assert nodes(SWEEP, 0.0) == [-40.0, 25.0, 85.0]
    assert nodes((-40.0, 25.0, 125.0), 55.0) == [-40.0, 25.0, 125.0]


def test_a_quadratic_comes_back_exactly():
    def quadratic(temp):
        return 812.0 + 1.7 * temp + 0.0031 * temp**2

    values = {temp: quadratic(temp) for temp in SWEEP}
    for target in (55.0, 100.0, -10.0):
        assert interpolate(values, target) == pytest.approx(quadratic(target), rel=1e-12)


def test_an_exponential_comes_back_within_one_percent_in_its_logarithm():
    # leakage that doubles every 15 C, which a quadratic in the value reads negative at 55 C
    def leakage(temp):
        return 204.0 * 2 ** ((temp - 25.0) / 15.0)

    values = {temp: leakage(temp) for temp in SWEEP}
    for target in (55.0, 100.0):
        assert interpolate(values, target, logarithm=True) == pytest.approx(leakage(target), rel=0.01)
    assert interpolate(values, 55.0) < 0
    sparse = {temp: leakage(temp) for temp in (-40.0, 25.0, 125.0)}
    assert interpolate(sparse, 85.0, logarithm=True) == pytest.approx(leakage(85.0), rel=0.01)


def test_every_entry_of_a_table_follows_its_own_quadratic():
    # a 2 x 2 table whose entries all differ, each with its own curve; 100 C lies in the last interval
    base = np.array([[1.0, 2.5], [4.0, 7.5]])
    slope = np.array([[0.01, -0.02], [0.03, 0.05]])
    curve = np.array([[1e-4, 2e-4], [-3e-4, 4e-5]])
    values = {temp: base + slope * temp + curve * temp**2 for temp in SWEEP}
    for target in (55.0, 100.0):
        expected = base + slope * target + curve * target**2
        assert np.allclose(interpolate(values, target), expected, rtol=1e-12)


@pytest.mark.parametrize("target", [125.5, -40.5, 125.0, -40.0])
def test_a_temperature_at_or_just_outside_the_swept_range_fails(target):
    values = {temp: 1.0 + temp for temp in SWEEP}
    with pytest.raises(InterpolationError):
        interpolate(values, target)


def test_a_swept_temperature_is_not_interpolated():
    with pytest.raises(InterpolationError, match="was swept"):
        interpolate({temp: 1.0 for temp in SWEEP}, 25.0)


def test_a_missing_temperature_fails():
    # two nodes are not enough for a quadratic
    with pytest.raises(InterpolationError, match="needs 3 swept temperatures"):
        interpolate({25.0: 1.0, 125.0: 2.0}, 55.0)


@pytest.mark.parametrize(
    "values, logarithm, message",
    [
        ({-40.0: 1.0, 25.0: float("nan"), 85.0: 2.0, 125.0: 3.0}, False, "not finite"),
        ({-40.0: 1.0, 25.0: 0.0, 85.0: 2.0, 125.0: 3.0}, True, "not positive"),
        ({-40.0: [1.0], 25.0: [1.0, 2.0], 85.0: [2.0], 125.0: [3.0]}, False, "differ in shape"),
    ],
)
def test_garbled_values_fail(values, logarithm, message):
    with pytest.raises(InterpolationError, match=message):
        interpolate(values, 100.0, logarithm)


def fake_pad(temp):
    """A pad whose every figure is a known function of temperature."""
    data = PadData("sg13g2_IOPadIn", temp, 1.08, 2.25)
    arc = ArcData("input", "p2c", "pad")
    values = np.array([[0.1, 0.2, 0.35], [0.4, 0.55, 0.9]]) * (1 + 0.002 * temp + 1e-5 * temp**2)
    arc.tables["cell_rise"] = Table([0.1, 1.0], [0.005, 0.05, 0.2], values)
    arc.energy[("rise", "vdd")] = Table([0.1, 1.0], [0.005, 0.05, 0.2], values * 3.0 - 0.5)
    data.arcs.append(arc)
    data.capacitance["pad"] = (0.11 + 1e-4 * temp, 0.12 - 2e-5 * temp)
    data.leakage[("pad", "iovdd")] = 204.0 * math.exp(temp / 20.0)
    return data


class LeakageHeader:
    leakage_scale = 1e-12


def grid_record(leakage=lambda temp: fake_pad(temp).leakage[("pad", "iovdd")]):
    """A session record of the swept temperatures and the leakage grid of SWEEP with 55 C held
    out, whose grid points carry leakage(temperature) in pW on iovdd at 2.25 V."""
    grid = leakage_grid(SWEEP, [55.0])
    results = {
        f"g{k}_p0_leak0": {"p0_leak0_vdd": 1e-12, "p0_leak0_iovdd": leakage(temp) * 1e-12 / 2.25}
        for k, temp in enumerate(grid)
    }
    return {
        "supply": "slow_1p08V_2p25V",
        "temperatures": list(SWEEP),
        "leakage_temperatures": grid,
        "vdd": 1.08,
        "iovdd": 2.25,
        "instances": [{"id": "p0", "pad": "sg13g2_IOPadIn", "leakage_states": ["pad"]}],
        "results": results,
    }


def test_a_pad_is_interpolated_entry_by_entry(monkeypatch):
    monkeypatch.setattr(characterise, "pad_data", lambda record, pad, temp, header: fake_pad(temp))
    data = characterise.interpolated_pad_data(grid_record(), "sg13g2_IOPadIn", 55.0, LeakageHeader())
    expected = fake_pad(55.0)
    assert np.allclose(data.arc("input").tables["cell_rise"].values, expected.arc("input").tables["cell_rise"].values)
    assert np.allclose(data.arc("input").energy[("rise", "vdd")].values, expected.arc("input").energy[("rise", "vdd")].values)
    assert data.capacitance["pad"] == pytest.approx(expected.capacitance["pad"])
    # an exponential in temperature is a straight line in its logarithm, which a cubic keeps
    assert data.leakage[("pad", "iovdd")] == pytest.approx(expected.leakage[("pad", "iovdd")], rel=1e-9)


def test_held_out_leakage_is_read_from_the_grid_nodes_nearest_it(monkeypatch):
    # the grid's nodes at 45 and 65 C carry a bump that the swept temperatures never see
    def bumped(temp):
        return fake_pad(temp).leakage[("pad", "iovdd")] * (1.5 if temp in (45.0, 65.0) else 1.0)

    monkeypatch.setattr(characterise, "pad_data", lambda record, pad, temp, header: fake_pad(temp))
    data = characterise.interpolated_pad_data(grid_record(bumped), "sg13g2_IOPadIn", 55.0, LeakageHeader())
    assert data.leakage[("pad", "iovdd")] > 1.3 * fake_pad(55.0).leakage[("pad", "iovdd")]


def test_a_record_without_its_leakage_grid_or_a_grid_point_fails(monkeypatch):
    monkeypatch.setattr(characterise, "pad_data", lambda record, pad, temp, header: fake_pad(temp))
    record = grid_record()
    del record["results"]["g3_p0_leak0"]
    with pytest.raises(characterise.CharacterisationError, match="no leakage point g3_p0_leak0"):
        characterise.interpolated_pad_data(record, "sg13g2_IOPadIn", 55.0, LeakageHeader())
    record = grid_record()
    del record["leakage_temperatures"]
    with pytest.raises(characterise.CharacterisationError, match="no leakage grid"):
        characterise.interpolated_pad_data(record, "sg13g2_IOPadIn", 55.0, LeakageHeader())


def test_the_leakage_grid_splits_each_gap_into_parts_of_at_most_its_step():
    assert leakage_grid(SWEEP, [55.0]) == [-23.75, -7.5, 8.75, 45.0, 65.0, 105.0]
    assert leakage_grid([25.0, 45.0], []) == []
    # 20.1 C asks for two parts, 20 C for one
    assert leakage_grid([25.0, 45.1], []) == [35.05]
    assert leakage_grid([25.0], []) == []


def test_a_held_out_temperature_is_kept_off_the_leakage_grid():
    # 25 to 125 C in five parts would put a node on 85 C, so that gap takes six
    grid = leakage_grid((-40.0, 25.0, 125.0), [85.0])
    assert 85.0 not in grid and [temp for temp in grid if temp > 25] == [41.67, 58.33, 75.0, 91.67, 108.33]
    nodes_ = sorted(grid + [-40.0, 25.0, 125.0])
    assert max(b - a for a, b in zip(nodes_, nodes_[1:])) <= 20.0
    with pytest.raises(InterpolationError, match="must be positive"):
        leakage_grid(SWEEP, [55.0], step=0)


def test_a_held_out_temperature_on_the_leakage_grid_fails():
    values = {temp: two_activations(temp) for temp in sorted(set(SWEEP) | set(leakage_grid(SWEEP, [55.0])))}
    with pytest.raises(InterpolationError, match="was swept"):
        interpolate_leakage(values, 45.0)


def two_activations(temp):
    """Leakage in pW whose logarithm's slope grows from 1.2 to 2.7 %/C over -40 to 125 C."""
    return 3000.0 * math.exp(0.012 * temp) + 40.0 * math.exp(0.045 * temp)


def test_a_changing_slope_comes_back_within_the_bound_between_nodes_and_in_the_last_interval():
    from ilpadcorner.checks.power import BOUND_PW

    nodes_ = sorted(set(SWEEP) | set(leakage_grid(SWEEP, [55.0])))
    values = {temp: two_activations(temp) for temp in nodes_}
    # 55 C lies between 45 and 65 C; 115 C in the last interval, 105 to 125 C
    for target in (55.0, 115.0, 0.0):
        assert abs(interpolate_leakage(values, target) - two_activations(target)) < BOUND_PW / 10
    # the quadratic through 25, 85 and 125 C that the grid replaces misses by more than the bound
    swept = {temp: two_activations(temp) for temp in SWEEP}
    assert abs(interpolate(swept, 55.0, logarithm=True) - two_activations(55.0)) > BOUND_PW


def test_leakage_needs_four_nodes_and_positive_figures():
    with pytest.raises(InterpolationError, match="needs 4 swept temperatures"):
        interpolate_leakage({25.0: 1.0, 45.0: 2.0, 125.0: 3.0}, 55.0)
    values = {temp: two_activations(temp) for temp in (25.0, 45.0, 65.0, 85.0)}
    values[65.0] = 0.0
    with pytest.raises(InterpolationError, match="not positive"):
        interpolate_leakage(values, 55.0)
    values[65.0] = -3.0
    with pytest.raises(InterpolationError, match="not positive"):
        interpolate_leakage(values, 55.0)


def test_a_held_out_temperature_that_was_simulated_fails(monkeypatch):
    record = grid_record()
    monkeypatch.setattr(characterise, "pad_data", lambda record, pad, temp, header: fake_pad(temp))
    with pytest.raises(characterise.CharacterisationError, match="not held out"):
        characterise.interpolated_pad_data(record, "sg13g2_IOPadIn", 85.0, None)
    with pytest.raises(characterise.CharacterisationError, match="outside the swept range"):
        characterise.interpolated_pad_data(record, "sg13g2_IOPadIn", 126.0, None)


def test_the_held_out_study_compares_every_entry():
    from ilpadcorner.studies.heldout import compare

    interpolated, direct = fake_pad(55.0), fake_pad(55.0)
    direct.arc("input").tables["cell_rise"].values[1, 2] *= 1.02
    rows = {row[0]: row for row in compare(interpolated, direct)}
    assert len(rows) == 6 + 6 + 2 + 1
    name, ours, theirs, difference, share, unit = rows["input cell_rise [1, 2]"]
    assert share == pytest.approx(0.02 / 1.02) and difference < 0 and unit == "ns"
    assert rows["input cell_rise [0, 0]"][4] == 0.0
    direct.capacitance["pad"] = (0.1, 0.2, 0.3)
    with pytest.raises(characterise.CharacterisationError, match="shapes"):
        compare(interpolated, direct)
