import pytest

from ilpadcorner.checks.tools import ToolCheckError, check, check_sdf, design, judge, judge_sdf

PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"]
CLEAN = """
7. Executing CHECK pass (checking for obvious problems).
Found and reported 0 problems.

8. Printing statistics.

=== pad_ring ===
        5    28800 cells
        1    14400   sg13g2_IOPadOut16mA
        1    14400   sg13g2_IOPadOut4mA
        1      9.1   sg13g2_and2_1
"""


def test_clean_log_passes():
    assert judge(CLEAN, PADS) == []


@pytest.mark.parametrize(
    "line",
    [
        "Warning: Wire pad_ring.\\core_0 is used but has no driver.",
        "ABC: Warning: The network is combinational.",
        "ERROR: Found 3 problems in 'check -assert'.",
    ],
)
def test_any_warning_or_error_fails(line):
    assert judge(CLEAN.replace("Found and reported", f"{line}\nFound and reported"), PADS) == [line]


def test_log_without_statistics_fails():
    assert "no statistics" in judge(CLEAN.split("8. Printing")[0], PADS)[0]


def test_pad_left_out_of_the_mapped_design_fails():
    failures = judge(CLEAN, PADS + ["sg13g2_IOPadOut30mA"])
    assert failures == ["the mapped design does not hold one sg13g2_IOPadOut30mA"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(ToolCheckError, match="is missing"):
        check(tmp_path / "absent.lib", PADS, tmp_path / "run")


def test_design_drives_each_pad_from_its_own_gate():
    text = design(PADS)
    assert "wire core_0 = a & b;" in text and "wire core_1 = a | b;" in text
    assert "sg13g2_IOPadOut16mA pad1 (.pad(pad_1), .c2p(core_1));" in text


def test_design_reads_the_input_pads_and_enables_the_three_state_ones():
    text = design(["sg13g2_IOPadIn", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"])
    assert "sg13g2_IOPadIn pad0 (.pad(pad_0), .p2c(read_0));" in text
    assert "sg13g2_IOPadTriOut16mA pad1 (.pad(pad_1), .c2p(core_1), .c2p_en(b));" in text
    assert "  inout pad_2;" in text and "  input pad_0;" in text
    assert "assign y = read_0 ^ read_2;" in text


# OpenSTA's read_sdf of the ring
READ_SDF = """                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            30          30           0
----------------------------------------------------------------
                                     30          30           0
ilpc-end
"""


def test_clean_read_sdf_log_passes():
    assert judge_sdf(READ_SDF) == []


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("ilpc-end", "Warning 194: ring.sdf line 14, instance bidir port padx not found.\nilpc-end", "Warning 194"),
        ("30          30           0\n---", "30          29           1\n---", "annotates 29 of 30 cell arcs, and the log lists 0"),
        ("30          30           0\n---", "30          29           0\n---", "annotates 29 of 30"),
        ("cell arcs                            30", "cell arcs", "no count"),
        ("ilpc-end\n", "", "stopped before the end"),
        ("30          30           0\n---", "0           0           0\n---", "annotates 0 of 0"),
    ],
)
def test_read_sdf_warning_unannotated_arc_or_short_log_fails(old, new, words):
    failures = judge_sdf(READ_SDF.replace(old, new, 1))
    assert any(words in failure for failure in failures), failures


# the arcs that the SDF leaves empty, where the ring ties their start pin
TIED = READ_SDF.replace("30          30           0\n---", "30          28           2\n---", 1).replace(
    "ilpc-end",
    "\nUnannotated Arcs\n delay              bidir/c2p_en -> bidir/pad \n delay              three/c2p -> three/pad \n"
    "ilpc-logic bidir/c2p_en 1\nilpc-logic three/c2p 0\nilpc-logic tie/L_HI 1\nilpc-end",
)


def test_unannotated_arcs_from_tied_pins_pass():
    assert judge_sdf(TIED) == []


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("ilpc-logic three/c2p 0\n", "", "three/c2p -> three/pad unannotated, and three/c2p is tied to no constant"),
        ("ilpc-logic three/c2p 0\n", "ilpc-logic three/c2p X\n", "three/c2p -> three/pad unannotated, and three/c2p is tied to no constant"),
        (" delay              three/c2p -> three/pad \n", "", "annotates 28 of 30 cell arcs, and the log lists 1 arcs left out"),
    ],
)
def test_an_unannotated_arc_from_a_pin_that_switches_fails(old, new, words):
    failures = judge_sdf(TIED.replace(old, new, 1))
    assert any(words in failure for failure in failures), failures


def test_read_sdf_of_a_missing_sdf_fails(tmp_path):
    with pytest.raises(ToolCheckError, match="is missing"):
        check_sdf("rings/ring.toml", tmp_path, tmp_path / "ring.sdf", tmp_path / "out")


def test_read_sdf_of_another_design_fails(tmp_path):
    sdf = tmp_path / "ring.sdf"
    sdf.write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "chip") (TIMESCALE 1ns))\n')
    with pytest.raises(ToolCheckError, match="its DESIGN is chip"):
        check_sdf("rings/ring.toml", tmp_path, sdf, tmp_path / "out")
