import subprocess
import tomllib

from conftest import ROOT
from ilpadcorner import corners
from ilpadcorner.views import signoff_config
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
    assert config["library"]["netlist"] == "build/" + signoff_config.NETLIST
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


def test_each_fault_rebuilds_one_pad_at_one_corner_and_must_fail_its_arcs(tmp_path):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    config = tomllib.loads(signoff_config.generate(corner_set, "corners/lowio.toml", root=ROOT, every_sample=False))
    faults = {fault["name"]: fault for fault in config["fault"]}
    hot = faults["hot-corner-temperature"]
    assert hot["fails"] == "arcs:sg13g2_IOPadIn/slow_1p08V_2p25V_125C"
    assert hot["build"].endswith("rebuild corners/lowio.toml slow_1p08V_2p25V_125C sg13g2_IOPadIn")
    assert faults["low-supply-iovdd"]["fails"] == "arcs:sg13g2_IOPadIn/slow_1p08V_2p25V_25C"
    corner_set.faults[0].patch = "tests/faults/nothing.patch"
    try:
        signoff_config.generate(corner_set, "corners/lowio.toml", root=ROOT, every_sample=False)
    except signoff_config.ConfigError as error:
        assert "nothing.patch is missing" in str(error)
    else:
        raise AssertionError("a missing patch was accepted")


def test_the_view_faults_rewrite_the_models_and_the_sdf_and_must_fail_the_view_check():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    config = tomllib.loads(signoff_config.generate(corner_set, "corners/ci.toml", root=ROOT))
    assert config["library"]["verilog"] == "build/verilog/{cell}.v"
    assert {"committed": "verilog/*.v", "built": "build/verilog/*.v"} in config["rebuilt"]
    assert {"committed": "sdf/ring.sdf", "built": "build/sdf/ring.sdf"} in config["rebuilt"]
    faults = {fault["name"]: fault for fault in config["fault"]}
    assert set(faults) == {"turn-off-in-fall-slot", "triad-min-max-swap", "turn-off-in-fall-slot-sdf", "triad-min-max-swap-sdf"}
    assert faults["turn-off-in-fall-slot-sdf"]["says"].startswith("ring.sdf ")
    for fault in faults.values():
        assert fault["build"] == (
            ".venv/bin/python -m ilpadcorner.views.verilog corners/ci.toml --build build"
            " && .venv/bin/python -m ilpadcorner.views.sdf rings/ring.toml --build build"
        )
        assert fault["command"] == "make check-views"
        assert "fails" not in fault
    assert faults["triad-min-max-swap"]["says"] == "is not ordered"


def test_every_fault_patch_says_it_is_a_deliberate_test_bug_and_applies():
    faults = corners.load(ROOT / "corners" / "lowio.toml").faults + corners.load(ROOT / "corners" / "ci.toml").views.faults
    for fault in faults:
        patch = ROOT / fault.patch
        assert "deliberate test bug" in "".join(patch.read_text().splitlines(True)[:3]).lower()
        done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout


def test_a_release_configuration_takes_its_capacitances_from_the_build(tmp_path):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    try:
        signoff_config.generate(corner_set, "corners/lowio.toml", root=tmp_path, build="build/release", from_build=True)
    except signoff_config.ConfigError as error:
        assert "build/release/liberty" in str(error)
    else:
        raise AssertionError("a missing built library was accepted")
