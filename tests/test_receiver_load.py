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


def test_each_point_is_set_against_the_table_read_there(build, monkeypatch):
    """Direct figures 10 ps above the table at the small load and equal at the first index."""
    def direct(corner_set, supply, temp, points, build, under):
        tables = library.arc_tables(library.library_path(build, supply.operating(temp)), receiver_load.PAD, "input")
        drawn = points[(receiver_load.PAD, "input")]
        return {
            (receiver_load.PAD, "input", number, table): tables[table].lookup(slew, load) * 1000 + (10.0 if load < 0.024 else 0.0)
            for number, (slew, load) in enumerate(drawn)
            for table in ("cell_rise", "cell_fall", "rise_transition")
        }

    monkeypatch.setattr(receiver_load, "direct_runs", direct)
    rows = receiver_load.rows(corners.load(ROOT / "corners" / "ci.toml"), build, [0.9, 1.2], 0.0024)
    assert len(rows) == 3 * 2 * 2 * 2
    assert {round(row[6], 6) for row in rows if row[3] == 0.0024} == {-10.0}
    assert {round(row[6], 6) for row in rows if row[3] == 0.024} == {0.0}


def test_a_missing_library_fails(tmp_path, capsys):
    assert receiver_load.main([str(ROOT / "corners" / "ci.toml"), "--build", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out
