"""Running one supply corner's session, pass by pass through the cache."""

import json
import shutil
import sys
from dataclasses import asdict, replace
from pathlib import Path

from . import decks, measure, spice
from .corners import celsius
from .cache import Cache
from .kit import Kit, supply_header
from .measure import MeasurementError
from .grids import session_grid
from .pads import PADS


def instances(corner_set, header, kit, pads=None):
    result = []
    for pad_name in corner_set.pads if pads is None else pads:
        pad = PADS[pad_name]
        grids = {}
        for arc in pad.arcs:
            grids[arc] = session_grid(header, pad_name, arc)
        result.append(decks.Instance(f"p{len(result)}", pad, kit.ports(pad_name), grids))
    return result


def build_session(corner_set, supply_name, build="build", kit=None, steps_per_transition=None, pads=None, temperatures=None, options=None, truncation=None):
    """pads and temperatures narrow the session to a part of the set, for a rebuild of one
    pad at one corner; the header stays that of the whole supply corner. A narrowed session
    runs no temperature sweep."""
    kit = kit or Kit()
    kit.confirm_pads(corner_set.pads)
    supply = corner_set.supply(supply_name)
    header = supply_header(kit, corner_set, supply)
    for pad in pads or []:
        if pad not in corner_set.pads:
            raise ValueError(f"pad {pad} is not in corner set {corner_set.name}")
    for temp in temperatures or []:
        if temp not in supply.temperatures + supply.held_out:
            raise ValueError(f"{supply_name} has no corner at {temp} C")
    if temperatures is not None:
        supply = replace(supply, temperatures=list(temperatures), held_out=[])
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise FileNotFoundError(f"{netlist_path} is missing; make builds it first")
    plan = decks.Session(
        supply,
        instances(corner_set, header, kit, pads),
        header,
        kit.version(),
        netlist_path.read_text(),
        spice.version(),
        steps_per_transition=steps_per_transition,
        options=options,
        truncation=truncation,
        sweep=corner_set.scaling if pads is None and temperatures is None else None,
    )
    return plan, header, kit, netlist_path


def run_plan(plan, folder, kit, passes=None):
    """A deck in a run folder of its own, beside the kit's .spiceinit and the pad netlist;
    passes narrows it to some of the plan's passes."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / plan.netlist_name).write_text(plan.netlist_text)
    for name, text in plan.files(passes).items():
        (folder / name).write_text(text)
    points = plan.points if passes is None else [point for chosen in passes for point in chosen.points]
    return measure.parse(spice.run(folder / "session.sp", folder, plan.supply.name), points)


def cached_passes(plan, cache):
    """Results of the passes that the cache holds, and the passes it lacks with their keys."""
    results, missing = {}, []
    for chosen in plan.passes():
        key = plan.pass_key(chosen)
        entry = cache.get(key)
        if entry is None:
            missing.append((chosen, key))
            continue
        for point in chosen.points:
            absent = [name for name in point.names if name not in entry.get(point.id, {})]
            if absent:
                raise MeasurementError(f"cache entry {cache.path(key)} lacks {absent[0]} at point {point.id}")
            results[point.id] = entry[point.id]
    return results, missing


def simulate(plan, cache, folder, kit, report=None):
    """Every pass's results: from the cache where it holds the pass, else from one ngspice
    run of the passes it lacks, each of which then goes into the cache."""
    results, missing = cached_passes(plan, cache)
    total = len(plan.passes())
    print(
        f"session {plan.supply.name}: {total - len(missing)} of {total} passes from the cache, {len(missing)} to simulate",
        file=report or sys.stderr,
        flush=True,
    )
    if missing:
        try:
            new = run_plan(plan, folder, kit, [chosen for chosen, _ in missing])
        except (spice.SpiceError, MeasurementError):
            keep_finished(cache, Path(folder) / "session.log", missing)
            raise
        for chosen, key in missing:
            cache.put(key, {point.id: new[point.id] for point in chosen.points})
        results.update(new)
    return results


def keep_finished(cache, log, missing):
    """The passes of a failed run that ended whole go into the cache, so that the next run
    simulates only the others. Nothing is kept from a log with a failed operating point,
    whose warning can land outside the point that caused it."""
    if not log.is_file() or measure.FAILED_OPERATING_POINT in log.read_text(errors="replace"):
        return
    for chosen, key in missing:
        try:
            found = measure.parse(log, chosen.points)
        except MeasurementError:
            continue
        cache.put(key, found)


def run(corner_set, supply_name, build="build", kit=None, steps_per_transition=None, pads=None, temperatures=None):
    """The session record's path: build/sessions/SUPPLY.json, or for a narrowed session
    build/sessions/narrow/SUPPLY_PADS_TEMPERATURES.json with a run folder of the same name."""
    plan, header, kit, netlist_path = build_session(
        corner_set, supply_name, build, kit, steps_per_transition, pads, temperatures
    )
    name = supply_name
    if pads is not None or temperatures is not None:
        parts = [supply_name] + list(pads or ["all"]) + [celsius(temp) for temp in temperatures or []]
        name = "narrow/" + "_".join(parts)
    results = simulate(plan, Cache(Path(build) / "cache"), Path(build) / "runs" / name, kit)

    out = Path(build) / "sessions" / f"{name}.json"
    record = make_record(plan, results, corner_set.name, plan.sha256())
    out.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(record, indent=1, sort_keys=True)
    # left untouched when unchanged, so make rebuilds no Liberty after a cache hit
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return out


def make_record(plan, results, corner_set_name, key):
    """The session record that the Liberty writer and the checks read."""
    return {
        "corner_set": corner_set_name,
        "supply": plan.supply.name,
        "process": plan.supply.process,
        "vdd": plan.supply.vdd,
        "iovdd": plan.supply.iovdd,
        "temperatures": plan.supply.temperatures,
        "leakage_temperatures": plan.leakage_temperatures,
        "sweep_temperatures": plan.sweep_temperatures,
        "deck_sha256": key,
        "kit_version": plan.kit_version,
        "ngspice_version": plan.ngspice_version,
        "instances": [
            {
                "id": pad.inst.id,
                "pad": pad.pad.name,
                "grids": {arc: {"slews": slews, "loads": loads} for arc, (slews, loads) in pad.inst.grids.items()},
                "leakage_states": [when for when, _ in pad.leakage_states()],
            }
            for pad in plan.pads
        ],
        "points": [asdict(point) for point in plan.points],
        "results": results,
    }
