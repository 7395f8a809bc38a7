"""How much the node chosen for sub! of the protection resistor moves the input delay."""

import argparse
import sys
import tempfile
from pathlib import Path

from .. import corners, decks, measure, netlist, spice
from ..kit import Kit, supply_header
from ..session import instances, run_plan

PAD = "sg13g2_IOPadIn"
# our choice, the kit's own text (a node of its own in each resistor), and the far rail
CHOICES = ("iovss", None, "iovdd")
POINTS = ((0, 0), (0, 6), (5, 6), (3, 3))


def run(corner_set, supply_name, substrate, points=POINTS):
    kit = Kit()
    header = supply_header(kit, corner_set, corner_set.supply(supply_name), [PAD])
    single = corners.CornerSet(corner_set.path, corner_set.name, [PAD], corner_set.supplies, corner_set.kit_header)
    text = netlist.generate(kit, substrate=substrate)
    plan = decks.Session(
        corner_set.supply(supply_name),
        instances(single, header, kit),
        header,
        kit.version(),
        text,
        spice.version(),
        only=list(points),
    )
    with tempfile.TemporaryDirectory() as folder:
        results = run_plan(plan, Path(folder) / "run", kit)
    delays = {}
    for load_index, slew_index in points:
        values = results[f"t0_p0_l{load_index}_s{slew_index}_core"]
        for edge in ("rise", "fall"):
            delays[(load_index, slew_index, edge)] = values[f"p0_input_delay_{edge}"] * 1e12
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.substrate")
    parser.add_argument("corner_set")
    parser.add_argument("supply")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    header = supply_header(Kit(), corner_set, corner_set.supply(args.supply), [PAD])
    slews, loads, _ = header.grid(PAD, "p2c", "pad", "combinational")
    results = {}
    for choice in CHOICES:
        try:
            results[choice] = run(corner_set, args.supply, choice)
        except measure.MeasurementError as error:
            print(f"sub! {choice or 'as in the kit'}: no result, {error}")
    compared = [choice for choice in CHOICES if choice in results]
    print(f"{PAD} input delay (ps) at {args.supply} with sub! on each node")
    print("slew_ns  load_pf  edge  " + "  ".join(str(choice) for choice in compared) + "  largest_move_ps")
    for load_index, slew_index in POINTS:
        for edge in ("rise", "fall"):
            figures = [results[choice][(load_index, slew_index, edge)] for choice in compared]
            move = max(abs(figure - figures[0]) for figure in figures[1:])
            print(
                f"{slews[slew_index]:g}  {loads[load_index]:g}  {edge}  "
                + "  ".join(f"{figure:.2f}" for figure in figures)
                + f"  {move:.2f}"
            )
    return 0


if __name__ == "__main__":
    sys.exit(main())
