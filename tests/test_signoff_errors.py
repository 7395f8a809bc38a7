import json

import pytest

from conftest import CASES
from ilpadcorner.checks.signoff_errors import ReportError, main, read, worst_errors


def test_worst_error_per_pad_and_corner_keeps_its_sign():
    _, items = read(CASES / "signoff_report.json")
    found = worst_errors(items)
    typ = found[("padA", "typ")]
    # the largest side state is compared: 1010 against 1000, not 990
    assert typ[("delay", "grid")][0] == pytest.approx(-3.0)
    assert typ[("delay", "between")][0] == pytest.approx(1.0)
    assert typ[("slew", "grid")][0] == pytest.approx(-100 * 40 / 2040)
    assert ("slew", "between") not in typ
    assert found[("padA", "slow")][("delay", "grid")][0] == 0


def test_worst_is_the_largest_magnitude_in_either_order():
    items = [
        {"name": "p/c/delay/a-b/rise", "table_ps": 104.0, "ngspice_ps": [100.0]},
        {"name": "p/c/delay/a-b/fall", "table_ps": 95.0, "ngspice_ps": [100.0]},
    ]
    assert worst_errors(items)[("p", "c")][("delay", "grid")][0] == pytest.approx(-5.0)
    assert worst_errors(items[::-1])[("p", "c")][("delay", "grid")][0] == pytest.approx(-5.0)


def test_missing_or_garbled_reports_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"verdict": ')
    with pytest.raises(ReportError, match="does not parse"):
        read(garbled)
    garbled.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(ReportError, match="no verdict or no arcs items"):
        read(garbled)
    with pytest.raises(ReportError, match="no table_ps"):
        worst_errors([{"name": "p/c/delay/a-b/rise", "ngspice_ps": [1.0]}])
    with pytest.raises(ReportError, match="no delay or slew item"):
        worst_errors([{"name": "p/c/leakage/mean"}])


def test_the_doc_table_holds_every_pad_and_corner():
    from ilpadcorner.checks.signoff_errors import rst_table

    _, items = read(CASES / "signoff_report.json")
    text = rst_table(worst_errors(items))
    assert "   * - padA\n     - slow\n     - +0.00 (+0.0 ps)\n     - -" in text
    assert "     - -3.00 (-30.0 ps)\n     - +1.00 (+5.0 ps)" in text


def test_the_long_table_holds_one_line_a_pad_and_corner():
    from ilpadcorner.checks.signoff_errors import csv_table

    _, items = read(CASES / "signoff_report.json")
    found = worst_errors(items)
    lines = csv_table(found).splitlines()
    assert len(lines) == 3 + len(found)
    assert '   "padA", "slow", "+0.00 % (+0.0 ps)", "-"' in "\n".join(lines)
