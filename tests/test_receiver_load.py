import pytest

from conftest import ROOT
from ilpadcorner import corners, library
from ilpadcorner.studies import receiver_load

TRIAD = ("fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C")


@pytest.fixture
def build(tmp_path):
    for corner in TRIAD:
        folder = tmp_path / "liberty" / corner
        folder.mkdir(parents=True)
        (folder / f"ilpadcorner_{corner}.lib").symlink_to(ROOT / "liberty" / corner / f"ilpadcorner_{corner}.lib")
    return tmp_path


def direct_with(offsets):
    """Direct figures that lie offsets[(corner, slew, load)] ps off the table, else on it."""
    def direct(corner_set, supply, temp, points, build, under):
        corner = supply.operating(temp)
        tables = library.arc_tables(library.library_path(build, corner), receiver_load.PAD, "input")
        drawn = points[(receiver_load.PAD, "input")]
        return {
            (receiver_load.PAD, "input", number, table): tables[table].lookup(slew, load) * 1000 - offsets.get((corner, slew, load), 0.0)
            for number, (slew, load) in enumerate(drawn)
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        }

    return direct


def test_every_triad_corner_slew_and_load_is_set_against_the_table(build, monkeypatch):
    monkeypatch.setattr(receiver_load, "direct_runs", direct_with({("typ_1p2V_3p3V_25C", 0.9, 0.002): -10.0}))
    rows = receiver_load.rows(corners.load(ROOT / "corners" / "ci.toml"), build, [0.9, 1.2], [0.0015, 0.002])
    assert len(rows) == 3 * 2 * 2 * 4
    assert {row[0] for row in rows} == set(TRIAD)
    assert {round(row[6], 6) for row in rows if (row[0], row[2], row[3]) == ("typ_1p2V_3p3V_25C", 0.9, 0.002)} == {-10.0}


@pytest.mark.parametrize("error, status", [(1.99, 0), (2.01, 1)])
def test_a_figure_just_past_the_bound_fails(build, monkeypatch, capsys, error, status):
    # the receiver's rise delay at 0.24 ns and 1.5 fF lies far below 40 ps, so 2 ps is its allowance
    corner = "fast_1p32V_3p6V_m40C"
    tables = library.arc_tables(library.library_path(build, corner), receiver_load.PAD, "input")
    assert abs(tables["cell_rise"].lookup(0.24, 0.0015) * 1000) < 40
    offsets = {(corner, 0.24, 0.0015): error}

    def direct(corner_set, supply, temp, points, build_, under):
        figures = direct_with({})(corner_set, supply, temp, points, build_, under)
        if supply.operating(temp) == corner:
            figures[(receiver_load.PAD, "input", 0, "cell_rise")] -= offsets[(corner, 0.24, 0.0015)]
        return figures

    monkeypatch.setattr(receiver_load, "direct_runs", direct)
    argv = [str(ROOT / "corners" / "ci.toml"), "--build", str(build), "--slews", "0.24", "--loads", "0.0015"]
    assert receiver_load.main(argv) == status
    assert capsys.readouterr().out.splitlines()[-1] == ("PASS" if status == 0 else "FAIL")


def test_a_missing_library_fails(tmp_path, capsys):
    assert receiver_load.main([str(ROOT / "corners" / "ci.toml"), "--build", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_a_set_without_a_triad_fails(build, capsys):
    assert receiver_load.main([str(ROOT / "corners" / "lowio.toml"), "--build", str(build)]) == 1
    assert "has no triad" in capsys.readouterr().out
