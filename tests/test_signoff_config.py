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
    corner_set.supplies = [SupplyCorner("tt", 1.2, 3.3, [25.0]), SupplyCorner("ss", 1.08, 3.0, [125.0], [85.0])]
    config = tomllib.loads(signoff_config.generate(corner_set, "test", every_sample=False))
    assert config["library"]["bias"] == {"iovdd": "vddio", "iovss": "0"}
    assert config["library"]["netlist"] == signoff_config.NETLIST
    typical, hot, held = config["corner"]
    assert typical["name"] == "typ_1p2V_3p3V_25C"
    assert typical["params"] == {"vddio": 3.3}
    assert "res" not in typical and "cap" not in typical
    assert (hot["name"], hot["process"], hot["vdd"], hot["temp"]) == ("slow_1p08V_3p0V_125C", "ss", 1.08, 125)
    assert (hot["res"], hot["cap"], hot["params"]) == ("wcs", "wcs", {"vddio": 3.0})
    assert held["name"] == "slow_1p08V_3p0V_85C"


def test_committed_kit_configuration_is_the_generated_one():
    corner_set = corners.load(ROOT / "corners" / "kit.toml")
    generated = signoff_config.generate(corner_set, "corners/kit.toml", every_sample=False)
    assert (ROOT / "signoff" / "ilpadcorner-kit.toml").read_text() == generated
    config = tomllib.loads(generated)
    assert config["name"] == "ilpadcorner-kit"
    assert len(config["corner"]) == 6
    assert {entry["committed"] for entry in config["rebuilt"]} <= {f"liberty/{entry['name']}/*.lib" for entry in config["corner"]}


def test_a_corner_of_the_default_set_without_a_sample_fails():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    corner_set.supplies.append(SupplyCorner("ff", 1.65, 3.6, [-40.0]))
    try:
        signoff_config.generate(corner_set, "test")
    except signoff_config.ConfigError as error:
        assert "fast_1p65V_3p6V_m40C has no committed sample" in str(error)
    else:
        raise AssertionError("a corner without a sample was accepted")
    text = signoff_config.generate(corner_set, "test", every_sample=False)
    assert "no [[rebuilt]]: fast_1p65V_3p6V_m40C" in text
