import re

import pytest

from tocsin.cell.cost import CostError, deck_from_file, point_decks, report
from tocsin.cell.timing import Window, clock_to_q_row
from tocsin.kit import write_cell_netlist

DFF = "DFFHQNx1_ASAP7_75t_R"
LOADS_F = [0.72e-15, 5.76e-15, 46.08e-15]


@pytest.fixture(scope="module")
def row(kit, tt_corner, tmp_path_factory):
    netlist = write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("netlist"))
    window = Window(probes=((0.72e-15, 100e-12), (46.08e-15, 700e-12)))
    return clock_to_q_row(kit, tt_corner, DFF, netlist, 20e-12, LOADS_F, window)


def param_line(text):
    return dict(word.split("=") for word in re.search(r"^\.param (.*)$", text, re.MULTILINE)
                .group(1).split())


def test_point_decks_keep_each_transient(row):
    points = point_decks(row)
    assert len(points) == 3
    blocks = re.findall(r"^alterparam cl=(\S+)\nalterparam high=(\S+)\nreset\n(tran .*?)\n"
                        r"(.*?)destroy all$", row.text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 3
    for index, (point, (load, high, tran, measures)) in enumerate(zip(points, blocks)):
        assert param_line(point.text) == {"vdd": "0.7", "cl": load, "high": high}
        control = re.search(r"^\.control\n(.*)^\.endc$", point.text, re.MULTILINE | re.DOTALL)
        assert control.group(1) == tran + "\n" + measures
        assert point.measures == tuple(f"{name}_{index}" for name in
                                       ("start", "cq_rise", "tr_rise", "end_rise", "cq_fall",
                                        "tr_fall", "end_fall"))
        assert point.transients == 1
        assert "reset" not in point.text and "alterparam" not in point.text
        # everything outside .param and .control is the row's own
        outside = re.sub(r"^\.control\n.*^\.endc$", "", point.text, flags=re.MULTILINE | re.DOTALL)
        row_outside = re.sub(r"^\.control\n.*^\.endc$", "", row.text,
                             flags=re.MULTILINE | re.DOTALL)
        assert re.sub(r"^\.param .*$", "", outside, flags=re.MULTILINE) == \
            re.sub(r"^\.param .*$", "", row_outside, flags=re.MULTILINE)


def test_point_decks_of_a_garbled_row(row):
    counted = type(row)(row.name, row.text, row.includes, row.measures, transients=4)
    with pytest.raises(CostError, match="3 transients in the control block, 4 in the deck"):
        point_decks(counted)
    no_control = type(row)(row.name, row.text.replace(".control", "* control"), row.includes,
                           row.measures, transients=3)
    with pytest.raises(CostError, match="no .param line or .control block"):
        point_decks(no_control)
    one_param = row.text.replace("alterparam high=", "alterparam other=", 1)
    with pytest.raises(CostError, match="transient 0 sets"):
        point_decks(type(row)(row.name, one_param, row.includes, row.measures, transients=3))


def test_deck_read_back(row, tmp_path):
    path = tmp_path / "slew_20ps.sp"
    path.write_text(row.text)
    deck = deck_from_file(path, "back")
    assert deck.includes == tuple(str(include) for include in row.includes)
    assert deck.measures == row.measures
    assert deck.transients == 3

    path.write_text("* nothing\n.end\n")
    with pytest.raises(CostError, match="no include, measure or tran line"):
        deck_from_file(path, "empty")
    with pytest.raises(FileNotFoundError):
        deck_from_file(tmp_path / "missing.sp", "missing")


def test_report_ratios():
    figures = {"before": {"decks": 7, "transients": 49, "cpu_s": 400.0, "per_transient_s": 8.0},
               "row": {"decks": 7, "transients": 49, "cpu_s": 40.0, "per_transient_s": 0.8},
               "point": {"decks": 49, "transients": 49, "cpu_s": 50.0,
                         "per_transient_s": 50.0 / 49},
               "row_point_difference": 0.0}
    lines = report(DFF, 2, "run-1", figures)
    assert "row over point CPU: 0.800" in lines
    assert "before over row CPU a transient: 10.00" in lines
