import pytest

from conftest import ROOT
from ilpadcorner import corners
from ilpadcorner.release import CHECKS, PASS, ReleaseError, decide, publish, verdict

ALL_PASS = {name: 0 for name in CHECKS}


def test_a_release_goes_ahead_only_when_everything_passes():
    assert decide(ALL_PASS, PASS, []) == []


@pytest.mark.parametrize(
    "checks, signoff, rows, reason",
    [
        ({**ALL_PASS, "check-power": 1}, PASS, [], "check-power failed (exit 1)"),
        ({name: 0 for name in CHECKS[1:]}, PASS, [], "check-kit was not run"),
        (ALL_PASS, "SIGNOFF OPEN", [], "signoff ended SIGNOFF OPEN"),
        (ALL_PASS, "SIGNOFF FAIL", [], "signoff ended SIGNOFF FAIL"),
        (ALL_PASS, PASS, [("project:view:sdf", "not built")], "signoff/pending holds 1 rows"),
    ],
)
def test_each_failure_stops_the_release_and_is_named(checks, signoff, rows, reason):
    assert reason in decide(checks, signoff, rows)


def test_the_verdict_is_the_last_line():
    assert verdict("arcs pass\nSIGNOFF PASS ilpadcorner-release: 9 passed; not applicable: lock\n") == PASS
    line = "SIGNOFF FAIL ilpadcorner-lowio (not signed off): 2 passed; failed: arcs, faults; open: logic"
    assert verdict(line, 1) == "SIGNOFF FAIL"
    assert verdict("SIGNOFF ERROR: the configuration has an unknown key", 2) == "SIGNOFF ERROR"
    with pytest.raises(ReleaseError, match="exited with 1"):
        verdict("SIGNOFF PASS ilpadcorner-release: 9 passed", 1)
    with pytest.raises(ReleaseError):
        verdict("arcs pass\nSIGNOFF PASS\nTraceback (most recent call last):\n")
    with pytest.raises(ReleaseError):
        verdict("")


def test_a_missing_library_writes_no_release(tmp_path):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    with pytest.raises(ReleaseError, match="is missing"):
        publish(corner_set, tmp_path / "build", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_the_release_folder_holds_every_library(tmp_path):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        folder = tmp_path / "build" / "liberty" / corner
        folder.mkdir(parents=True)
        (folder / f"ilpadcorner_{corner}.lib").write_text(corner)
    out = publish(corner_set, tmp_path / "build", tmp_path / "out")
    names = sorted(path.name for path in (out / "liberty").iterdir())
    assert len(names) == len(corner_set.every_corner()) and "ilpadcorner_slow_1p08V_2p25V_55C.lib" in names
    assert (out / "lowio.toml").is_file()


def test_every_command_runs_and_each_keeps_its_status(tmp_path):
    from ilpadcorner.release import run_all

    commands = {
        "good": (["sh", "-c", "echo fine"], tmp_path / "good.txt"),
        "bad": (["sh", "-c", "echo broken; exit 3"], tmp_path / "bad.txt"),
    }
    assert run_all(commands) == {"good": 0, "bad": 3}
    assert (tmp_path / "bad.txt").read_text() == "broken\n"
