"""Convergence study of the transient step limit."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import corners, decks, spice
from ..kit import Kit, supply_header
from ..pads import PADS
from ..session import instances, run_plan

FACTORS = (None, 12.5, 25, 50, 100, 200)
# (pad, load index, slew index), -1 for the last: lightest and heaviest loads, fastest and slowest input
POINTS = (
    ("sg13g2_IOPadOut30mA", 0, 0),
    ("sg13g2_IOPadOut30mA", 0, -1),
    ("sg13g2_IOPadOut30mA", -1, 0),
    ("sg13g2_IOPadOut16mA", 0, 0),
    ("sg13g2_IOPadOut4mA", 0, 0),
    ("sg13g2_IOPadOut4mA", -1, 0),
    ("sg13g2_IOPadIn", 0, 0),
    ("sg13g2_IOPadIn", 0, -1),
    ("sg13g2_IOPadIn", -1, -1),
    ("sg13g2_IOPadTriOut16mA", 0, 0),
    ("sg13g2_IOPadTriOut16mA", -1, -1),
    ("sg13g2_IOPadInOut30mA", 0, 0),
)
BOUND_PCT = 0.2
QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


def run_one(corner_set, supply, pad, point, factor, build):
    kit = Kit()
    header = supply_header(kit, corner_set, corner_set.supply(supply), [pad])
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    single = corners.CornerSet(corner_set.path, corner_set.name, [pad], corner_set.supplies, corner_set.kit_header)
    chosen = instances(single, header, kit)
    loads, slews = chosen[0].passes(PADS[pad].arcs[0])
    point = (point[0] % loads, point[1] % slews)
    plan = decks.Session(
        corner_set.supply(supply),
        chosen,
        header,
        kit.version(),
        netlist_path.read_text(),
        spice.version(),
        steps_per_transition=factor or 0,
        only=[point],
    )
    folder = Path(build) / "study" / f"{pad}_{point[0]}_{point[1]}_{factor or 'own'}"
    start = time.perf_counter()
    results = run_plan(plan, folder, kit)
    seconds = time.perf_counter() - start
    values = {}
    for point_id, point_values in results.items():
        if "leak" not in point_id:
            values.update({name[3:]: value for name, value in point_values.items() if name != "ilpc_reach"})
    return values, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.step")
    parser.add_argument("corner_set")
    parser.add_argument("supply")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)

    jobs = [(pad, (load, slew), factor) for pad, load, slew in POINTS for factor in FACTORS]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {
            job: pool.submit(run_one, corner_set, args.supply, job[0], job[1], job[2], args.build)
            for job in jobs
        }
        outcome = {job: future.result() for job, future in futures.items()}

    print(f"step study at {args.supply}, bound {BOUND_PCT} % between successive halvings")
    print()
    print("pad  arc  load  slew  steps  delay_rise  delay_fall  slew_rise  slew_fall  seconds  moved_pct")
    for pad, load, slew in POINTS:
        for arc in PADS[pad].arcs:
            names = [f"{arc}_{q}" for q in QUANTITIES if f"{arc}_{q}" in outcome[(pad, (load, slew), FACTORS[0])][0]]
            # a disable arc is simulated at the first load only
            if not names:
                continue
            previous = None
            for factor in FACTORS:
                values, seconds = outcome[(pad, (load, slew), factor)]
                figures = [values[name] * 1e12 for name in names]
                moved = ""
                if previous is not None and factor is not None:
                    moved = f"{max(abs(a - b) / abs(b) * 100 for a, b in zip(figures, previous)):.3f}"
                print(
                    f"{pad}  {arc}  {load}  {slew}  {factor or 'own'}  "
                    + "  ".join(f"{q:.1f}" for q in figures)
                    + f"  {seconds:.2f}  {moved}"
                )
                if factor is not None:
                    previous = figures
    return 0


if __name__ == "__main__":
    sys.exit(main())
