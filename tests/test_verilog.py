import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tocsin.cell.liberty import (LibertyError, flop_cell_group, library_group, library_text,
                                 parse_library, read_library, table_entry, timing_group)
from tocsin.cell.timing import FLOPS, ArcTables, Flop
from tocsin.cell.verilog import SPECIFY_LOAD_FF, SPECIFY_SLEW_PS, flop_model
from tocsin.corners import Corner
from tocsin.kit import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
CELLS = ["DFFHQNx1_ASAP7_75t_R"]
SPECIFY = re.compile(r"^\s*\((posedge|negedge) (\w+) => \((\w+) ([+-]): (\w+)\)\) = "
                     r"\((\d+\.\d{3}), (\d+\.\d{3})\);$", re.MULTILINE)


def specify_paths(text):
    paths = SPECIFY.findall(text)
    assert len(paths) == 1, "expected exactly one specify path"
    edge, clock, output, polarity, data, rise, fall = paths[0]
    return {"edge": edge, "clock": clock, "output": output, "polarity": polarity, "data": data,
            "rise": float(rise), "fall": float(fall)}


# COMMITTED MODELS
@pytest.mark.parametrize("cell", CELLS)
def test_specify_equals_liberty(cell):
    library = read_library(ROOT / "lib" / "tt" / f"{cell}.lib")
    path = specify_paths((ROOT / "verilog" / "tt" / f"{cell}.v").read_text())

    for sense in ("rise", "fall"):
        entry = table_entry(library, cell, "QN", "CLK", "rising_edge", f"cell_{sense}",
                            SPECIFY_SLEW_PS, SPECIFY_LOAD_FF)
        assert path[sense] == float(f"{entry:.3f}"), sense
    assert (path["edge"], path["clock"], path["output"], path["data"]) == \
        ("posedge", "CLK", "QN", "D")


def test_specify_point_is_on_the_grid(kit):
    slews, loads = read_header(kit.header_file).indices["delay_template_7x7"]
    assert (SPECIFY_SLEW_PS, SPECIFY_LOAD_FF) == (20.0, 2.88)
    assert SPECIFY_SLEW_PS in slews and SPECIFY_LOAD_FF in loads


# SYNTHETIC LIBRARY
def synthetic_library(folder):
    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

    def table(offset):
        return [[offset + 7.0 * row + 1.5 * column for column in range(7)] for row in range(7)]

    # 20 ps and 2.88 fF sit at row 2, column 2: cell_rise 57.0 there, cell_fall 74.5
    arcs = ArcTables(DFF, slews, loads, cell_rise=table(40.0), cell_fall=table(57.5),
                     rise_transition=table(20.0), fall_transition=table(21.0))
    caps = {pin: {"rise_capacitance": 0.5, "fall_capacitance": 0.5} for pin in ("CLK", "D")}
    library = library_group(DFF, Corner("tt", "tt", 0.7, 25.0, Path("unused.pm")),
                            read_header(CASES / "header_good.lib"))
    library.groups.append(flop_cell_group(DFF, 0.2916, caps, arcs))
    return parse_library(library_text(library, ["synthetic tables"]))


@pytest.mark.parametrize("flop, timing_type, edge, polarity, value", [
    (FLOPS[DFF], "rising_edge", "posedge", "-", "~stored"),
    (Flop("CLK", "D", "QN", "fall", False), "falling_edge", "negedge", "+", "stored"),
], ids=["rising_inverting", "falling_plain"])
def test_flop_model(tmp_path, monkeypatch, flop, timing_type, edge, polarity, value):
    monkeypatch.setitem(FLOPS, DFF, flop)
    library = synthetic_library(tmp_path)
    assert timing_group(library, DFF, "QN", "CLK", timing_type)["timing_type"] == timing_type
    text, delays = flop_model(library, DFF, ["first line", "second line"])
    path = specify_paths(text)

    assert (path["rise"], path["fall"]) == (57.0, 74.5)
    assert delays == {"cell_rise": 57.0, "cell_fall": 74.5}
    assert path["edge"] == edge
    assert path["polarity"] == polarity
    assert f"always @({edge} CLK)" in text
    assert f"assign QN = {value};" in text
    assert text.startswith("// first line\n// second line\n`timescale 1ps/1fs\n")


# The clock arc sits first in one case and last in the other, beside a three_state_enable arc
# from CLK and a rising_edge arc from D.
@pytest.mark.parametrize("case", ["arcs_clock_first.lib", "arcs_clock_last.lib"])
def test_flop_model_reads_clock_arc(case):
    text, delays = flop_model(read_library(CASES / case), DFF, ["case"])
    assert delays == {"cell_rise": 56.8, "cell_fall": 51.4}
    assert (specify_paths(text)["rise"], specify_paths(text)["fall"]) == (56.8, 51.4)


def test_flop_model_without_clock_arc(monkeypatch):
    monkeypatch.setitem(FLOPS, DFF, Flop("CLK", "D", "QN", "fall", True))
    with pytest.raises(LibertyError, match="related_pin CLK and timing_type falling_edge"):
        flop_model(read_library(CASES / "arcs_clock_first.lib"), DFF, ["case"])


# ICARUS
def test_icarus_specify_delays(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    model = ROOT / "verilog" / "tt" / f"{DFF}.v"
    delays = specify_paths(model.read_text())
    compiled = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-gspecify", "-o", str(compiled),
                            str(CASES / "dffhqnx1_specify_tb.v"), str(model)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0 and not (build.stdout + build.stderr).strip(), build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    lines = run.stdout.splitlines()
    assert lines[-1] == "done"
    edges = [int(line.split()[1]) for line in lines if line.startswith("edge ")]
    changes = [(line.split()[1], int(line.split()[2])) for line in lines if line.startswith("qn ")]
    assert len(edges) == 3
    assert [level for level, _ in changes] == ["0", "1", "0"]

    # the first edge leaves x, so the rise and the fall are read at the second and third
    for edge, (_, time), sense in zip(edges[1:], changes[1:], ("rise", "fall")):
        assert abs(time - edge - delays[sense] * 1000) <= 1, sense
