from pathlib import Path

import pytest

from tocsin.pending import PendingError, accuracy_rows, check, read_rows

ROOT = Path(__file__).resolve().parent.parent


def test_project_list_holds_no_accuracy_check():
    rows = check(ROOT / "signoff" / "pending")
    assert rows


def test_gate_not_built_stands_under_release_row():
    rows = read_rows("release:gate_xtalk_delay   not built yet: spec row xtalk_delay\n")
    assert accuracy_rows(rows) == []


@pytest.mark.parametrize("key", ["tocsin:spec:overshoot_peak", "tocsin:arcs",
                                 "tocsin_0p50:reference", "tocsin:arcs:DFFHQNx1_ASAP7_75t_R/tt"])
def test_accuracy_row_is_found(key):
    rows = read_rows(f"{key}   measured 7% against 5%\n")
    assert accuracy_rows(rows) == [key]


def test_liberty_present_row_is_not_an_accuracy_check():
    rows = read_rows("tocsin:liberty:DHLx2_ASAP7_75t_R/tt/present   not built yet\n")
    assert accuracy_rows(rows) == []


def test_row_without_reason_fails():
    with pytest.raises(PendingError):
        read_rows("tocsin:liberty:DHLx2_ASAP7_75t_R/tt/present\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError):
        check(tmp_path / "pending")


def test_list_with_accuracy_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nrelease:rout   not built yet\ntocsin:reference   29% median\n")
    with pytest.raises(PendingError, match="tocsin:reference"):
        check(path)
