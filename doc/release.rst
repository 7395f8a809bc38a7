Release
=======

The release set, ``corners/release.toml``, is the full library. It holds the six
pads of the specification and the kit's four other variants that share their
decks, sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut4mA and
sg13g2_IOPadInOut16mA, each confirmed by name in the kit's SPICE netlist and cell
list. It has nine supply pairs: the six that the kit's sg13g2_io Liberty ships, read
from the kit's Liberty folder by ``make kit-set``, and an I/O supply of 2.5 V at each
process (typ 1.2/2.5 V, slow 1.08/2.25 V, fast 1.32/2.75 V, doc/low_supply.rst).
Every pair is swept over -40, 25, 85 and 125 C, and 55 C is held out and
interpolated (doc/temperature.rst), so the release has 45 operating corners of ten
pads each.

``make release`` builds the set in ``build/release`` with eight sessions side by
side, writes ``signoff/ilpadcorner-release.toml`` from it (the three-state pads'
logic step from the largest built pad capacitance, and no ``[[rebuilt]]``, because
no release library is sampled), and then runs ``ilpadcorner.release``. That runs
every own check on the set (check-kit, check-disable, check-bidirectional,
check-three-state, check-tools, check-power) and ``signoff run --release`` side by
side, each with its log in ``build/release/release/``. The release folder ``release/`` is
written, with every library and the corner set, only when every check exits with
0, signoff's verdict is ``SIGNOFF PASS`` with exit status 0, and
``signoff/pending`` holds no row. Otherwise the command names each reason and
writes nothing.
