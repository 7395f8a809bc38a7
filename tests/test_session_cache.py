import io
import json

import pytest

from ilpadcorner import decks, spice
from ilpadcorner.cache import Cache, CacheError
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.kit import read_header
from ilpadcorner.grids import session_grid
from ilpadcorner.pads import PADS
from ilpadcorner.measure import MeasurementError
from ilpadcorner.session import cached_passes, make_record, run_plan, simulate

PADS_USED = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
GRIDS = {
    "sg13g2_IOPadIn": {"input": ([0.12], [0.024])},
    "sg13g2_IOPadOut4mA": {"output": ([0.1], [1.0])},
}


@pytest.fixture(scope="module")
def small_header(kit):
    return read_header(kit.liberty("typ_1p2V_3p3V_25C"), PADS_USED)


def plan(header, kit, netlist_text, grids=GRIDS, version=None):
    supply = SupplyCorner("tt", 1.2, 3.3, [25.0])
    instances = [
        decks.Instance(f"p{number}", PADS[pad], kit.ports(pad), grids[pad]) for number, pad in enumerate(PADS_USED)
    ]
    return decks.Session(supply, instances, header, version or kit.version(), netlist_text, spice.version())


def passes_run(log):
    return [line.split()[4:] for line in log.read_text().splitlines() if line.startswith(spice.PASS_MARK)]


@pytest.fixture(scope="module")
def cold(tmp_path_factory, small_header, kit, netlist_text):
    folder = tmp_path_factory.mktemp("cold")
    cache = Cache(folder / "cache")
    first = plan(small_header, kit, netlist_text)
    report = io.StringIO()
    results = simulate(first, cache, folder / "run", kit, report)
    return folder, cache, first, results, report.getvalue()


def test_a_cold_session_runs_every_pass_and_caches_each(cold):
    folder, cache, first, results, report = cold
    # each pad's operating points, and its input edges or its pad edges
    assert len(first.passes()) == 4
    assert "0 of 4 passes from the cache, 4 to simulate" in report
    assert len(passes_run(folder / "run" / "session.log")) == 4
    assert len(list(cache.folder.glob("*.json"))) == 4
    assert set(results) == {point.id for point in first.points}


def test_a_pass_run_alone_gives_the_figures_of_the_whole_session(cold, kit, tmp_path):
    _, _, first, results, _ = cold
    # every other pass, in reverse order, each without the passes that ran before it
    chosen = first.passes()[::-1][::2]
    alone = run_plan(first, tmp_path / "run", kit, chosen)
    assert set(alone) == {point.id for each in chosen for point in each.points}
    assert alone == {point: results[point] for point in alone}


def test_each_pass_of_a_bidirectional_pad_at_two_temperatures_runs_alone_alike(kit, netlist_text, tmp_path):
    pad = "sg13g2_IOPadInOut30mA"
    header = read_header(kit.liberty("slow_1p08V_3p0V_125C"), [pad])
    grids = {arc: session_grid(header, pad, arc) for arc in PADS[pad].arcs}
    supply = SupplyCorner("ss", 1.08, 3.0, [-40.0, 125.0])
    whole = decks.Session(
        supply, [decks.Instance("p0", PADS[pad], kit.ports(pad), grids)], header, kit.version(), netlist_text,
        spice.version(), only=[(0, 0)], leakage_temperatures=[85.0],
    )
    # operating points, pad edges, input edges and disable edges at each temperature, and one leakage node
    assert len(whole.passes()) == 9
    together = run_plan(whole, tmp_path / "whole", kit)
    for number, each in enumerate(whole.passes()):
        alone = run_plan(whole, tmp_path / f"pass{number}", kit, [each])
        assert alone == {point.id: together[point.id] for point in each.points}, each.part


def test_a_warm_record_equals_the_cold_one_figure_by_figure(cold, small_header, kit, netlist_text, tmp_path):
    folder, cache, first, results, _ = cold
    again = plan(small_header, kit, netlist_text)
    report = io.StringIO()
    warm = simulate(again, cache, tmp_path / "run", kit, report)
    assert "4 of 4 passes from the cache, 0 to simulate" in report.getvalue()
    assert not (tmp_path / "run").exists()
    cold_record = make_record(first, results, "small", first.sha256())
    warm_record = make_record(again, warm, "small", again.sha256())
    assert json.dumps(warm_record, sort_keys=True) == json.dumps(cold_record, sort_keys=True)


def test_one_pads_grid_change_runs_only_that_pads_pass(cold, small_header, kit, netlist_text, tmp_path):
    folder, cache, first, results, _ = cold
    grids = dict(GRIDS, **{"sg13g2_IOPadOut4mA": {"output": ([0.2], [1.0])}})
    changed = plan(small_header, kit, netlist_text, grids)
    partial = simulate(changed, Cache(tmp_path / "cache"), tmp_path / "empty", kit, io.StringIO())
    # a fresh cache, so the changed pad's figures come from its own run
    copy = Cache(tmp_path / "copy")
    for entry in cache.folder.glob("*.json"):
        (copy.folder).mkdir(exist_ok=True)
        (copy.folder / entry.name).write_text(entry.read_text())
    report = io.StringIO()
    mixed = simulate(changed, copy, tmp_path / "run", kit, report)
    assert "3 of 4 passes from the cache, 1 to simulate" in report.getvalue()
    assert passes_run(tmp_path / "run" / "session.log") == [["sg13g2_IOPadOut4mA", "pad", "pad"]]
    # figures from the cache and from a new run agree with a run of the whole session
    assert mixed == partial
    assert mixed["t0_p1_l0_s0_pad"] != results["t0_p1_l0_s0_pad"]
    assert mixed["t0_p0_l0_s0_core"] == results["t0_p0_l0_s0_core"]


@pytest.mark.parametrize("change", ["kit", "option", "netlist"])
def test_a_change_of_kit_option_or_netlist_misses_every_pass(cold, small_header, kit, netlist_text, monkeypatch, change):
    _, cache, _, _, _ = cold
    if change == "kit":
        other = plan(small_header, kit, netlist_text, version=kit.version() + "0")
    elif change == "option":
        monkeypatch.setattr(spice, "OPTIONS", spice.OPTIONS + " abstol=1e-13")
        other = plan(small_header, kit, netlist_text)
    else:
        other = plan(small_header, kit, netlist_text + "* one more line\n")
    found, missing = cached_passes(other, cache)
    assert found == {} and len(missing) == 4


@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_a_damaged_entry_fails_naming_its_file(cold, small_header, kit, netlist_text, tmp_path, damage):
    _, cache, first, _, _ = cold
    copy = Cache(tmp_path / "cache")
    copy.folder.mkdir()
    for entry in cache.folder.glob("*.json"):
        (copy.folder / entry.name).write_text(entry.read_text())
    key = first.pass_key(first.passes()[1])
    text = copy.path(key).read_text()
    copy.path(key).write_text(text.replace(":", "=", 1) if damage == "garbled" else text[: len(text) // 2])
    with pytest.raises(CacheError, match=f"{key}.json does not parse"):
        simulate(plan(small_header, kit, netlist_text), copy, tmp_path / "run", kit, io.StringIO())


def test_an_entry_short_of_a_figure_fails_naming_its_file(cold, small_header, kit, netlist_text, tmp_path):
    _, cache, first, _, _ = cold
    chosen = first.passes()[1]
    key = first.pass_key(chosen)
    entry = json.loads(cache.path(key).read_text())
    point = chosen.points[0].id
    entry["results"][point].pop(sorted(entry["results"][point])[0])
    copy = Cache(tmp_path / "cache")
    copy.put(key, entry["results"])
    with pytest.raises(MeasurementError, match=f"{key}.json lacks"):
        cached_passes(first, copy)


def log_of(passes, results, cut=None):
    """Session log lines of some passes, as ngspice prints them; cut leaves out the last
    measurement of the last pass and its end."""
    lines = []
    for each in passes:
        for point in each.points:
            lines.append(f"ilpc-point {point.id}")
            lines += [f"{name} = {value!r}" for name, value in results[point.id].items()]
            lines.append(f"ilpc-end {point.id}")
    if cut:
        lines = lines[:-2]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("warning", [False, True])
def test_a_failed_run_keeps_the_passes_that_ended_whole(cold, kit, tmp_path, monkeypatch, warning):
    _, _, first, results, _ = cold
    passes = first.passes()

    def failing(plan, folder, kit, chosen):
        folder.mkdir(parents=True)
        text = log_of(passes[:3], results, cut=True)
        if warning:
            text += "Warning: source stepping failed\n"
        (folder / "session.log").write_text(text)
        raise spice.SpiceError("ngspice stopped with exit code 139")

    monkeypatch.setattr("ilpadcorner.session.run_plan", failing)
    cache = Cache(tmp_path / "cache")
    with pytest.raises(spice.SpiceError, match="exit code 139"):
        simulate(first, cache, tmp_path / "run", kit, io.StringIO())
    kept, missing = cached_passes(first, cache)
    if warning:
        assert kept == {} and len(missing) == 4
    else:
        # the first two passes ended whole, the third was cut short
        assert set(kept) == {point.id for each in passes[:2] for point in each.points}
        assert kept == {point: results[point] for point in kept}
        assert [each for each, _ in missing] == passes[2:]
