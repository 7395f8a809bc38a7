import json

import numpy as np
import pytest

from ilpadcorner import characterise, corners, decks, spice
from ilpadcorner.studies import scaling
from ilpadcorner.corners import Scaling, SupplyCorner
from ilpadcorner.kit import read_header
from ilpadcorner.pads import PADS
from ilpadcorner.studies.scaling import Fall, ScalingError, largest_fall, table_region, worst_of
from ilpadcorner.session import make_record, run_plan
from ilpadcorner.tables import Table

from conftest import CASES

SLEWS = [0.1, 0.5, 2.0]
LOADS = [1.0, 5.0, 20.0]
REFERENCE = {"output": (0.1, 3.0), "enable": (0.1, 3.0), "disable": (0.1, None), "input": (0.24, 0.048)}


def rising(temp):
    """Delays in ns whose corners all differ, rising with slew, load and temperature."""
    base = np.add.outer(np.array(SLEWS) * 0.3, np.array(LOADS) * 0.05) + 1.0
    return base * (1.0 + 0.002 * (temp + 40.0))


def tables(values):
    return {temp: Table(SLEWS, LOADS, array) for temp, array in values.items()}


def test_an_inverting_region_is_found_where_it_lies():
    values = {temp: rising(temp) for temp in (-40.0, 25.0, 85.0, 125.0)}
    # the last slew at the two lighter loads falls from 85 to 125 C
    values[125.0][2, 0] = values[85.0][2, 0] - 0.010
    values[125.0][2, 1] = values[85.0][2, 1] - 0.008
    region = table_region(tables(values))
    assert [(slew, load) for slew, load, _ in region.entries] == [(2.0, 1.0), (2.0, 5.0)]
    assert region.total == 9
    assert region.span(0) == (2.0, 2.0) and region.span(1) == (1.0, 5.0)
    assert region.temperatures == (85.0, 125.0)
    slew, load, fall = region.worst
    assert (slew, load) == (2.0, 1.0)
    assert fall.fall == pytest.approx(0.010)
    assert (fall.low, fall.high) == (85.0, 125.0)


def test_a_fall_from_the_coldest_to_the_hottest_is_found_over_the_whole_range():
    values = {temp: rising(temp) for temp in (-40.0, 25.0, 125.0)}
    values[25.0][0, 0] = values[-40.0][0, 0] - 0.003
    values[125.0][0, 0] = values[-40.0][0, 0] - 0.020
    fall = table_region(tables(values)).worst[2]
    assert (fall.low, fall.high) == (-40.0, 125.0)
    assert fall.fall == pytest.approx(0.020)


def test_a_monotone_table_has_no_region():
    region = table_region(tables({temp: rising(temp) for temp in (-40.0, 25.0, 85.0, 125.0)}))
    assert region.entries == [] and region.worst is None and region.temperatures is None


def test_a_fall_just_below_the_noise_is_none_and_just_above_it_counts():
    limit = scaling.NOISE_SHARE * 1.0
    assert largest_fall([25, 125], [1.0, 1.0 - limit * 0.99]) is None
    assert largest_fall([25, 125], [1.0, 1.0 - limit * 1.01]).fall == pytest.approx(limit * 1.01)
    # a delay near zero is judged as 2 ps
    floor = scaling.NOISE_SHARE * scaling.NOISE_FLOOR_NS
    assert largest_fall([25, 125], [0.0005, 0.0005 - floor * 0.99]) is None
    assert largest_fall([25, 125], [0.0005, 0.0005 - floor * 1.01]) is not None


def test_the_largest_fall_is_picked_in_either_order():
    small, large = Fall(0.003, 25, 85, 1.0, 0.997), Fall(0.009, 85, 125, 1.0, 0.991)
    assert worst_of({"a": small, "b": large, "c": None}) == "b"
    assert worst_of({"b": large, "a": small, "c": None}) == "b"
    assert worst_of({"a": None}) is None
    assert largest_fall([-40, 25, 85], [1.0, 0.99, 1.0]).fall == pytest.approx(0.01)
    assert largest_fall([-40, 25, 85], [1.0, 1.02, 0.97]).fall == pytest.approx(0.05)
    for order in ((0, 1), (1, 0)):
        values = {temp: rising(temp) for temp in (25.0, 125.0)}
        for position, size in zip(((0, 0), (2, 2)), order):
            values[125.0][position] = values[25.0][position] - 0.004 - 0.006 * size
        slew, load, fall = table_region(tables(values)).worst
        assert fall.fall == pytest.approx(0.010)
        assert (slew, load) == ((0.1, 1.0) if order == (1, 0) else (2.0, 20.0))


def test_a_missing_temperature_or_a_garbled_table_fails():
    with pytest.raises(ScalingError, match="two temperatures"):
        table_region(tables({25.0: rising(25.0)}))
    with pytest.raises(ScalingError, match="two of each"):
        largest_fall([25, 85, 125], [1.0, 0.9])
    with pytest.raises(ScalingError, match="not a number"):
        largest_fall([25, 125], [1.0, float("nan")])
    with pytest.raises(ScalingError, match="do not rise"):
        largest_fall([125, 25], [1.0, 0.9])
    other = {25.0: Table(SLEWS, LOADS, rising(25.0)), 125.0: Table(SLEWS, [1.0, 5.0, 30.0], rising(125.0))}
    with pytest.raises(ScalingError, match="other indexes"):
        table_region(other)
    garbled = CASES / "scaling" / "garbled.json"
    garbled.parent.mkdir(parents=True, exist_ok=True)
    garbled.write_text('{"supply": "typ_1p2V_3p3V", "points": [')
    with pytest.raises(characterise.CharacterisationError, match="does not parse"):
        characterise.load_session(garbled)


def test_a_set_asks_for_the_sweep_with_a_whole_number_of_steps(tmp_path):
    text = (
        'kit_header = "typ_1p2V_3p3V_25C"\npads = ["sg13g2_IOPadIn"]\n'
        '[[supply]]\nprocess = "tt"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [-40, 25, 125]\n'
        "[scaling]\nstep = STEP\n[scaling.reference]\n"
        'output = {slew = 0.1, load = 3.0}\nenable = {slew = 0.1, load = 3.0}\n'
        'disable = {slew = 0.1}\ninput = {slew = 0.24, load = 0.048}\n'
    )
    path = tmp_path / "sweep.toml"
    path.write_text(text.replace("STEP", "5"))
    loaded = corners.load(path)
    assert loaded.scaling.temperatures(loaded.supplies[0]) == [float(t) for t in range(-40, 126, 5)]
    path.write_text(text.replace("STEP", "7"))
    with pytest.raises(corners.CornerError, match="whole number"):
        corners.load(path)
    path.write_text(text.replace("STEP", "5").replace("input = {slew = 0.24, load = 0.048}\n", ""))
    with pytest.raises(corners.CornerError, match="no input point"):
        corners.load(path)


def test_the_release_set_asks_for_the_sweep_at_the_default_sets_reference_points():
    release, default = corners.load("corners/release.toml"), corners.load("corners/ci.toml")
    assert release.scaling.step == 5.0
    assert release.scaling.reference == default.views.reference
    assert default.scaling is None


def sweep_plan(kit, netlist_text, pad, grids, temps, sweep_temps, header):
    supply = SupplyCorner("tt", 1.2, 3.3, temps)
    sweep = Scaling(5.0, REFERENCE)
    sweep.temperatures = lambda supply: sweep_temps
    instance = decks.Instance("p0", PADS[pad], kit.ports(pad), grids)
    return decks.Session(supply, [instance], header, kit.version(), netlist_text, spice.version(), sweep=sweep)


def test_the_sweep_adds_passes_and_leaves_every_table_pass_as_it_was(kit, netlist_text):
    pad = "sg13g2_IOPadInOut30mA"
    header = read_header(kit.liberty("typ_1p2V_3p3V_25C"), [pad])
    grids = {arc: ([0.1, 0.5, 2.0], [1.0, 10.0]) for arc in ("output", "enable", "input")}
    grids["disable"] = ([0.1, 0.5, 2.0], [1.0])
    plain = sweep_plan(kit, netlist_text, pad, grids, [25.0, 85.0], [], header)
    swept = sweep_plan(kit, netlist_text, pad, grids, [25.0, 85.0], [25.0, 30.0, 35.0], header)
    keys = [plain.pass_key(each) for each in plain.passes()]
    assert [swept.pass_key(each) for each in swept.passes()[: len(keys)]] == keys
    added = swept.passes()[len(keys):]
    # pad and input edges on the pad's circuit, then disable edges on the held one, at each temperature
    assert [(each.temp, each.part) for each in added] == [
        (temp, part) for temp in (25.0, 30.0, 35.0) for part in ("sweep-pad", "sweep-core", "sweep-disable")
    ]
    ids = [point.id for point in added[0].points]
    assert ids == ["f0_p0_s0_l0_pad", "f0_p0_s0_l1_pad", "f0_p0_s2_l0_pad", "f0_p0_s2_l1_pad", "f0_p0_ref_pad"]
    assert [(p.windows["p0"]["slew"], p.windows["p0"]["load"]) for p in added[0].points] == [
        (0.1, 1.0), (0.1, 10.0), (2.0, 1.0), (2.0, 10.0), (0.1, 3.0)
    ]
    assert added[1].points[-1].windows["p0"]["slew"] == 0.24
    assert [point.id for point in added[2].points] == ["f0_p0_s0_l0_disable", "f0_p0_s2_l0_disable", "f0_p0_ref_disable"]
    assert all("option temp=30" in each.lines for each in added[3:6])
    assert all(point.group.startswith("sweep-") for each in added for point in each.points)


def test_a_sweep_that_shares_a_transient_needs_one_reference_point(kit, netlist_text):
    pad = "sg13g2_IOPadTriOut16mA"
    header = read_header(kit.liberty("typ_1p2V_3p3V_25C"), [pad])
    grids = {"output": ([0.1, 2.0], [1.0, 10.0]), "enable": ([0.1, 2.0], [1.0, 10.0]), "disable": ([0.1, 2.0], [1.0])}
    instance = decks.PadInstance(decks.Instance("p0", PADS[pad], kit.ports(pad), grids), None, None)
    other = dict(REFERENCE, enable=(0.2, 3.0))
    with pytest.raises(ValueError, match="one reference point"):
        instance.sweep_points("pad", other)


def test_a_sweep_run_agrees_with_its_tables_and_reports_its_series(kit, netlist_text, tmp_path):
    pad = "sg13g2_IOPadIn"
    header = read_header(kit.liberty("typ_1p2V_3p3V_25C"), [pad])
    plan = sweep_plan(kit, netlist_text, pad, {"input": ([0.12, 1.0], [0.024, 0.1])}, [25.0, 35.0], [25.0, 30.0, 35.0], header)
    results = run_plan(plan, tmp_path / "run", kit)
    record = json.loads(json.dumps(make_record(plan, results, "small", plan.sha256())))
    series = scaling.sweep_series(record, header)
    assert sorted(series) == [(pad, "input", edge, label) for edge in ("fall", "rise") for label in ("ref", "s0_l0", "s0_l1", "s1_l0", "s1_l1")]
    one = series[(pad, "input", "rise", "s1_l1")]
    assert (one.slew, one.load, one.temps) == (1.0, 0.1, [25.0, 30.0, 35.0])
    tables = {(pad, arc, edge): by_temp for (arc, edge), by_temp in scaling.swept_tables(record, pad, header).items()}
    # the same transients as the tables' corner entries, so equal to the last digit
    assert scaling.sweep_agreement(series, tables) == 0.0
    assert one.values[0] == tables[(pad, "input", "rise")][25.0].values[1, 1]

    # a sweep point read at another temperature's entry must fail
    swapped = dict(tables)
    swapped[(pad, "input", "rise")] = {25.0: tables[(pad, "input", "rise")][35.0], 35.0: tables[(pad, "input", "rise")][25.0]}
    with pytest.raises(ScalingError, match="same transient"):
        scaling.sweep_agreement(series, swapped)

    # a record that lacks one sweep temperature fails
    record["points"] = [point for point in record["points"] if not point["id"].startswith("f1_")]
    with pytest.raises(ScalingError, match=r"lacks \[30.0\] C"):
        scaling.sweep_series(record, header)


def test_a_sweep_that_peaks_inside_its_range_says_where_its_slope_turns():
    temps = [float(t) for t in range(-40, 126, 5)]
    peaked = [1.0 + 0.0004 * (t + 40) if t <= 60 else 1.04 - 0.0005 * (t - 60) for t in temps]
    found = {
        ("sg13g2_IOPadIn", "input", "rise", "s0_l0"): scaling.Series("sg13g2_IOPadIn", "input", "rise", "s0_l0", 3.5, 0.024, temps, peaked),
        ("sg13g2_IOPadIn", "input", "rise", "ref"): scaling.Series("sg13g2_IOPadIn", "input", "rise", "ref", 0.24, 0.048, temps, [1.0 + 0.001 * t for t in temps]),
    }
    text = scaling.sweep_text(found, "sg13g2_IOPadIn", "input", "rise")
    assert text.startswith("32.5 ps from 60 to 125 C at 3.5 ns, 0.024 pF")
    # 55 C lies within the noise of the peak
    assert "rises to a peak at 55 to 60 C, where its slope changes sign" in text
    assert "rising again" not in text
    assert text.endswith("1 of 2 points fall")
    del found[("sg13g2_IOPadIn", "input", "rise", "s0_l0")]
    assert scaling.sweep_text(found, "sg13g2_IOPadIn", "input", "rise") == "no fall at the sweep's points"
    assert scaling.sweep_text(found, "sg13g2_IOPadIn", "input", "fall") == "not run"


FLAT_TOP = [0.5390, 0.5395, 0.5398, 0.54010, 0.54012, 0.54011, 0.54013, 0.54010, 0.5396, 0.5390, 0.5385, 0.5380, 0.53800, 0.538001]


@pytest.mark.parametrize("values", [FLAT_TOP, FLAT_TOP[:3] + [0.54014] + FLAT_TOP[4:]])
def test_a_flat_top_with_wiggles_below_the_noise_turns_over_its_whole_plateau(values):
    temps = [60.0 + 5 * n for n in range(len(values))]
    fall = largest_fall(temps, values)
    turns = scaling.turning_points(temps, values, fall)
    # 1.08 ps of noise at 0.54 ns: 65 to 100 C is one top, wherever its wiggles put the
    # largest value, and nothing rises after 115 C
    assert turns == ["rises to a peak at 65 to 100 C, where its slope changes sign"]


def test_a_rise_past_the_noise_after_the_trough_is_reported():
    temps = [0.0, 5.0, 10.0, 15.0, 20.0]
    values = [1.0, 0.99, 0.98, 0.9805, 0.9850]
    turns = scaling.turning_points(temps, values, largest_fall(temps, values))
    assert turns == ["lowest at 10 to 15 C, rising again above it"]
    values[-1] = 0.9815
    assert scaling.turning_points(temps, values, largest_fall(temps, values)) == []
