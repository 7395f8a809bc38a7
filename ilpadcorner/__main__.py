import argparse
import sys
from pathlib import Path

from . import corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the generated pad netlist")
    command.add_argument("out")

    command = commands.add_parser("corners", help="print supply or operating corners of a set")
    command.add_argument("corner_set")
    command.add_argument("--operating", action="store_true")

    command = commands.add_parser("session", help="run or fetch one supply corner's session")
    command.add_argument("corner_set")
    command.add_argument("supply")
    command.add_argument("--steps-per-transition", type=float, default=None, help="one factor for every group, for studies")

    command = commands.add_parser("deck", help="write one supply corner's decks into a folder without running them")
    command.add_argument("corner_set")
    command.add_argument("supply")
    command.add_argument("out")

    command = commands.add_parser("liberty", help="write one pad's Liberty cell at one corner")
    command.add_argument("corner_set")
    command.add_argument("corner")
    command.add_argument("pad")
    command.add_argument("out")

    command = commands.add_parser("rebuild", help="one pad at one corner again, from a session of its own, and its library merged")
    command.add_argument("corner_set")
    command.add_argument("corner")
    command.add_argument("pad")

    command = commands.add_parser("merge", help="merge Liberty cells into one library")
    command.add_argument("corner_set")
    command.add_argument("corner")
    command.add_argument("out")
    command.add_argument("cells", nargs="+")
    command.add_argument("--pending", default=None, help="the pending list, whose liberty presence rows leave pads out")

    command = commands.add_parser("left-out", help="write the pads that the pending list leaves out of the set's libraries")
    command.add_argument("corner_set")
    command.add_argument("pending")
    command.add_argument("out")

    command = commands.add_parser("signoff-config", help="write signoff's configuration")
    command.add_argument("corner_set")
    command.add_argument("out")
    command.add_argument("--sampled-only", action="store_true", help="[[rebuilt]] only for corners with a committed sample")
    command.add_argument("--from-build", action="store_true", help="pad capacitances from the built libraries, and no [[rebuilt]]")

    command = commands.add_parser("check-kit", help="median error against the kit's tables")
    command.add_argument("corner_set")
    command.add_argument("--report", default=None)

    command = commands.add_parser("check-pending", help="no accuracy check on the pending list")
    command.add_argument("pending")
    command.add_argument("--ring", default=None, help="a pad ring whose pads no row may leave out of its triad corners")
    command.add_argument("--name", default="ilpadcorner", help="configuration name of the ring's libraries")

    args = parser.parse_args(argv)
    build = Path(args.build)

    if args.command == "netlist":
        from . import netlist
        from .kit import Kit

        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(netlist.generate(Kit()))
    elif args.command == "corners":
        corner_set = corners.load(args.corner_set)
        if args.operating:
            names = [s.operating(t) for s, t in corner_set.every_corner()]
        else:
            names = [s.name for s in corner_set.supplies]
        print(" ".join(names))
    elif args.command == "session":
        from . import session

        session.run(corners.load(args.corner_set), args.supply, build, steps_per_transition=args.steps_per_transition)
    elif args.command == "deck":
        from . import session

        plan = session.build_session(corners.load(args.corner_set), args.supply, build)[0]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in plan.files().items():
            (out / name).write_text(text)
    elif args.command == "liberty":
        from .views import liberty

        liberty.write_cell(corners.load(args.corner_set), args.corner, args.pad, build, args.out)
    elif args.command == "rebuild":
        from .views import liberty

        liberty.rebuild(corners.load(args.corner_set), args.corner, args.pad, build)
    elif args.command == "merge":
        from .views import liberty

        left = liberty.merge(corners.load(args.corner_set), args.corner, args.cells, args.out, args.pending)
        for pad in left:
            print(f"merge: {pad} is left out of {args.out} by {args.pending}; {liberty.all_pads_path(args.out)} holds it")
    elif args.command == "left-out":
        from . import leftout

        leftout.write_list(corners.load(args.corner_set), args.pending, args.out)
    elif args.command == "signoff-config":
        from .views import signoff_config

        text = signoff_config.generate(
            corners.load(args.corner_set),
            args.corner_set,
            every_sample=not args.sampled_only,
            build=args.build,
            from_build=args.from_build,
        )
        Path(args.out).write_text(text)
    elif args.command == "check-kit":
        from .checks import kit as check_kit

        return check_kit.main(corners.load(args.corner_set), build, args.report)
    elif args.command == "check-pending":
        from . import pending

        return pending.main(args.pending, args.ring, args.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
