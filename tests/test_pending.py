import pytest

from conftest import ROOT
from ilpadcorner.pending import PendingError, accuracy_rows, main, read


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads_and_holds_no_accuracy_check():
    rows = read(ROOT / "signoff" / "pending")
    assert rows
    assert accuracy_rows(rows) == []


@pytest.mark.parametrize(
    "key",
    [
        "ilpadcorner:arcs",
        "ilpadcorner:arcs:sg13g2_IOPadOut4mA/typ_1p2V_3p3V_25C/delay/c2p-pad/rise",
        "ilpadcorner:reference",
        "project:check-kit",
        "project:check-paths:ring",
        "project:check-disable",
        "project:check-reach",
        "project:unseen-points",
        "project:check-playback",
    ],
)
def test_accuracy_check_on_the_list_fails(tmp_path, key):
    path = write(tmp_path, f"project:view:sdf  not built\n{key}  missed by 6 %\n")
    assert main(path) == 1


def test_left_out_cell_may_stand(tmp_path):
    path = write(tmp_path, "ilpadcorner:liberty:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/present  delay 7 % off\n")
    assert main(path) == 0


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="not a row of key and reason"):
        read(write(tmp_path, "project:view:sdf\n"))


def test_key_without_check_fails(tmp_path):
    with pytest.raises(PendingError, match="not a row of key and reason"):
        read(write(tmp_path, "sdf  not built\n"))


def test_empty_line_fails(tmp_path):
    with pytest.raises(PendingError, match="empty line"):
        read(write(tmp_path, "project:view:sdf  not built\n\nproject:view:verilog  not built\n"))


def test_repeated_key_fails(tmp_path):
    with pytest.raises(PendingError, match="stands twice"):
        read(write(tmp_path, "project:view:sdf  not built\nproject:view:sdf  again\n"))


def test_missing_list_fails(tmp_path):
    assert main(tmp_path / "pending") == 1


# ring pads at the triad corners
RING = str(ROOT / "rings" / "ring.toml")


@pytest.mark.parametrize(
    "key, pads",
    [
        ("ilpadcorner:liberty:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/present", ["sg13g2_IOPadIn"]),
        ("ilpadcorner*:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present", ["sg13g2_IOPadOut30mA"]),
        ("ilpadcorner:liberty:sg13g2_IOPadOut*/slow_*/present", ["sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadOut4mA"]),
        ("ilpadcorner:liberty:slow_1p08V_3p0V_125C/present", ["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"]),
    ],
)
def test_row_leaving_a_ring_pad_out_of_a_triad_corner_fails_naming_it(tmp_path, capsys, key, pads):
    path = write(tmp_path, f"{key}  delay 7 % off\n")
    assert main(path, RING, "ilpadcorner") == 1
    out = capsys.readouterr().out
    for pad in pads:
        assert f"leaves {pad} of the ring" in out


@pytest.mark.parametrize(
    "key",
    [
        "ilpadcorner-release:liberty:sg13g2_IOPadOut30mA/fast_1p32V_3p6V_m40C/present",
        "ilpadcorner:liberty:sg13g2_IOPadTriOut4mA/typ_1p2V_3p3V_25C/present",
        "ilpadcorner:liberty:sg13g2_IOPadIn/slow_1p08V_2p25V_125C/present",
        "ilpadcorner:logic:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/pad",
    ],
)
def test_row_of_another_configuration_pad_or_corner_may_stand(tmp_path, key):
    path = write(tmp_path, f"{key}  delay 7 % off\n")
    assert main(path, RING, "ilpadcorner") == 0


def test_missing_ring_fails(tmp_path, capsys):
    path = write(tmp_path, "project:view:sdf  not built\n")
    assert main(path, str(tmp_path / "ring.toml"), "ilpadcorner") == 1
    assert "FAIL" in capsys.readouterr().out
