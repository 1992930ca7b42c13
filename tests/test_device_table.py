import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from test_grid_point import run_with_fault
from tocsin.kit import trace_output_stage
from tocsin.spice import Deck, Runner
from tocsin.stage import device_table
from tocsin.stage.device_table import DeviceTableError, lookup, read_tables

ROOT = Path(__file__).resolve().parent.parent
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7

# the plan at 0.7 V: -0.56 V to 1.26 V in 14 mV steps on both axes, 0 V at index 40 and
# VDD at index 90
POINTS = 131
ZERO, ON = 40, 90
LOW_V, STEP_V = -0.56, 0.014
VOLTAGES = LOW_V + STEP_V * np.arange(POINTS)


# SMALL TABLE
# Unequal steps on both axes and four different corners in every cell. Currents in uA.
SMALL_GATES = [0.0, 0.2, 0.5]
SMALL_DRAINS = [-0.1, 0.1, 0.4]
SMALL_UA = [[1.0, 2.0, 4.0],
            [3.0, 7.0, 5.0],
            [6.0, 8.0, 13.0]]


def small_table():
    currents = [[value * 1e-6 for value in row] for row in SMALL_UA]
    return {"nmos": {"vgs_V": list(SMALL_GATES), "vds_V": list(SMALL_DRAINS),
                     "id_A": copy.deepcopy(currents)},
            "pmos": {"vsg_V": list(SMALL_GATES), "vsd_V": list(SMALL_DRAINS),
                     "isd_A": [[-value for value in row] for row in currents]}}


# (gate, drain): (current uA, dI/dgate uA/V, dI/ddrain uA/V), a hand calculation from the
# four corners
# (0.05, 0): first cell, t = 0.25, u = 0.5, corners 1, 2 (drain) and 3, 7 (gate).
#   I = 0.375 x 1 + 0.375 x 2 + 0.125 x 3 + 0.125 x 7 = 2.375
#   dI/dg = (0.5 x (3 - 1) + 0.5 x (7 - 2)) / 0.2 = 17.5
#   dI/dd = (0.75 x (2 - 1) + 0.25 x (7 - 3)) / 0.2 = 8.75
# (0.35, 0.3): last cell of both axes, t = 0.5, u = 2/3, corners 7, 5 and 8, 13.
#   I = (7 + 2 x 5 + 8 + 2 x 13) / 6 = 8.5
#   dI/dg = ((8 - 7) / 3 + 2 x (13 - 5) / 3) / 0.3 = 170/9
#   dI/dd = (0.5 x (5 - 7) + 0.5 x (13 - 8)) / 0.3 = 5
# (0.4, -0.05): last gate cell, first drain cell, t = 2/3, u = 0.25, corners 3, 7 and 6, 8.
#   I = 3/4 + 7/12 + 3 + 4/3 = 17/3
#   dI/dg = (0.75 x (6 - 3) + 0.25 x (8 - 7)) / 0.3 = 25/3
#   dI/dd = ((7 - 3) / 3 + 2 x (8 - 6) / 3) / 0.2 = 40/3
OFF_GRID = {
    (0.05, 0.0): (2.375, 17.5, 8.75),
    (0.35, 0.3): (8.5, 170 / 9, 5.0),
    (0.4, -0.05): (17 / 3, 25 / 3, 40 / 3),
}

# A grid point takes the slopes of the cell above and to the right of it, and a point on the
# top edge of an axis those of the last cell.
ON_GRID = {
    (0.0, -0.1): (1.0, (3 - 1) / 0.2, (2 - 1) / 0.2),
    (0.2, 0.1): (7.0, (8 - 7) / 0.3, (5 - 7) / 0.3),
    (0.5, 0.4): (13.0, (13 - 5) / 0.3, (13 - 8) / 0.3),
    (0.5, -0.1): (6.0, (6 - 3) / 0.3, (8 - 6) / 0.2),
    (0.0, 0.4): (4.0, (5 - 4) / 0.2, (4 - 2) / 0.3),
}


def micro(found):
    return tuple(value * 1e6 for value in found)


def point_id(point):
    return f"{point[0]:g}_{point[1]:g}"


@pytest.mark.parametrize("point", list(OFF_GRID), ids=point_id)
def test_lookup_off_grid(point):
    expected = OFF_GRID[point]
    assert micro(lookup(small_table(), "nmos", *point)) == pytest.approx(expected, rel=1e-12,
                                                                         abs=0)
    assert micro(lookup(small_table(), "pmos", *point)) == pytest.approx(
        tuple(-value for value in expected), rel=1e-12, abs=0)


@pytest.mark.parametrize("point", list(ON_GRID), ids=point_id)
def test_lookup_on_grid(point):
    assert micro(lookup(small_table(), "nmos", *point)) == pytest.approx(ON_GRID[point],
                                                                         rel=1e-12, abs=0)


def test_lookup_every_grid_point():
    table = small_table()
    for row, gate in enumerate(SMALL_GATES):
        for column, drain in enumerate(SMALL_DRAINS):
            current, _, _ = lookup(table, "nmos", gate, drain)
            assert current * 1e6 == pytest.approx(SMALL_UA[row][column], rel=1e-12, abs=0)


def test_lookup_slopes_against_differences():
    """Differences across a small move inside one cell match the slopes."""
    table = small_table()
    gate, drain, move = 0.31, 0.17, 1e-6
    current, by_gate, by_drain = lookup(table, "nmos", gate, drain)
    assert (lookup(table, "nmos", gate + move, drain)[0] - current) / move == pytest.approx(
        by_gate, rel=1e-6)
    assert (lookup(table, "nmos", gate, drain + move)[0] - current) / move == pytest.approx(
        by_drain, rel=1e-6)


# the smallest move that changes the span's ends at these magnitudes
EDGE_MOVE = 1e-12
SPAN = r"the table, which spans {0} 0 to 0\.5 V and {1} -0\.1 to 0\.4 V$"

EDGES = {
    "gate_low": (0.0 - EDGE_MOVE, 0.2, r"-1e-12 V, {1} 0\.2 V"),
    "gate_high": (0.5 + EDGE_MOVE, 0.2, r"0\.5 V, {1} 0\.2 V"),
    "drain_low": (0.3, -0.1 - EDGE_MOVE, r"0\.3 V, {1} -0\.1 V"),
    "drain_high": (0.3, 0.4 + EDGE_MOVE, r"0\.3 V, {1} 0\.4 V"),
    "both_high": (0.6, 0.5, r"0\.6 V, {1} 0\.5 V"),
    "gate_nan": (math.nan, 0.2, r"nan V, {1} 0\.2 V"),
    "drain_nan": (0.3, math.nan, r"0\.3 V, {1} nan V"),
}


@pytest.mark.parametrize("device, names", [("nmos", ("Vgs", "Vds")), ("pmos", ("Vsg", "Vsd"))])
@pytest.mark.parametrize("edge", list(EDGES))
def test_lookup_outside(edge, device, names):
    gate, drain, voltages = EDGES[edge]
    message = f"^{device}: {names[0]} " + (voltages + " is outside " + SPAN).format(*names)
    with pytest.raises(DeviceTableError, match=message):
        lookup(small_table(), device, gate, drain)


@pytest.mark.parametrize("edge", ["gate_low", "gate_high", "drain_low", "drain_high"])
def test_lookup_at_edge(edge):
    gate, drain, _ = EDGES[edge]
    gate = min(max(gate, 0.0), 0.5)
    drain = min(max(drain, -0.1), 0.4)
    assert math.isfinite(lookup(small_table(), "nmos", gate, drain)[0])


def damaged(change):
    table = small_table()
    change(table)
    return table


LOOKUP_DAMAGES = {
    "no_device": (lambda table: table.pop("nmos"), "nmos table lacks 'nmos'"),
    "no_axis": (lambda table: table["nmos"].pop("vds_V"), "nmos table lacks 'vds_V'"),
    "no_current": (lambda table: table["nmos"].pop("id_A"), "nmos table lacks 'id_A'"),
    "missing_row": (lambda table: table["nmos"]["id_A"].pop(),
                    "nmos table has 3 gate and 3 drain voltages and 2 rows"),
    "short_row": (lambda table: table["nmos"]["id_A"][1].pop(),
                  r"nmos table rows 1 and 2 are garbled"),
    "text_value": (lambda table: table["nmos"]["id_A"][2].__setitem__(1, "8u"),
                   r"nmos table rows 1 and 2 are garbled"),
    "nan_value": (lambda table: table["nmos"]["id_A"][2].__setitem__(2, math.nan),
                  r"nmos table cell at Vgs 0\.2 V, Vds 0\.1 V is not finite"),
}


@pytest.mark.parametrize("damage", list(LOOKUP_DAMAGES))
def test_lookup_damaged_table(damage):
    change, message = LOOKUP_DAMAGES[damage]
    with pytest.raises(DeviceTableError, match=f"^{message}"):
        lookup(damaged(change), "nmos", 0.35, 0.3)


def test_lookup_unknown_device():
    with pytest.raises(DeviceTableError, match=r"^no device 'nmos_rvt', only \['nmos', 'pmos'\]"):
        lookup(small_table(), "nmos_rvt", 0.35, 0.3)


# SYNTHETIC DECK OUTPUT
# Id = 100 uA/V (1 + Vgs) Vds is bilinear, so the lookup reproduces it exactly
def bilinear_current(gate, drain):
    return 1e-4 * (1 + gate) * drain


def deck_rows(current=bilinear_current):
    """Swept drain source, gate, drain and current, gate outer, as the deck writes them."""
    return [[drain, gate, drain, current(gate, drain)] for gate in VOLTAGES for drain in VOLTAGES]


def deck_result(nmos=None, pmos=None):
    return {"vectors": {"table_n": nmos if nmos is not None else deck_rows(),
                        "table_p": pmos if pmos is not None else deck_rows(
                            lambda gate, drain: 0.5 * bilinear_current(gate, drain))}}


def test_read_tables_good():
    tables = read_tables(deck_result(), "deck.sp", VDD)
    assert set(tables) == {"nmos", "pmos"}
    for device, gate, drain, current, scale in (("nmos", "vgs_V", "vds_V", "id_A", 1.0),
                                                ("pmos", "vsg_V", "vsd_V", "isd_A", 0.5)):
        table = tables[device]
        assert set(table) == {gate, drain, current}
        for name in (gate, drain):
            assert table[name] == pytest.approx(VOLTAGES, rel=0, abs=1e-12)
            assert table[name][ZERO] == 0.0 and table[name][ON] == VDD
        rows = np.array(table[current])
        assert rows.shape == (POINTS, POINTS)
        expected = scale * bilinear_current(VOLTAGES[:, None], VOLTAGES[None, :])
        assert np.array_equal(rows, expected)


def test_read_tables_then_lookup():
    tables = read_tables(deck_result(), "deck.sp", VDD)
    # the second point lies in the first gate interval and the last drain interval
    for gate, drain in ((0.4235, 0.1563), (-0.5531, 1.2549), (0.6123, -0.1047)):
        current, by_gate, by_drain = lookup(tables, "nmos", gate, drain)
        assert current == pytest.approx(bilinear_current(gate, drain), rel=1e-9, abs=1e-18)
        assert by_gate == pytest.approx(1e-4 * drain, rel=1e-9, abs=1e-15)
        assert by_drain == pytest.approx(1e-4 * (1 + gate), rel=1e-9, abs=0)


def row_of(gate, drain):
    return POINTS * gate + drain


def with_value(gate, drain, column, value):
    def change(rows):
        rows[row_of(gate, drain)][column] = value
        return rows
    return change


def offset_value(gate, drain, column, offset):
    def change(rows):
        rows[row_of(gate, drain)][column] += offset
        return rows
    return change


def copied_row(target, source):
    def change(rows):
        rows[target] = list(rows[source])
        return rows
    return change


def swapped_rows(first, second):
    def change(rows):
        rows[first], rows[second] = rows[second], rows[first]
        return rows
    return change


def swapped_currents(first, second):
    def change(rows):
        rows[first][3], rows[second][3] = rows[second][3], rows[first][3]
        return rows
    return change


def flat_current(drain):
    """The current on the row at gate = VDD held at its value one drain step down."""
    def change(rows):
        rows[row_of(ON, drain)][3] = rows[row_of(ON, drain - 1)][3]
        return rows
    return change


def drain_outer(rows):
    """The same points with the sweeps nested the other way round."""
    return [[drain, gate, drain, bilinear_current(gate, drain)]
            for drain in VOLTAGES for gate in VOLTAGES]


def all_zero_currents(*pairs):
    def change(rows):
        for gate, value in pairs:
            rows[row_of(gate, ZERO)][3] = value
        return rows
    return change


# the largest current is 100 uA/V x 2.26 x 1.26 V, at the top corner
LARGEST_A = 1e-4 * 2.26 * 1.26
ZERO_LIMIT_A = device_table.ZERO_FRACTION * LARGEST_A
TOLERANCE_V = device_table.VOLTAGE_TOLERANCE_V
PAST, INSIDE = 1.01, 0.99

# rise of the current over one drain step on the row at gate = VDD
ON_STEP_A = 1e-4 * (1 + VDD) * STEP_V

# Indices 1, 35, 65, 76 and 130 are -0.546, -0.07, 0.35, 0.504 and 1.26 V. The table has
# 131 x 131 = 17161 rows, 130 x 131 = 17030 without its last gate. The zero limit is
# 1e-6 x 284.76 uA = 2.8476e-10 A, so 1.01 of it is 2.876e-10 A and 3 of it 8.543e-10 A.

GARBLES = {
    "empty": (lambda rows: [], "not 4 columns"),
    "3_columns": (lambda rows: [row[1:] for row in rows], "not 4 columns"),
    "5_columns": (lambda rows: [row + [0.0] for row in rows], "not 4 columns"),
    "missing_row": (lambda rows: rows[:100] + rows[101:], "17160 rows, not 17161"),
    "extra_row": (lambda rows: rows + [list(rows[-1])], "17162 rows, not 17161"),
    "missing_gate": (lambda rows: rows[:-POINTS], "17030 rows, not 17161"),
    "short_row": (lambda rows: rows[:7] + [rows[7][:3]] + rows[8:], "not a table of numbers"),
    "not_a_number": (with_value(30, 40, 3, "1.2.3"), "not a table of numbers"),
    "nan": (with_value(30, 40, 3, math.nan), f"row {row_of(30, 40)} is not finite"),
    "infinite_gate": (with_value(2, 3, 1, -math.inf), f"row {row_of(2, 3)} is not finite"),
    # rows 175 and 176 are on the second gate row, 131 + 44 and 131 + 45
    "repeated_row": (copied_row(176, 175), "row 176 has drain 0.056 V, not 0.07 V"),
    "swapped_rows": (swapped_rows(175, 176), "row 175 has drain 0.07 V, not 0.056 V"),
    "repeated_gate": (lambda rows: rows[:POINTS] + rows[:-POINTS],
                      f"row {POINTS} has gate -0.56 V, not -0.546 V"),
    "drain_outer": (drain_outer, "row 1 has gate -0.546 V, not -0.56 V"),
    "gate_under": (offset_value(30, 7, 1, -PAST * TOLERANCE_V), f"row {row_of(30, 7)} has gate"),
    "gate_over": (offset_value(30, 7, 1, PAST * TOLERANCE_V), f"row {row_of(30, 7)} has gate"),
    "drain_under": (offset_value(30, 7, 2, -PAST * TOLERANCE_V), f"row {row_of(30, 7)} has drain"),
    "drain_over": (offset_value(130, 130, 2, PAST * TOLERANCE_V),
                   f"row {row_of(130, 130)} has drain"),
    "swept_under": (offset_value(0, 0, 0, -PAST * TOLERANCE_V),
                    "row 0 has swept drain"),
    "swept_over": (offset_value(5, 9, 0, PAST * TOLERANCE_V), f"row {row_of(5, 9)} has swept"),
    "zero_over": (with_value(65, ZERO, 3, PAST * ZERO_LIMIT_A),
                  r"current at 0 V drain is 2.876e-10 A at gate 0.35 V, over 1e-06 of "
                  r"0.0002848 A"),
    "zero_under": (with_value(0, ZERO, 3, -PAST * ZERO_LIMIT_A),
                   "current at 0 V drain is -2.876e-10 A at gate -0.56 V"),
    "zero_worst_later": (all_zero_currents((35, 2 * ZERO_LIMIT_A), (65, -3 * ZERO_LIMIT_A)),
                         "current at 0 V drain is -8.543e-10 A at gate 0.35 V"),
    "zero_worst_first": (all_zero_currents((35, -3 * ZERO_LIMIT_A), (65, 2 * ZERO_LIMIT_A)),
                         "current at 0 V drain is -8.543e-10 A at gate -0.07 V"),
    "on_flat_first": (flat_current(1), "current at gate 0.7 V does not rise with drain voltage "
                      "at -0.546 V"),
    "on_flat": (flat_current(65), "current at gate 0.7 V does not rise with drain voltage at "
                "0.35 V"),
    "on_flat_last": (flat_current(130), "current at gate 0.7 V does not rise with drain voltage "
                     "at 1.26 V"),
    "on_swapped": (swapped_currents(row_of(ON, 75), row_of(ON, 76)),
                   "current at gate 0.7 V does not rise with drain voltage at 0.504 V"),
    "on_falling": (offset_value(ON, 76, 3, -PAST * ON_STEP_A),
                   "current at gate 0.7 V does not rise with drain voltage at 0.504 V"),
    "sign": (lambda rows: [row[:3] + [-row[3]] for row in rows],
             "current at gate 0.7 V does not rise with drain voltage at -0.546 V"),
}


def copied_row_current(rows, gate, drain, offset=0.0):
    """A row other than gate = VDD, flat or falling at one drain point, which is allowed."""
    rows[row_of(gate, drain)][3] = rows[row_of(gate, drain - 1)][3] + offset
    return rows


INSIDES = {
    "gate_under": offset_value(30, 7, 1, -INSIDE * TOLERANCE_V),
    "gate_over": offset_value(30, 7, 1, INSIDE * TOLERANCE_V),
    "drain_under": offset_value(30, 7, 2, -INSIDE * TOLERANCE_V),
    "drain_over": offset_value(130, 130, 2, INSIDE * TOLERANCE_V),
    "swept_under": offset_value(0, 0, 0, -INSIDE * TOLERANCE_V),
    "swept_over": offset_value(5, 9, 0, INSIDE * TOLERANCE_V),
    "zero_over": with_value(65, ZERO, 3, INSIDE * ZERO_LIMIT_A),
    "zero_under": with_value(0, ZERO, 3, -INSIDE * ZERO_LIMIT_A),
    "on_rising": offset_value(ON, 76, 3, -INSIDE * ON_STEP_A),
    "below_on_flat": lambda rows: copied_row_current(rows, ON - 1, 65),
    "above_on_falling": lambda rows: copied_row_current(rows, ON + 1, 65, -1e-9),
}


@pytest.mark.parametrize("name", ["table_n", "table_p"])
@pytest.mark.parametrize("garble", list(GARBLES))
def test_read_tables_garbled(garble, name):
    change, message = GARBLES[garble]
    rows = change(deck_rows())
    result = deck_result(**{"nmos" if name == "table_n" else "pmos": rows})
    with pytest.raises(DeviceTableError, match=rf"^deck\.sp {name}: {message}"):
        read_tables(result, "deck.sp", VDD)


@pytest.mark.parametrize("inside", list(INSIDES))
def test_read_tables_just_inside(inside):
    rows = INSIDES[inside](deck_rows())
    tables = read_tables(deck_result(nmos=rows), "deck.sp", VDD)
    assert np.array_equal(np.array(tables["nmos"]["id_A"]).ravel(), np.array(rows)[:, 3])


@pytest.mark.parametrize("sign", [-1.0, 1.0], ids=["negative", "positive"])
def test_read_tables_largest_of_either_sign(sign):
    """The zero limit scales with the largest magnitude, whichever its sign."""
    largest = 1e-3
    limit = device_table.ZERO_FRACTION * largest
    corner = (0, 0) if sign < 0 else (130, 130)
    for fraction, fails in ((INSIDE, False), (PAST, True)):
        rows = with_value(*corner, 3, sign * largest)(deck_rows())
        rows = with_value(20, ZERO, 3, fraction * limit)(rows)
        if fails:
            with pytest.raises(DeviceTableError, match=r"current at 0 V drain is 1\.01e-09 A"):
                read_tables(deck_result(nmos=rows), "deck.sp", VDD)
        else:
            read_tables(deck_result(nmos=rows), "deck.sp", VDD)


@pytest.mark.parametrize("name", ["table_n", "table_p"])
def test_read_tables_missing_vector(name):
    result = deck_result()
    del result["vectors"][name]
    with pytest.raises(DeviceTableError, match=rf"^deck\.sp {name}: vector file is missing$"):
        read_tables(result, "deck.sp", VDD)


def test_read_tables_no_vectors():
    with pytest.raises(DeviceTableError, match=r"^deck\.sp table_n: vector file is missing$"):
        read_tables({}, "deck.sp", VDD)


def test_read_tables_other_vdd():
    """A deck planned for 0.75 V does not read as a 0.7 V table."""
    with pytest.raises(DeviceTableError, match=r"^deck\.sp table_n: row 0 has gate -0\.56 V, "
                                               r"not -0\.6 V"):
        read_tables(deck_result(), "deck.sp", 0.75)


def test_deck_plan(kit, tt_corner):
    stage = trace_output_stage(kit.cdl_netlist, DFF)
    deck = device_table.table_deck(tt_corner, stage)
    assert deck.name == f"tt/device_table/{DFF}"
    assert deck.vectors == ("table_n", "table_p")
    sweeps = re.findall(r"^dc (\w+) (\S+) (\S+) (\S+) (\w+) (\S+) (\S+) (\S+)$", deck.text,
                        re.MULTILINE)
    assert sweeps == [("vdn", "-0.56", "1.26", "0.014", "vgn", "-0.56", "1.26", "0.014"),
                      ("vsd", "-0.56", "1.26", "0.014", "vsg", "-0.56", "1.26", "0.014")]
    assert re.search(r"^N1 dni gn 0 0 nmos_rvt L=2e-08 nfin=3$", deck.text, re.MULTILINE)
    assert re.search(r"^N2 dpi gp vdd vdd pmos_rvt L=2e-08 nfin=3$", deck.text, re.MULTILINE)


# NGSPICE
# The holding sweep runs at the default reltol of 1e-3, and at Vds = 0.126 V its NMOS point lay
# 0.08% above a tight solve, which the table matched, so the rows are held to 0.1%.
HOLDING_FRACTION = 1e-3                # of the holding current at drain VDD
OP_FRACTION, OP_FLOOR_A = 0.01, 1e-7

# (gate, drain) of each device, off the grid in both axes, one with the current reversed
OP_POINTS = {"nmos": [(0.4249, 0.161), (0.4515, -0.1047)],
             "pmos": [(0.3325, 0.623), (0.5925, -0.077)]}

OP_DECK = (Path(__file__).resolve().parent / "cases" / "device_table_op.sp").read_text()


def op_deck(corner, stage):
    """Each point on its own device; the PMOS gate and drain are set from ground."""
    devices, prints, measures = [], [], []
    for index, (vgs, vds) in enumerate(OP_POINTS["nmos"]):
        devices += [f"vgn{index} gn{index} 0 {vgs}", f"vdn{index} dn{index} 0 {vds}",
                    f"Nn{index} dn{index} gn{index} 0 0 nmos_rvt L=20n nfin={stage.nfin_n}"]
        prints += [f"let id_n{index} = -i(vdn{index})", f"print id_n{index}"]
        measures.append(f"id_n{index}")
    for index, (vsg, vsd) in enumerate(OP_POINTS["pmos"]):
        devices += [f"vgp{index} gp{index} 0 {corner.vdd - vsg:.6f}",
                    f"vdp{index} dp{index} 0 {corner.vdd - vsd:.6f}",
                    f"Np{index} dp{index} gp{index} vdd vdd pmos_rvt L=20n nfin={stage.nfin_p}"]
        prints += [f"let isd_p{index} = i(vdp{index})", f"print isd_p{index}"]
        measures.append(f"isd_p{index}")
    text = OP_DECK.format(cell=stage.cell, corner=corner.name, models=corner.models,
                          temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                          devices="\n".join(devices), prints="\n".join(prints))
    return Deck(f"{corner.name}/device_table_op/{stage.cell}", text, includes=(corner.models,),
                measures=tuple(measures))


@pytest.fixture(scope="module")
def table_runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    stage = trace_output_stage(kit.cdl_netlist, DFF)
    table = device_table.table_deck(tt_corner, stage)
    point = op_deck(tt_corner, stage)
    runner = Runner(tmp_path_factory.mktemp("device_table"), kit.osdi, jobs=min(2, spice_share),
                    progress=False, cache=deck_cache)
    table_result, point_result = runner.run([table, point], label="device table")
    print(f"{table.name}: {table_result['seconds']:.2f} s ngspice CPU")
    tables = read_tables(table_result, table.path, tt_corner.vdd)
    return {"stage": stage, "tables": tables, "op": point_result["measures"]}


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
@pytest.mark.parametrize("device, gate, drain, current",
                         [("nmos", "vgs_V", "vds_V", "id_A"), ("pmos", "vsg_V", "vsd_V", "isd_A")])
def test_on_row_against_holding_table(table_runs, tt_corner, device, gate, drain, current):
    stage = table_runs["stage"]
    assert (stage.nfin_n, stage.nfin_p) == (3, 3)
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    holding = model["holding"][device]
    held_voltage = np.array(holding[drain])
    held_current = np.array(holding[current])

    table = table_runs["tables"][device]
    assert table[gate][ON] == tt_corner.vdd
    voltages = np.array(table[drain])
    row = np.array(table[current][ON])
    overlap = (voltages >= held_voltage[0] - 1e-9) & (voltages <= held_voltage[-1] + 1e-9)
    # the holding sweep starts at -0.35 V, table index (0.56 - 0.35) / 0.014 = 15
    assert np.count_nonzero(overlap) == ON - 15 + 1

    # every table point in the overlap is also a holding point
    matches = np.abs(voltages[overlap, None] - held_voltage[None, :]) < 1e-9
    assert np.all(np.count_nonzero(matches, axis=1) == 1)
    reference = held_current[np.argmax(matches, axis=1)]
    # The limit scales with the current at drain VDD, not with the reverse current at
    # -0.35 V, which is larger and would loosen it.
    on_current = abs(reference[-1])
    worst = np.max(np.abs(row[overlap] - reference))
    print(f"{device} at gate VDD: worst {worst:.3g} A, {worst / on_current:.2e} of "
          f"{on_current:.4g} A")
    assert worst <= HOLDING_FRACTION * on_current


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("index", [0, 1])
def test_lookup_against_op(table_runs, device, index):
    gate, drain = OP_POINTS[device][index]
    # Steps are rounded to 1e-9 because 0.3325 V lies exactly 3/4 of a step up and the
    # division alone lands just past 0.75.
    for voltage in (gate, drain):
        steps = round((voltage - LOW_V) / STEP_V, 9)
        assert 0.25 <= steps % 1 <= 0.75, "the point must lie off the grid"
    name = f"id_n{index}" if device == "nmos" else f"isd_p{index}"
    direct = table_runs["op"][name]
    looked_up, _, _ = lookup(table_runs["tables"], device, gate, drain)
    miss = looked_up - direct
    print(f"{device} ({gate}, {drain}) V: lookup {looked_up:.5g} A, .op {direct:.5g} A, "
          f"{miss / direct:+.2e}")
    assert (drain > 0) == (direct > 0)
    assert abs(miss) <= max(OP_FRACTION * abs(direct), OP_FLOOR_A)


# PLANTED FAULT

HERE = "tests/test_device_table.py"
# (0.35, 0.3) sits halfway up its gate interval, where either weight gives the same value
CAUGHT = ({f"{HERE}::test_lookup_off_grid[{point_id(point)}]" for point in OFF_GRID
           if point != (0.35, 0.3)}
          | {f"{HERE}::test_lookup_on_grid[{point_id(point)}]" for point in ON_GRID}
          | {f"{HERE}::test_lookup_against_op[{index}-{device}]" for index in (0, 1)
             for device in ("nmos", "pmos")})


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
def test_gate_weight_fault_caught(tmp_path):
    patch = "device_table_gate_weight.patch"
    tests = [f"{HERE}::{name}" for name in ("test_lookup_off_grid", "test_lookup_on_grid",
                                             "test_lookup_against_op")]
    failed, output = run_with_fault(patch, tests, tmp_path)
    assert failed == CAUGHT, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(CAUGHT), output[-3000:]
