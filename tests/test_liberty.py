import math
import re
from pathlib import Path

import numpy as np
import pytest

from tocsin.cell.liberty import (TABLES, THRESHOLD_ATTRIBUTES, UNIT_ATTRIBUTES, LibertyError,
                                 flop_cell_group, library_group, library_text, read_library,
                                 table_entry, timing_group)
from tocsin.cell.timing import ArcTables
from tocsin.corners import Corner
from tocsin.kit import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
SLEWS_PS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS_FF = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
BANNER = ["Liberty of DFFHQNx1_ASAP7_75t_R at tt, written by tocsin run (tocsin/cli.py)",
          "run 20260101T000000Z-0123abcd: synthetic tables for the writer tests"]
CAPS = {"CLK": {"rise_capacitance": 0.46981, "fall_capacitance": 0.47123},
        "D": {"rise_capacitance": 0.54467, "fall_capacitance": 0.54221}}
AREA = 0.29159


def synthetic_table(offset):
    # every entry differs, so a transposed or mirrored table is caught
    return [[offset + 10.1234 * row + 1.0371 * column + 0.0457 * row * column
             for column in range(len(LOADS_FF))] for row in range(len(SLEWS_PS))]


def written_precision(table):
    return [[float(f"{value:.3f}") for value in row] for row in table]


def synthetic_arcs(**changes):
    arcs = ArcTables(DFF, list(SLEWS_PS), list(LOADS_FF),
                     cell_rise=synthetic_table(40.0), cell_fall=synthetic_table(45.5),
                     rise_transition=synthetic_table(18.25), fall_transition=synthetic_table(19.75))
    for name, value in changes.items():
        setattr(arcs, name, value)
    return arcs


@pytest.fixture(scope="module")
def header():
    # its rise slew thresholds are 20% and 80%, so a writer that ignores the header is caught
    return read_header(CASES / "header_good.lib")


@pytest.fixture(scope="module")
def corner():
    return Corner("tt", "tt", 0.65, 40.0, Path("unused.pm"))


@pytest.fixture(scope="module")
def written(header, corner, tmp_path_factory):
    library = library_group(DFF, corner, header)
    library.groups.append(flop_cell_group(DFF, AREA, CAPS, synthetic_arcs()))
    path = tmp_path_factory.mktemp("lib") / f"{DFF}.lib"
    path.write_text(library_text(library, BANNER))
    return path, read_library(path)


def clock_arc(library, cell=DFF):
    return timing_group(library, cell, "QN", "CLK", "rising_edge")


# ROUND TRIP
def test_first_comment_names_generator_and_run(written):
    text = written[0].read_text()
    comment = text[:text.index("*/")]
    assert text.startswith("/* ")
    assert "written by tocsin run (tocsin/cli.py)" in comment
    assert "run 20260101T000000Z-0123abcd" in comment


def test_header_round_trip(written, header, corner):
    library = written[1]
    assert library.args == [f"tocsin_{DFF}_tt"]
    assert library["delay_model"] == "table_lookup"
    for name in UNIT_ATTRIBUTES + THRESHOLD_ATTRIBUTES:
        assert library[name] == header.attributes[name], name
    assert library["capacitive_load_unit"] == [1, "ff"]
    assert library["slew_lower_threshold_pct_rise"] == 20
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["nom_voltage"] == corner.vdd
    assert library["nom_temperature"] == corner.temp
    assert library.get_attributes("voltage_map") == [["VDD", corner.vdd], ["VSS", 0]]
    assert library["default_operating_conditions"] == "PVT_0P65V_40C"
    assert library["default_max_transition"] == max(header.indices["delay_template_7x7"][0])

    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1 and conditions[0].args == ["PVT_0P65V_40C"]
    assert conditions[0]["voltage"] == corner.vdd
    assert conditions[0]["temperature"] == corner.temp
    assert conditions[0]["process"] == 1

    for name in ("delay_template_7x7", "constraint_template_7x7"):
        template = library.get_group("lu_table_template", name)
        assert list(template.get_array("index_1").flatten()) == header.indices[name][0]
        assert list(template.get_array("index_2").flatten()) == header.indices[name][1]


def test_cell_round_trip(written):
    cell = written[1].get_group("cell", DFF)
    assert cell["area"] == AREA

    state = cell.get_groups("ff")
    assert len(state) == 1 and state[0].args == ["IQ", "IQN"]
    assert state[0]["clocked_on"] == "CLK"
    assert state[0]["next_state"] == "D"

    for name, caps in CAPS.items():
        pin = cell.get_group("pin", name)
        assert pin["direction"] == "input"
        assert pin["rise_capacitance"] == round(caps["rise_capacitance"], 4)
        assert pin["fall_capacitance"] == round(caps["fall_capacitance"], 4)
        assert pin["capacitance"] == round(max(caps.values()), 4)
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    assert cell.get_group("pin", "D")["clock"] is None

    output = cell.get_group("pin", "QN")
    assert output["direction"] == "output"
    assert output["function"] == "IQN"
    assert output["max_capacitance"] == max(LOADS_FF)
    timings = output.get_groups("timing")
    assert len(timings) == 1
    assert timings[0]["related_pin"] == "CLK"
    assert timings[0]["timing_type"] == "rising_edge"


@pytest.mark.parametrize("table", TABLES)
def test_table_round_trip(written, table):
    group = clock_arc(written[1]).get_group(table)
    assert group.args == ["delay_template_7x7"]
    assert list(group.get_array("index_1").flatten()) == SLEWS_PS
    assert list(group.get_array("index_2").flatten()) == LOADS_FF
    assert group.get_array("values").tolist() == written_precision(getattr(synthetic_arcs(), table))


# TABLE LOOKUP
@pytest.mark.parametrize("slew, load, row, column", [(20.0, 11.52, 2, 4), (160.0, 1.44, 5, 1),
                                                     (5.0, 46.08, 0, 6), (320.0, 0.72, 6, 0)])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_table_entry_on_grid(written, table, slew, load, row, column):
    value = table_entry(written[1], DFF, "QN", "CLK", "rising_edge", table, slew, load)
    assert value == written_precision(getattr(synthetic_arcs(), table))[row][column]


@pytest.mark.parametrize("slew, load", [(21.0, 2.88), (20.0, 2.9), (2.88, 20.0), (0.0, 0.0)])
def test_table_entry_off_grid(written, slew, load):
    with pytest.raises(LibertyError, match="not a grid point"):
        table_entry(written[1], DFF, "QN", "CLK", "rising_edge", "cell_rise", slew, load)


@pytest.mark.parametrize("cell, pin, table, message", [
    ("DFFHQNx2_ASAP7_75t_R", "QN", "cell_rise", r"0 cell \(DFFHQNx2_ASAP7_75t_R\) groups"),
    (DFF, "Q", "cell_rise", r"cell DFFHQNx1_ASAP7_75t_R: 0 pin \(Q\) groups"),
    (DFF, "QN", "rise_constraint", r"rising_edge arc from CLK: 0 rise_constraint groups"),
])
def test_table_entry_missing_group(written, cell, pin, table, message):
    with pytest.raises(LibertyError, match=message):
        table_entry(written[1], cell, pin, "CLK", "rising_edge", table, 20.0, 2.88)


# TIMING GROUP SELECTION
ORDERS = ["arcs_clock_first.lib", "arcs_clock_last.lib"]


@pytest.mark.parametrize("case", ORDERS)
@pytest.mark.parametrize("related_pin, timing_type, rise, fall", [
    ("CLK", "rising_edge", 56.8, 51.4),
    ("CLK", "three_state_enable", 71.8, 73.4),
    ("D", "rising_edge", 86.2, 88.7),
])
def test_arc_selected_by_pin_and_type(case, related_pin, timing_type, rise, fall):
    library = read_library(CASES / case)
    arc = (library, DFF, "QN", related_pin, timing_type)
    assert table_entry(*arc, "cell_rise", 20.0, 2.88) == rise
    assert table_entry(*arc, "cell_fall", 20.0, 2.88) == fall


@pytest.mark.parametrize("case", ORDERS)
@pytest.mark.parametrize("related_pin, timing_type", [
    ("CLK", "falling_edge"), ("SE", "rising_edge"), ("D", "three_state_enable"),
])
def test_missing_arc_fails(case, related_pin, timing_type):
    library = read_library(CASES / case)
    message = (f"cell {DFF} pin QN: 0 timing groups with related_pin {related_pin} "
               f"and timing_type {timing_type}, not one")
    with pytest.raises(LibertyError, match=re.escape(message)):
        table_entry(library, DFF, "QN", related_pin, timing_type, "cell_rise", 20.0, 2.88)


def test_repeated_arc_fails():
    library = read_library(CASES / "arcs_repeated.lib")
    with pytest.raises(LibertyError, match=f"cell {DFF} pin QN: 2 timing groups"):
        table_entry(library, DFF, "QN", "CLK", "rising_edge", "cell_rise", 20.0, 2.88)


def test_repeated_timing_type_fails():
    library = read_library(CASES / "arcs_repeated.lib")
    with pytest.raises(LibertyError, match="DFFHQNx3_ASAP7_75t_R pin QN: 0 timing groups"):
        table_entry(library, "DFFHQNx3_ASAP7_75t_R", "QN", "CLK", "rising_edge", "cell_rise",
                    20.0, 2.88)


# BAD TABLES
def nan_at(row, column):
    table = synthetic_table(40.0)
    table[row][column] = math.nan
    return table


@pytest.mark.parametrize("name, rows", [
    ("cell_rise", nan_at(3, 4)),
    ("fall_transition", nan_at(0, 0)),
    ("cell_fall", synthetic_table(40.0)[:6]),
    ("rise_transition", [row[:6] for row in synthetic_table(40.0)]),
    ("cell_rise", [row + [99.0] for row in synthetic_table(40.0)]),
    ("cell_fall", synthetic_table(40.0)[:6] + [[1.0, 2.0]]),
    ("fall_transition", []),
])
def test_bad_table_raises(name, rows):
    with pytest.raises(ValueError):
        flop_cell_group(DFF, AREA, CAPS, synthetic_arcs(**{name: rows}))


# COMMITTED LIBRARIES
COMMITTED = sorted((ROOT / "lib" / "tt").glob("*.lib"))


def test_committed_libraries_present():
    assert [path.stem for path in COMMITTED] == ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"]


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: path.stem)
def test_committed_library_tables(kit, path):
    slews, loads = read_header(kit.header_file).indices["delay_template_7x7"]
    text = path.read_text()
    assert re.match(r"/\* Liberty of \w+ at tt .*, written by tocsin run \(tocsin/cli\.py\)\n"
                    r"   run \d{8}T\d{6}Z-[0-9a-f]{8}(-[0-9a-f]{8})?: ", text)

    library = read_library(path)
    template = library.get_group("lu_table_template", "delay_template_7x7")
    assert list(template.get_array("index_1").flatten()) == slews
    assert list(template.get_array("index_2").flatten()) == loads

    timing = clock_arc(library, path.stem)
    for table in TABLES:
        group = timing.get_group(table)
        assert list(group.get_array("index_1").flatten()) == slews
        assert list(group.get_array("index_2").flatten()) == loads
        values = group.get_array("values")
        assert values.shape == (7, 7)
        assert np.all(values > 0), table
        assert np.all(np.diff(values, axis=1) > 0), f"{table} does not rise with load"
