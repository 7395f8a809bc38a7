import json
import re
import shutil

import pytest

from conftest import CASES
from ilpadcorner import characterise, corners
from ilpadcorner.checks import round_trip
from ilpadcorner.kit import Kit, supply_header
from ilpadcorner.views import liberty

FOLDER = CASES / "round_trip"
SET = FOLDER / "two_pads.toml"
CORNER = "typ_1p2V_3p3V_25C"
RECORD = "typ_1p2V_3p3V.json"


def build(folder, record=None, pending=None):
    """The set's library written from the case record by the writer itself, as make does."""
    corner_set = corners.load(SET)
    (folder / "sessions").mkdir(parents=True)
    (folder / "sessions" / RECORD).write_text(json.dumps(record) if record else (FOLDER / RECORD).read_text())
    library = folder / "liberty" / CORNER / f"ilpadcorner_{CORNER}.lib"
    cells = []
    for pad in corner_set.pads:
        cell = library.parent / "cells" / f"{pad}.lib"
        liberty.write_cell(corner_set, CORNER, pad, folder, cell)
        cells.append(cell)
    liberty.merge(corner_set, CORNER, cells, library, pending)
    return library


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return build(tmp_path_factory.mktemp("written"))


@pytest.fixture(scope="module")
def expected():
    corner_set = corners.load(SET)
    supply = corner_set.supplies[0]
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    record = characterise.load_session(FOLDER / RECORD)
    return round_trip.expected_library(corner_set, supply, 25.0, header, kit, round_trip.pad_records(corner_set, supply, 25.0, header, record))


def check(written, expected, tmp_path, edit=None):
    library = tmp_path / written.name
    text = written.read_text()
    library.write_text(edit(text) if edit else text)
    return round_trip.check_library(library, expected, tmp_path / "check").failures


def main(build_folder, tmp_path, pending="pending"):
    return round_trip.main([str(SET), "--build", str(build_folder), "--pending", str(FOLDER / pending), "--folder", str(tmp_path / "check")])


def test_unchanged_library_passes_with_its_lookups(written, tmp_path, capsys):
    assert main(written.parents[2], tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and all(line.startswith("PASS") for line in lines)
    # two pads, each a two-by-two output table
    assert "196 values agree" in lines[0] and "8 OpenSTA lookups" in lines[0]


def test_value_changed_by_one_written_digit_fails(written, expected, tmp_path):
    failures = check(written, expected, tmp_path, lambda text: text.replace('"1.31235, 2.31235"', '"1.31236, 2.31235"', 1))
    assert failures[0] == (
        "cell sg13g2_IOPadOut4mA pin pad timing (c2p, combinational) cell_rise values[0][0]: is 1.31236, and the record gives 1.31235"
    )
    # and again in each of OpenSTA's four lookups that print the entry
    assert len(failures) == 5
    assert all("cell_rise at 0.02 ns, 1 pF: OpenSTA reads 1.31236005, and the record gives 1.31235" in line for line in failures[1:])


@pytest.mark.parametrize("delay, passes", [(1.3123549e-9, True), (1.3123551e-9, False)])
def test_record_changed_below_the_written_precision_passes_and_past_it_fails(written, tmp_path, delay, passes, capsys):
    record = json.loads((FOLDER / RECORD).read_text())
    record["results"]["t0_p0_l0_s0_pad"]["p0_output_delay_rise"] = delay
    (tmp_path / "build" / "sessions").mkdir(parents=True)
    (tmp_path / "build" / "sessions" / RECORD).write_text(json.dumps(record))
    shutil.copytree(written.parents[1], tmp_path / "build" / "liberty")
    assert (main(tmp_path / "build", tmp_path) == 0) == passes
    if not passes:
        assert "cell_rise values[0][0]: is 1.31235, and the record gives 1.31236" in capsys.readouterr().out


@pytest.mark.parametrize(
    "pattern, words",
    [
        (r"    leakage_power \(\) \{\n      when : \"c2p\";\n      related_pg_pin : iovdd;\n.*?\n    \}\n", "lacks leakage_power (c2p, iovdd)"),
        (r"      timing \(\) \{\n.*?\n      \}\n", "lacks timing (c2p, combinational)"),
        (r"        fall_power \(\S+\) \{\n.*?\n        \}\n", "internal_power (c2p, iovdd): lacks fall_power"),
        (r"      rise_capacitance : \S+;\n", "pin c2p: lacks rise_capacitance"),
    ],
)
def test_dropped_group_or_attribute_fails(written, expected, tmp_path, pattern, words):
    failures = check(written, expected, tmp_path, lambda text: re.sub(pattern, "", text, count=1, flags=re.S))
    assert any(words in failure for failure in failures), failures


def test_extra_cell_fails(written, expected, tmp_path):
    def extra(text):
        cell = re.search(r"  cell \(sg13g2_IOPadOut4mA\) \{\n.*?\n  \}\n", text, re.S).group(0)
        return text.replace(cell, cell + cell.replace("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"))

    assert check(written, expected, tmp_path, extra) == ["holds cell sg13g2_IOPadOut30mA, which the record does not imply"]


def test_garbled_library_fails_naming_it(written, expected, tmp_path):
    failures = check(written, expected, tmp_path, lambda text: text.replace("timing () {", "timing () {{", 1))
    assert len(failures) == 1 and f"Liberty file {tmp_path / written.name} does not parse" in failures[0]


def test_missing_library_or_record_fails(written, tmp_path, capsys):
    shutil.copytree(written.parents[2] / "sessions", tmp_path / "build" / "sessions")
    assert main(tmp_path / "build", tmp_path) == 1
    assert f"FAIL {CORNER}: {tmp_path}/build/liberty/{CORNER}/ilpadcorner_{CORNER}.lib: Liberty file" in capsys.readouterr().out
    shutil.rmtree(tmp_path / "build" / "sessions")
    assert main(tmp_path / "build", tmp_path) == 1
    assert "FAIL typ_1p2V_3p3V: session record" in capsys.readouterr().out


def test_pad_left_out_by_the_pending_list_passes_only_with_the_library_of_every_pad(tmp_path, capsys):
    proper = build(tmp_path / "build", pending=FOLDER / "pending_left_out")
    assert "sg13g2_IOPadOut16mA is left out" in proper.read_text()
    assert main(tmp_path / "build", tmp_path, "pending_left_out") == 0
    every = liberty.all_pads_path(proper)
    every.write_text(proper.read_text())
    assert main(tmp_path / "build", tmp_path, "pending_left_out") == 1
    assert f"FAIL {CORNER}: {every}: lacks cell sg13g2_IOPadOut16mA" in capsys.readouterr().out


def test_left_out_pad_still_in_the_library_proper_fails(written, tmp_path, capsys):
    assert main(written.parents[2], tmp_path, "pending_left_out") == 1
    assert "holds cell sg13g2_IOPadOut16mA, which pending row ilpadcorner-two_pads:liberty:" in capsys.readouterr().out


def test_opensta_warning_on_the_written_back_text_fails(written, expected, tmp_path, monkeypatch):
    text = round_trip.written_text
    monkeypatch.setattr(round_trip, "written_text", lambda library: text(library).replace('when : "c2p";', 'when : "c2p & nopin";', 1))
    failures = check(written, expected, tmp_path)
    assert failures and all(failure.startswith("OpenSTA reading liberty-parser's text: Warning") for failure in failures)


def test_missing_opensta_fails(written, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(written.parents[2], tmp_path) == 1
    assert "sta (OpenSTA) is not on PATH" in capsys.readouterr().out


REPORT = "ilpc-lookup u0 c2p pad 0.02 1\nc2p ^ -> pad ^\nDelay = 1.312349975109\nSlew = 1.023460030556\nilpc-end\n"
LINE = "u0 c2p pad u0_c2p u0_pad 0.02 1"


def test_lookups_that_differ_or_are_missing_fail():
    names = {"u0": "sg13g2_IOPadOut4mA"}
    assert round_trip.judge((0, REPORT), (0, REPORT), [LINE], names) == ([], 1, 1)
    failures, agreed, _ = round_trip.judge((0, REPORT), (0, REPORT.replace("1.312349975109", "1.312350034714")), [LINE], names)
    assert agreed == 0 and failures == [
        "OpenSTA's lookup of sg13g2_IOPadOut4mA c2p to pad at slew 0.02 and load 1 reads 'Delay = 1.312349975109' "
        "from the library and 'Delay = 1.312350034714' from liberty-parser's text"
    ]
    failures, _, _ = round_trip.judge((0, REPORT), (0, "ilpc-end\n"), [LINE], names)
    assert failures == ["OpenSTA gave no lookup of sg13g2_IOPadOut4mA c2p to pad at slew 0.02 and load 1"]
    failures, _, _ = round_trip.judge((0, REPORT.replace("ilpc-end\n", "")), (0, REPORT), [LINE], names)
    assert failures == ["OpenSTA stopped before the end of its script reading the library"]


@pytest.fixture(scope="module")
def printed(written, expected, tmp_path_factory):
    """OpenSTA's log of liberty-parser's text, its lookups and the cells they time."""
    folder = tmp_path_factory.mktemp("printed")
    assert round_trip.check_library(written, expected, folder).failures == []
    pads = sorted(key[1] for key in expected.groups if key[0] == "cell")
    cells = {f"u{number}": expected.groups[("cell", pad)] for number, pad in enumerate(pads)}
    return (folder / "written_back.log").read_text(), (folder / "lookups.txt").read_text().splitlines(), cells


def test_entries_that_opensta_prints_agree_with_the_record(printed):
    log, lines, cells = printed
    failures, compared = round_trip.printed_against_record(log, lines, cells)
    # two pads, each with four two-by-two tables, all printed at each of four lookups
    assert failures == [] and compared == 128


@pytest.mark.parametrize("share, passes", [(1e-7, True), (5e-7, False)])
def test_a_printed_entry_just_past_openstas_precision_fails(printed, share, passes):
    log, lines, cells = printed
    value = re.search(r"^\S+ \| (\S+)", log, re.M).group(1)
    changed = log.replace(f"| {value}", f"| {float(value) * (1 + share):.12f}")
    failures, _ = round_trip.printed_against_record(changed, lines, cells)
    assert (failures == []) == passes, failures
    if not passes:
        assert "OpenSTA reads" in failures[0] and "and the record gives" in failures[0]


def test_a_lookup_missing_from_the_log_leaves_entries_unprinted(printed):
    log, lines, cells = printed
    others = [line for line in lines if not line.startswith("u0 ")]
    failures, _ = round_trip.printed_against_record(log, others, cells)
    assert len(failures) == 4 and all("OpenSTA printed 0 of its 4 entries" in failure for failure in failures), failures


def test_a_garbled_or_unknown_table_in_the_log_fails(printed):
    log, lines, cells = printed
    garbled = re.sub(r"^\|\s+total_output_net_capacitance = \S+\n\|.*\n", "", log, count=1, flags=re.M)
    failures, _ = round_trip.printed_against_record(garbled, lines, cells)
    assert any("a table row before its loads" in failure for failure in failures), failures
    unknown = log.replace("Arc type: combinational", "Arc type: latch", 1)
    failures, _ = round_trip.printed_against_record(unknown, lines, cells)
    assert any("names an arc type" in failure for failure in failures), failures
