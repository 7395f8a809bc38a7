import pytest

from conftest import ROOT
from ilpadcorner import corners, kitset
from ilpadcorner.kit import KitError, header_corner


def test_committed_kit_set_is_the_generated_one(kit):
    assert (ROOT / "corners" / "kit.toml").read_text() == kitset.generate(kit)


def test_every_shipped_corner_is_a_supply_corner_of_its_own(kit):
    corner_set = corners.load(ROOT / "corners" / "kit.toml")
    names = [supply.operating(temp) for supply, temp in corner_set.operating_corners()]
    shipped, others = kitset.shipped(kit)
    assert sorted(names) == sorted(shipped)
    assert len(names) == 6 and others == ["sg13g2_io_dummy.lib"]
    assert len(corner_set.pads) == 6


def test_corner_names_parse_both_ways():
    assert kitset.parse("slow_1p08V_3p0V_125C") == ("ss", 1.08, 3.0, 125.0)
    assert kitset.parse("fast_1p65V_3p6V_m40C") == ("ff", 1.65, 3.6, -40.0)
    supply = corners.SupplyCorner("ff", 1.65, 3.6, [-40.0])
    assert supply.operating(-40.0) == "fast_1p65V_3p6V_m40C"


@pytest.mark.parametrize("name", ["slow_1p08V_3p0V", "slow_1.08V_3p0V_125C", "typ_1p2V_3p3V_25K", "nokit_1p2V_3p3V_25C"])
def test_garbled_corner_names_fail(name):
    with pytest.raises(KitError, match="is not of the form"):
        kitset.parse(name)


def test_a_garbled_file_of_a_process_fails(tmp_path, kit):
    class Folder:
        io = tmp_path

    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "sg13g2_io_typ_1p2V_3p3V_25C.lib").write_text("")
    (tmp_path / "lib" / "sg13g2_io_slow_1p08V_125C.lib").write_text("")
    with pytest.raises(KitError, match="slow_1p08V_125C"):
        kitset.shipped(Folder)
    (tmp_path / "lib" / "sg13g2_io_slow_1p08V_125C.lib").unlink()
    for name in ("Slow_1p08V_3p0V_125C", "ss_1p08V_3p0V_125C"):
        (tmp_path / "lib" / f"sg13g2_io_{name}.lib").write_text("")
        with pytest.raises(KitError, match="is not of the form"):
            kitset.shipped(Folder)
        (tmp_path / "lib" / f"sg13g2_io_{name}.lib").unlink()
    (tmp_path / "lib" / "sg13g2_io_slow_1p080V_3p0V_125C.lib").write_text("")
    with pytest.raises(KitError, match="does not read back"):
        kitset.shipped(Folder)
    (tmp_path / "lib" / "sg13g2_io_slow_1p080V_3p0V_125C.lib").unlink()
    (tmp_path / "lib" / "sg13g2_io_typ_1p2V_3p3V_25C.lib").unlink()
    with pytest.raises(KitError, match="holds no corner Liberty"):
        kitset.shipped(Folder)


def test_each_supply_corner_takes_its_own_kit_header(kit):
    corner_set = corners.load(ROOT / "corners" / "kit.toml")
    found = {supply.name: header_corner(kit, corner_set, supply) for supply in corner_set.supplies}
    assert found["slow_1p08V_3p0V"] == "slow_1p08V_3p0V_125C"
    assert found["fast_1p65V_3p6V"] == "fast_1p65V_3p6V_m40C"
    # a corner the kit does not ship falls back on the set's header
    unshipped = corners.SupplyCorner("ss", 1.08, 2.25, [55.0])
    assert header_corner(kit, corner_set, unshipped) == corner_set.kit_header
    # the first shipped temperature of a sweep
    sweep = corners.SupplyCorner("ss", 1.08, 3.0, [25.0, 125.0])
    assert header_corner(kit, corner_set, sweep) == "slow_1p08V_3p0V_125C"


def test_shipped_corners_share_conventions_and_grids(kit):
    # doc/method.rst says that every shipped corner has the same header and grids
    from ilpadcorner.kit import read_header

    corners_shipped, _ = kitset.shipped(kit)
    headers = [read_header(kit.liberty(name), kitset.PADS) for name in corners_shipped]
    first = headers[0]
    for name, header in zip(corners_shipped, headers):
        assert (header.thresholds, header.units, header.capacitive_load_unit) == (
            first.thresholds, first.units, first.capacitive_load_unit), name
        assert header.grids == first.grids, name


def test_committed_release_set_is_the_generated_one(kit):
    assert (ROOT / "corners" / "release.toml").read_text() == kitset.generate(kit, release=True)


def test_the_release_set_sweeps_every_shipped_pair_and_the_low_io_pairs(kit):
    corner_set = corners.load(ROOT / "corners" / "release.toml")
    shipped = {kitset.parse(name)[:3] for name in kitset.shipped(kit)[0]}
    pairs = {(supply.process, supply.vdd, supply.iovdd) for supply in corner_set.supplies}
    assert pairs == shipped | set(kitset.LOW_IO_PAIRS)
    assert len(pairs) == 9
    for supply in corner_set.supplies:
        assert supply.temperatures == [-40.0, 25.0, 85.0, 125.0] and supply.held_out == [55.0]
    assert corner_set.pads == list(kitset.PADS + kitset.VARIANTS)
    kit.confirm_pads(corner_set.pads)
