import pytest

from conftest import ROOT
from ilpadcorner.checks import kit as check_kit
from ilpadcorner.checks.kit import CheckError, compare, gate, worst

SAMPLE = ROOT / "liberty" / "typ_1p2V_3p3V_25C" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"

LIBRARY = """library (case) {{
  cell (sg13g2_IOPadOut4mA) {{
    pin (pad) {{
      direction : output;
      timing () {{
        related_pin : "c2p";
        timing_type : combinational;
{tables}
      }}
    }}
  }}
}}
"""


def write(path, values, kinds=check_kit.TABLES):
    tables = []
    for kind in kinds:
        rows = ", ".join(f'"{a}, {b}"' for a, b in values)
        tables.append(
            f'        {kind} (t) {{ index_1 ("0.1, 1"); index_2 ("1, 10"); values ({rows}); }}'
        )
    path.write_text(LIBRARY.format(tables="\n".join(tables)))
    return path


def test_median_just_past_the_bound_fails(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)])
    ours = write(tmp_path / "ours.lib", [(1.251, 2.502), (5.004, 8.0)])
    passed, message = gate(compare(ours, kit, "case"))
    assert not passed and "25.10 % exceeds 25 %" in message


def test_median_just_within_the_bound_passes(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)])
    ours = write(tmp_path / "ours.lib", [(0.751, 1.502), (3.004, 8.0)])
    passed, message = gate(compare(ours, kit, "case"))
    assert passed and "24.90 %" in message


def test_errors_of_either_sign_count_alike(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 1.0), (1.0, 1.0)])
    high = compare(write(tmp_path / "high.lib", [(1.3, 1.3), (1.3, 1.3)]), kit, "case")
    low = compare(write(tmp_path / "low.lib", [(0.7, 0.7), (0.7, 0.7)]), kit, "case")
    assert high.median() == pytest.approx(30.0)
    assert low.median() == pytest.approx(30.0)


def test_worst_keeps_its_sign_in_either_order():
    assert worst([10.0, -30.0]) == -30.0
    assert worst([-30.0, 10.0]) == -30.0
    assert worst([-10.0, 30.0]) == 30.0
    assert worst([30.0, -10.0]) == 30.0


def test_missing_file_fails(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)])
    with pytest.raises(CheckError, match="is missing"):
        compare(tmp_path / "absent.lib", kit, "case")


def test_garbled_file_fails(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(kit.read_text()[:200])
    with pytest.raises(CheckError, match="does not parse"):
        compare(garbled, kit, "case")


def test_table_the_kit_lacks_fails(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)], kinds=("cell_rise",))
    ours = write(tmp_path / "ours.lib", [(1.0, 2.0), (4.0, 8.0)])
    with pytest.raises(CheckError, match="has no cell_fall"):
        compare(ours, kit, "case")


def test_library_without_tables_fails(tmp_path):
    kit = write(tmp_path / "kit.lib", [(1.0, 2.0), (4.0, 8.0)])
    empty = write(tmp_path / "empty.lib", [], kinds=())
    with pytest.raises(CheckError, match="holds no delay or slew table"):
        compare(empty, kit, "case")


def test_one_entry_of_the_sample_by_hand(kit):
    result = compare(SAMPLE, kit.liberty("typ_1p2V_3p3V_25C"), "typ_1p2V_3p3V_25C")
    # cell_rise of Out4mA at 0.02 ns and 1 pF: ours 1.31517 ns, the kit's 1.48454 ns,
    # (1.31517 - 1.48454) / 1.48454 = -11.409 %, the first entry of that table
    error = result.entries[("sg13g2_IOPadOut4mA", "cell_rise", 0.02, 1.0)]
    assert error == pytest.approx(-11.409, abs=0.01)
    assert result.median() < check_kit.MEDIAN_BOUND_PCT
