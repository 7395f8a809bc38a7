import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from ilpadcorner import corners, leftout, release
from ilpadcorner.views import liberty

CI = ROOT / "corners" / "ci.toml"
SIX = corners.load(CI).pads


def rows(*keys):
    return [(key, "missed by a test's measure") for key in keys]


def test_a_row_leaves_its_pad_out_of_exactly_its_corner():
    pending = rows("ilpadcorner:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present")
    assert leftout.left_out(pending, "ilpadcorner", "fast_1p32V_3p6V_m40C", SIX) == {
        "sg13g2_IOPadOut30mA": pending[0][0]
    }
    assert leftout.left_out(pending, "ilpadcorner", "typ_1p2V_3p3V_25C", SIX) == {}
    # another configuration's row leaves nothing out of this one
    assert leftout.left_out(pending, "ilpadcorner-lowio", "fast_1p32V_3p6V_m40C", SIX) == {}


def test_patterns_and_a_whole_corner():
    pending = rows("ilpadcorner*:liberty:sg13g2_IOPadOut*/*_m40C/present", "ilpadcorner-release:liberty:*_55C/present")
    out = leftout.left_out(pending, "ilpadcorner", "fast_1p32V_3p6V_m40C", SIX)
    assert sorted(out) == ["sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadOut4mA"]
    # a whole corner is dropped from signoff's configuration, which the merge cannot do
    with pytest.raises(leftout.PendingError, match="leaves the whole corner typ_1p2V_3p3V_55C out"):
        leftout.left_out(pending, "ilpadcorner-release", "typ_1p2V_3p3V_55C", SIX)
    assert leftout.left_out(pending, "ilpadcorner-release", "typ_1p2V_3p3V_25C", SIX) == {}


@pytest.mark.parametrize(
    "key",
    [
        "ilpadcorner:liberty:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/presence",
        "ilpadcorner:liberty:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/pad/present",
        "ilpadcorner:liberty:present",
        "ilpadcorner:liberty:sg13g2_IOPadIn//present",
    ],
)
def test_a_malformed_liberty_row_fails(key):
    with pytest.raises(leftout.PendingError, match="a liberty row names"):
        leftout.left_out(rows(key), "ilpadcorner", "typ_1p2V_3p3V_25C", SIX)


def test_rows_of_other_kinds_leave_nothing_out():
    pending = rows("ilpadcorner*:logic:sg13g2_IOPadTriOut*/*/*/pad", "project:view:sdf")
    assert leftout.left_out(pending, "ilpadcorner", "typ_1p2V_3p3V_25C", SIX) == {}


@pytest.fixture
def cells():
    """Two small cells in files of their own, standing for a corner's fragments."""
    folder = CASES / "leftout"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for pad in ("sg13g2_IOPadIn", "sg13g2_IOPadOut30mA"):
        path = folder / f"{pad}.lib"
        path.write_text(f"  cell ({pad}) {{\n    area : 1;\n  }}\n")
        paths.append(path)
    return paths


def names(path):
    return sorted(str(cell.args[0]) for cell in parse_liberty(path.read_text()).get_groups("cell"))


def test_the_merge_leaves_the_row_s_pad_out_of_the_written_library_and_keeps_it_in_all(cells):
    folder = CASES / "leftout"
    pending = folder / "pending"
    pending.write_text("ilpadcorner:liberty:sg13g2_IOPadOut30mA/typ_1p2V_3p3V_25C/present  1.3 pJ off\n")
    out = folder / "typ" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    left = liberty.merge(corners.load(CI), "typ_1p2V_3p3V_25C", cells, out, pending)
    assert left == ["sg13g2_IOPadOut30mA"]
    assert names(out) == ["sg13g2_IOPadIn"]
    assert names(liberty.all_pads_path(out)) == ["sg13g2_IOPadIn", "sg13g2_IOPadOut30mA"]
    assert "sg13g2_IOPadOut30mA is left out by a liberty presence row of signoff/pending" in out.read_text()
    # at another corner the same row leaves nothing out
    other = folder / "fast" / "ilpadcorner_fast_1p32V_3p6V_m40C.lib"
    assert liberty.merge(corners.load(CI), "fast_1p32V_3p6V_m40C", cells, other, pending) == []
    assert names(other) == names(liberty.all_pads_path(other))


def test_a_row_with_a_glob_beside_a_slash_leaves_a_library_that_parses(cells):
    folder = CASES / "leftout"
    pending = folder / "pending_globs"
    pending.write_text(
        "ilpadcorner:liberty:*/typ_1p2V_3p3V_25C/present  every pad\n"
        "ilpadcorner-lowio:liberty:sg13g2_IOPadIn/*/present  every corner\n"
    )
    out = folder / "globs" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    assert liberty.merge(corners.load(CI), "typ_1p2V_3p3V_25C", cells, out, pending) == sorted(SIX)
    # the library of no cell still parses, so the globs did not end its comments
    assert names(out) == []


def test_a_missing_or_garbled_pending_list_stops_the_merge(cells):
    folder = CASES / "leftout"
    out = folder / "typ" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    with pytest.raises(leftout.PendingError, match="is missing"):
        liberty.merge(corners.load(CI), "typ_1p2V_3p3V_25C", cells, out, folder / "no_such_list")
    garbled = folder / "garbled"
    garbled.write_text("ilpadcorner:liberty:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/present\n")
    with pytest.raises(leftout.PendingError, match="not a row of key and reason"):
        liberty.merge(corners.load(CI), "typ_1p2V_3p3V_25C", cells, out, garbled)


def test_the_checks_read_the_library_of_every_pad():
    from ilpadcorner.library import checked_path

    written = ROOT / "build" / "liberty" / "typ_1p2V_3p3V_25C" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    assert checked_path(ROOT / "build", "typ_1p2V_3p3V_25C") == liberty.all_pads_path(written)


COVERED = {
    "ilpadcorner:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present": [("sg13g2_IOPadOut30mA", "fast_1p32V_3p6V_m40C")],
    "ilpadcorner:liberty:sg13g2_IOPadIn/slow_1p08V_3p0V_125C/present": [("sg13g2_IOPadIn", "slow_1p08V_3p0V_125C")],
}


def test_a_row_whose_pad_passes_is_reported_for_removal():
    logs = {
        "check-power": "sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/output/fall_power/iovdd at 2 ns, 9 pF: ...\n"
        "FAIL sg13g2_IOPadIn/slow_1p08V_3p0V_125C/leakage/!pad/iovdd: 140 pW off\nFAIL check of energy and leakage\n"
        "make: *** [Makefile:81: check-power] Error 1\n",
        "check-bidirectional": "PASS check of input\n",
    }
    assert leftout.passing(COVERED, logs, SIX) == ["ilpadcorner:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present"]
    # a corner that failed as a whole passes none of its pads
    logs["check-bidirectional"] = "FAIL fast_1p32V_3p6V_m40C: ngspice stopped\nFAIL check of input\n"
    assert leftout.passing(COVERED, logs, SIX) == []


@pytest.mark.parametrize(
    "line",
    [
        # check-three-state and check-kit name pad and corner in their own ways
        "FAIL fast_1p32V_3p6V_m40C sg13g2_IOPadOut30mA !c2p: pad at 1.2 V",
        "FAIL corner fast_1p32V_3p6V_m40C: sg13g2_IOPadOut30mA median 30 %",
        # a pad without a corner counts at every corner
        "FAIL the library has no cell sg13g2_IOPadOut30mA",
    ],
)
def test_each_check_s_form_of_a_failing_pad_keeps_its_row(line):
    logs = {"check": f"{line}\nFAIL check\n"}
    key = "ilpadcorner:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present"
    assert key not in leftout.passing(COVERED, logs, SIX)


def test_a_failing_pad_of_a_longer_name_or_another_corner_leaves_the_row_standing():
    # IOPadIn is not IOPadInOut30mA, and 25C is not 125C
    logs = {
        "check": "FAIL sg13g2_IOPadInOut30mA/slow_1p08V_3p0V_125C/input: off\n"
        "FAIL sg13g2_IOPadIn/slow_1p08V_3p0V_25C/input: off\nFAIL check\n"
    }
    assert "ilpadcorner:liberty:sg13g2_IOPadIn/slow_1p08V_3p0V_125C/present" in leftout.passing(COVERED, logs, SIX + ["sg13g2_IOPadInOut30mA"])


def test_a_log_without_its_verdict_judges_no_row():
    with pytest.raises(leftout.PendingError, match="ends without its PASS or FAIL line"):
        leftout.passing(COVERED, {"check-power": "sg13g2_IOPadIn/slow_1p08V_3p0V_125C/leakage: cut short"}, SIX)
    with pytest.raises(leftout.PendingError, match="ends without"):
        leftout.passing(COVERED, {"check-power": "make: *** [Makefile:81: check-power] Error 2\n"}, SIX)


def test_the_release_names_a_row_that_can_go():
    folder = CASES / "leftout" / "logs"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check-power.txt").write_text("PASS check of energy and leakage\n")
    release_set = corners.load(ROOT / "corners" / "release.toml")
    pending = rows("ilpadcorner-release:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present", "project:view:sdf")
    lines = release.removable(release_set, pending, {"check-power": folder / "check-power.txt"})
    assert lines == [
        "pending row ilpadcorner-release:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present can go: "
        "sg13g2_IOPadOut30mA at fast_1p32V_3p6V_m40C passed every own check"
    ]
    lines = release.removable(release_set, pending, {"check-power": folder / "missing.txt"})
    assert lines[0].startswith("no pending row can be judged for removal")


def test_readers_of_the_written_library_see_which_pads_it_holds(cells):
    from ilpadcorner.checks.tools import written_cells
    from ilpadcorner.views.signoff_config import ConfigError, sample_holds

    folder = CASES / "leftout"
    pending = folder / "pending"
    pending.write_text("ilpadcorner:liberty:sg13g2_IOPadOut30mA/typ_1p2V_3p3V_25C/present  1.3 pJ off\n")
    out = folder / "typ" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    liberty.merge(corners.load(CI), "typ_1p2V_3p3V_25C", cells, out, pending)
    # check-tools maps the pads that remain, and signoff's configuration reads the others elsewhere
    assert written_cells(out) == {"sg13g2_IOPadIn"}
    assert written_cells(liberty.all_pads_path(out)) == {"sg13g2_IOPadIn", "sg13g2_IOPadOut30mA"}
    assert written_cells(folder / "no_such.lib") == set()
    assert sample_holds(out, "sg13g2_IOPadIn") and not sample_holds(out, "sg13g2_IOPadOut30mA")
    with pytest.raises(ConfigError, match="is missing"):
        sample_holds(folder / "no_such.lib", "sg13g2_IOPadIn")


def test_the_left_out_list_changes_only_with_what_it_leaves_out():
    folder = CASES / "leftout"
    pending = folder / "pending_list"
    out = folder / "list" / "ci.txt"
    pending.write_text("ilpadcorner:liberty:sg13g2_IOPadOut30mA/typ_1p2V_3p3V_25C/present  1.3 pJ off\n")
    assert leftout.write_list(corners.load(CI), pending, out)
    assert out.read_text().startswith("typ_1p2V_3p3V_25C sg13g2_IOPadOut30mA ")
    # another kind of row changes the list, and so the libraries, not at all
    pending.write_text(pending.read_text() + "project:view:sdf  not built\n")
    assert not leftout.write_list(corners.load(CI), pending, out)
    pending.write_text("project:view:sdf  not built\n")
    assert leftout.write_list(corners.load(CI), pending, out)
    assert out.read_text() == "# no pad is left out\n"
