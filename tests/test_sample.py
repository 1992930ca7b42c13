import json
import re
from pathlib import Path

import numpy as np
import pytest

from tocsin.cell.liberty import TABLES, read_library, table_entry
from tocsin.cell.timing import (FLOPS, CharacterisationError, GridPart, Window, arc_tables,
                                grid_parts, sample_indices)
from tocsin.kit import read_header, write_cell_netlist
from tocsin.stage.buffer import BufferError, compare_models

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
WINDOW = Window(probes=((0.72e-15, 60e-12), (46.08e-15, 400e-12)))


# SUB-GRID INDICES
@pytest.mark.parametrize("count, expected", [(7, (0, 3, 6)), (3, (0, 1, 2)), (4, (0, 2, 3)),
                                             (8, (0, 4, 7))])
def test_sample_indices(count, expected):
    assert sample_indices(count) == expected


def test_sample_indices_need_three():
    with pytest.raises(CharacterisationError, match="2 values"):
        sample_indices(2)


# DECKS OF THE SUB-GRID
@pytest.fixture(scope="module")
def parts(kit, tt_corner, tmp_path_factory):
    netlist = write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("sample") / "netlist")
    header = read_header(kit.header_file)
    return {sample: grid_parts(kit, tt_corner, DFF, netlist, header, WINDOW, sample)
            for sample in (False, True)}


def test_sample_runs_nine_points_in_three_decks(parts):
    found = [(part.slew_index, part.load_indices) for part in parts[True]]
    assert found == [(0, (0, 3, 6)), (3, (0, 3, 6)), (6, (0, 3, 6))]
    assert [part.deck.transients for part in parts[True]] == [3, 3, 3]
    assert all(part.deck.name.endswith("_sample") for part in parts[True])


def test_full_grid_covers_every_point_once(parts):
    points = [(part.slew_index, load) for part in parts[False] for load in part.load_indices]
    assert sorted(points) == [(slew, load) for slew in range(7) for load in range(7)]
    assert len(parts[False]) == 10


def test_sample_decks_are_the_full_runs_own(parts):
    full = {part.deck.name: part.deck.text for part in parts[False]}
    for part in parts[True]:
        assert full[part.deck.name] == part.deck.text


def test_sub_grid_loads_in_the_sample_deck(parts, kit):
    _, loads_ff = read_header(kit.header_file).indices["delay_template_7x7"]
    deck = parts[True][1].deck
    written = re.findall(r"^alterparam cl=(\S+)$", deck.text, re.MULTILINE)
    assert [float(value) * 1e15 for value in written] == pytest.approx(
        [loads_ff[0], loads_ff[3], loads_ff[6]], rel=1e-6)


# TABLES FROM PARTS
def made_up_result(slew_index, load_indices):
    """Measures of a row whose delay encodes its grid point, so a misplaced value is caught."""
    measures = {}
    for position, load_index in enumerate(load_indices):
        delay = (10 * slew_index + load_index + 1) * 1e-12
        measures.update({f"start_{position}": 0.0, f"end_rise_{position}": 0.7,
                         f"end_fall_{position}": 0.0, f"cq_rise_{position}": delay,
                         f"cq_fall_{position}": delay + 0.5e-12,
                         f"tr_rise_{position}": delay + 0.25e-12,
                         f"tr_fall_{position}": delay + 0.75e-12})
    return {"measures": measures}


def made_up_parts(groups):
    return [GridPart(type("Deck", (), {"path": Path(f"row_{slew}_{len(loads)}.sp")})(), slew, loads)
            for slew, loads in groups]


GROUPS = ([(slew, (0, 3, 6)) for slew in (0, 3, 6)]
          + [(slew, (1, 2, 4, 5)) for slew in (0, 3, 6)]
          + [(slew, tuple(range(7))) for slew in (1, 2, 4, 5)])


@pytest.mark.parametrize("order", [1, -1], ids=["deck order", "reversed"])
@pytest.mark.parametrize("sample", [False, True], ids=["grid", "sub-grid"])
def test_arc_tables_place_every_value(kit, order, sample):
    header = read_header(kit.header_file)
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    groups = GROUPS[::order]
    tables = arc_tables(DFF, header, made_up_parts(groups),
                        [made_up_result(*group) for group in groups], 0.7, sample=sample)
    chosen = (0, 3, 6) if sample else tuple(range(7))
    assert tables.slews_ps == [slews_ps[index] for index in chosen]
    assert tables.loads_ff == [loads_ff[index] for index in chosen]
    assert np.array(tables.cell_rise) == pytest.approx(
        np.array([[10 * slew + load + 1 for load in chosen] for slew in chosen]), abs=1e-9)
    assert np.array(tables.fall_transition) == pytest.approx(
        np.array([[10 * slew + load + 1.75 for load in chosen] for slew in chosen]), abs=1e-9)


def test_arc_tables_refuse_a_point_given_twice(kit):
    header = read_header(kit.header_file)
    groups = GROUPS + [(3, (3,))]
    with pytest.raises(CharacterisationError, match="slew index 3, load index 3 is given twice"):
        arc_tables(DFF, header, made_up_parts(groups), [made_up_result(*g) for g in groups], 0.7)


def test_arc_tables_refuse_a_missing_point(kit):
    header = read_header(kit.header_file)
    groups = GROUPS[:4] + GROUPS[5:]
    with pytest.raises(CharacterisationError, match=r"slew index 3, load indices \[1, 2, 4, 5\]"):
        arc_tables(DFF, header, made_up_parts(groups), [made_up_result(*g) for g in groups], 0.7)


def test_sub_grid_from_the_sample_decks_alone(kit):
    header = read_header(kit.header_file)
    groups = GROUPS[:3]
    tables = arc_tables(DFF, header, made_up_parts(groups), [made_up_result(*g) for g in groups],
                        0.7, sample=True)
    assert np.array(tables.cell_fall) == pytest.approx(
        np.array([[10 * slew + load + 1.5 for load in (0, 3, 6)] for slew in (0, 3, 6)]),
        abs=1e-9)


# COMMITTED SAMPLE LIBRARIES
SAMPLE_LIBS = sorted((ROOT / "lib" / "sample" / "tt").glob("*.lib"))
TABLE_TEXT = re.compile(r'(\w+) \(delay_template_7x7\) \{\s*'
                        r'index_1 \(\s*\\?\s*"([^"]*)"\s*\\?\s*\);\s*'
                        r'index_2 \(\s*\\?\s*"([^"]*)"\s*\\?\s*\);\s*'
                        r'values \(((?:\s*\\?\s*"[^"]*",?)+)\s*\\?\s*\);')
CAP_TEXT = re.compile(r"pin \((\w+)\) \{(.*?)\n    \}", re.DOTALL)


def sample_tables(text):
    """Tables of a one-cell library read straight from its text: name to (index_1, index_2,
    rows)."""
    found = {}
    for name, first, second, rows in TABLE_TEXT.findall(text):
        if name in found:
            raise ValueError(f"table {name} twice")
        found[name] = ([float(value) for value in first.split(",")],
                       [float(value) for value in second.split(",")],
                       [[float(value) for value in row.split(",")]
                        for row in re.findall(r'"([^"]*)"', rows)])
    return found


def sub_grid_misses(sample_text, full_path, cell):
    """Every table entry and pin capacitance of a sample library that differs from the full
    library's at the same grid point."""
    library = read_library(full_path)
    flop = FLOPS[cell]
    timing_type = "rising_edge" if flop.clock_edge == "rise" else "falling_edge"
    tables = sample_tables(sample_text)
    misses = [f"no {name}" for name in TABLES if name not in tables]
    for name, (slews, loads, rows) in tables.items():
        if [len(slews), len(loads), len(rows)] != [3, 3, 3]:
            misses.append(f"{name} is not 3 by 3")
            continue
        for slew, row in zip(slews, rows):
            for load, value in zip(loads, row):
                full = table_entry(library, cell, flop.output, flop.clock, timing_type, name,
                                   slew, load)
                if value != full:
                    misses.append(f"{name} at {slew:g} ps, {load:g} fF: {value} against {full}")
    full_text = Path(full_path).read_text()
    for pin, body in CAP_TEXT.findall(sample_text):
        capacitances = re.findall(r"^\s*(\w*capacitance) : ([0-9.]+);", body, re.MULTILINE)
        full_body = dict(CAP_TEXT.findall(full_text))[pin]
        if capacitances != re.findall(r"^\s*(\w*capacitance) : ([0-9.]+);", full_body,
                                      re.MULTILINE):
            misses.append(f"pin {pin} capacitances differ")
    return misses


def test_sample_libraries_present():
    assert [path.stem for path in SAMPLE_LIBS] == ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"]


@pytest.mark.parametrize("path", SAMPLE_LIBS, ids=lambda path: path.stem)
def test_sample_library_equals_full_library(kit, path):
    slews_ps, loads_ff = read_header(kit.header_file).indices["delay_template_7x7"]
    text = path.read_text()
    assert text.startswith(f"/* Liberty (CI sample, first, middle and last index of each axis) "
                           f"of {path.stem} at tt")
    tables = sample_tables(text)
    assert sorted(tables) == sorted(TABLES)
    for slews, loads, _ in tables.values():
        assert slews == [slews_ps[0], slews_ps[3], slews_ps[6]]
        assert loads == [loads_ff[0], loads_ff[3], loads_ff[6]]
    assert sub_grid_misses(text, ROOT / "lib" / "tt" / path.name, path.stem) == []


@pytest.mark.parametrize("change", ["value", "capacitance"])
def test_sample_comparison_bites(change):
    path = SAMPLE_LIBS[0]
    text = path.read_text()
    if change == "value":
        first = re.search(r'values \(\s*\\?\s*"([0-9.]+)', text)
        planted = text[:first.start(1)] + f"{float(first.group(1)) + 0.001:.3f}" \
            + text[first.end(1):]
    else:
        first = re.search(r"rise_capacitance : ([0-9.]+);", text)
        planted = text[:first.start(1)] + f"{float(first.group(1)) + 0.0001:.4f}" \
            + text[first.end(1):]
    assert planted != text
    assert len(sub_grid_misses(planted, ROOT / "lib" / "tt" / path.name, path.stem)) == 1


# SAMPLE MODELS AGAINST FULL MODELS
def model_pair(tmp_path, full, built):
    paths = []
    for name, model in (("committed", full), ("built", built)):
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps(model))
    return paths


FULL = {"cell": DFF, "lists": ["training", "held-out"], "cout_hold": {"low_fF": 0.3},
        "verdicts": {"overshoot": {"fall": {"ratio": 0.07}},
                     "glitch": {"low": {"ratio": 0.24}},
                     "switching": {"rise": {"ratio": 0.65}}}}


def test_training_model_held_to_the_full_model(tmp_path):
    built = json.loads(json.dumps(FULL))
    built["lists"] = ["training"]
    del built["verdicts"]["glitch"], built["verdicts"]["switching"]
    assert compare_models(*model_pair(tmp_path, FULL, built)) == []

    built["cout_hold"]["low_fF"] = 0.31
    assert compare_models(*model_pair(tmp_path, FULL, built)) == [
        "cout_hold.low_fF: committed 0.3, rebuilt 0.31"]


def test_training_model_keeps_every_other_figure(tmp_path):
    built = json.loads(json.dumps(FULL))
    built["lists"] = ["training"]
    del built["verdicts"]["glitch"], built["verdicts"]["switching"], built["cout_hold"]
    with pytest.raises(BufferError, match="hold different figures: cout_hold.low_fF"):
        compare_models(*model_pair(tmp_path, FULL, built))


@pytest.mark.parametrize("lists", [None, ["held-out"], ["training", "held-out", "more"]])
def test_models_of_other_lists_refused(tmp_path, lists):
    built = json.loads(json.dumps(FULL))
    built["lists"] = lists
    with pytest.raises(BufferError, match="from the lists"):
        compare_models(*model_pair(tmp_path, FULL, built))


def test_full_model_not_held_to_a_training_model(tmp_path):
    built = json.loads(json.dumps(FULL))
    built["lists"] = ["training"]
    with pytest.raises(BufferError, match="from the lists"):
        compare_models(*model_pair(tmp_path, built, FULL))
