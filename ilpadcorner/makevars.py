"""Make variables and rules for one corner set, printed for the Makefile to include."""

import sys

from . import corners, ring


def main(argv):
    corner_set = corners.load(argv[0])
    build = argv[1]
    libraries = []
    rules = []
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        folder = f"{build}/liberty/{corner}"
        cells = [f"{folder}/cells/{pad}.lib" for pad in corner_set.pads]
        library = f"{folder}/ilpadcorner_{corner}.lib"
        libraries.append(library)
        for pad, cell in zip(corner_set.pads, cells):
            rules += [
                f"{cell}: {build}/sessions/{supply.name}.json $(PACKAGE)",
                f"\t$(PY) -m ilpadcorner --build $(BUILD) liberty $(CORNERS) {corner} {pad} $@",
            ]
        rules += [
            f"{library}: {' '.join(cells)} $(PACKAGE) {build}/leftout/{corner_set.name}.txt",
            f"\t$(PY) -m ilpadcorner merge $(CORNERS) {corner} $@ {' '.join(cells)} --pending signoff/pending",
        ]
    # rewritten only when the left-out pads change, so an edit of the pending list merges
    # again only the libraries that it changes
    rules += [
        f"{build}/leftout/{corner_set.name}.txt: signoff/pending $(CORNERS) ilpadcorner/leftout.py",
        "\t$(PY) -m ilpadcorner left-out $(CORNERS) signoff/pending $@",
    ]
    fits, verilog = [], []
    if corner_set.views is not None:
        for corner in corner_set.views.triad:
            fit = f"{build}/fit/{corner}.json"
            fits.append(fit)
            rules += [
                f"{fit}: {build}/liberty/{corner}/ilpadcorner_{corner}.lib $(NETLIST) $(FITTER)",
                f"\t$(PY) -m ilpadcorner.views.fit $(CORNERS) {corner} --build $(BUILD)",
            ]
        verilog = [f"{build}/verilog/{pad}.v" for pad in corner_set.pads]
        triad_libraries = " ".join(f"{build}/liberty/{corner}/ilpadcorner_{corner}.lib" for corner in corner_set.views.triad)
        rules += [
            f"{' '.join(verilog)} &: {' '.join(fits)} {triad_libraries} $(WRITER)",
            "\t$(PY) -m ilpadcorner.views.verilog $(CORNERS) --build $(BUILD)",
        ]
    # the pad rings of the set, each with its SDF over the triad corners
    rings, sdf = [], []
    if corner_set.views is not None:
        for path in ring.rings_of(argv[0]):
            top, design, constraints = ring.files(path)
            written = f"{build}/sdf/{top}.sdf"
            rings.append(str(path))
            sdf.append(written)
            rules += [
                f"{written}: {triad_libraries} {path} {design} {constraints} $(SDF_WRITER)",
                f"\t$(PY) -m ilpadcorner.views.sdf {path} --build $(BUILD)",
            ]
    print(f"PADS := {' '.join(corner_set.pads)}")
    print(f"RINGS := {' '.join(rings)}")
    print(f"SDF := {' '.join(sdf)}")
    print(f"FITS := {' '.join(fits)}")
    print(f"VERILOG := {' '.join(verilog)}")
    print(f"SUPPLIES := {' '.join(supply.name for supply in corner_set.supplies)}")
    print(f"LIBRARIES := {' '.join(libraries)}")
    print("\n".join(rules))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (corners.CornerError, ring.RingError) as error:
        print(f"makevars: {error}", file=sys.stderr)
        sys.exit(1)
