import tomllib

from conftest import ROOT
from ilpadcorner import corners, signoff_config
from ilpadcorner.corners import SupplyCorner


def test_committed_configuration_is_the_generated_one():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    generated = signoff_config.generate(corner_set, "corners/ci.toml")
    assert (ROOT / "signoff" / "ilpadcorner.toml").read_text() == generated


def test_each_corner_carries_the_io_supply_and_the_library_its_bias():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    corner_set.supplies.append(SupplyCorner("ss", 1.08, 3.0, [125.0], [85.0]))
    config = tomllib.loads(signoff_config.generate(corner_set, "test"))
    assert config["library"]["bias"] == {"iovdd": "vddio", "iovss": "0"}
    assert config["library"]["netlist"] == signoff_config.NETLIST
    typical, hot, held = config["corner"]
    assert typical["name"] == "typ_1p2V_3p3V_25C"
    assert typical["params"] == {"vddio": 3.3}
    assert "res" not in typical and "cap" not in typical
    assert (hot["name"], hot["process"], hot["vdd"], hot["temp"]) == ("slow_1p08V_3p0V_125C", "ss", 1.08, 125)
    assert (hot["res"], hot["cap"], hot["params"]) == ("wcs", "wcs", {"vddio": 3.0})
    assert held["name"] == "slow_1p08V_3p0V_85C"
