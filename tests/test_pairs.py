import csv
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tocsin.kit import CELLS, read_header, trace_output_stage, write_cell_netlist
from tocsin.spice import Runner
from tocsin.stage import device_table
from tocsin.xtalk import delay, glitch, nets, pairs, switch
from tocsin.xtalk.pairs import main_xtalk, read_pairs

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "pairs.csv"
DFF = "DFFHQNx1_ASAP7_75t_R"
ICG = "ICGx1_ASAP7_75t_R"
COLUMNS = "cell, corner, form, layer, length_um, share, slew_ps, driver_ohm, held, edge, aggressor"
SPAN = "the span of the training and held-out points"

# made up and far apart, so a row given the other level's figure moves its peak
COUT_HOLD = {"low_fF": 0.2, "high_fF": 0.6}


def error_line(capsys):
    """The one line on stderr; more lines or a traceback fail."""
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def sample_lines():
    return SAMPLE.read_text().splitlines()


def edited(line, **values):
    """A sample line with some of its columns replaced."""
    header = sample_lines()[0].split(",")
    fields = line.split(",")
    for name, value in values.items():
        fields[header.index(name)] = value
    return ",".join(fields)


def write_pairs(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def read_output(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture
def root(tmp_path):
    """Committed DFFHQNx1 model and Liberty at tt, the model given a cout_hold."""
    folder = tmp_path / "root"
    (folder / "models" / "tt").mkdir(parents=True)
    (folder / "lib" / "tt").mkdir(parents=True)
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    model["cout_hold"] = dict(COUT_HOLD)
    (folder / "models" / "tt" / f"{DFF}.json").write_text(json.dumps(model))
    shutil.copy(ROOT / "lib" / "tt" / f"{DFF}.lib", folder / "lib" / "tt")
    return folder


def edit_model(root, change):
    path = root / "models" / "tt" / f"{DFF}.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))
    return path


# BAD INPUT
def bad_row(**values):
    return lambda lines: [lines[0], lines[1], edited(lines[2], **values), lines[3]]


BAD_FILES = {
    "unknown column": (
        lambda lines: [lines[0] + ",colour"] + [line + ",red" for line in lines[1:]],
        f"line 1: unknown column 'colour'; columns: {COLUMNS}"),
    "missing column": (
        lambda lines: [line.rsplit(",", 1)[0] for line in lines],
        "line 1: no column held, nor edge and aggressor"),
    "repeated column": (
        lambda lines: [lines[0] + ",held"] + [line + ",low" for line in lines[1:]],
        "line 1: column held given twice"),
    "empty": (lambda lines: [], "no header row"),
    "header only": (lambda lines: lines[:1], "no pairs after the header"),
    "unknown cell": (bad_row(cell="NOCELL"),
                     f"row 2 (line 3), cell: 'NOCELL' is not one of {', '.join(glitch.HOLD_PINS)}"),
    "unknown corner": (bad_row(corner="ff"),
                       "row 2 (line 3), corner: no corner named 'ff'; corners: tt, tt_0p50"),
    "corner not built": (bad_row(corner="tt_0p50"),
                         "row 2 (line 3), corner: corner tt_0p50 is not built yet; built: tt"),
    "unknown form": (bad_row(form="lc"), "row 2 (line 3), form: 'lc' is not one of pi, rc"),
    "unknown layer": (bad_row(layer="M5"), "row 2 (line 3), layer: 'M5' is not one of M2, M3"),
    "unknown held": (bad_row(held="mid"), "row 2 (line 3), held: 'mid' is not low or high"),
    "held not supported": (
        bad_row(cell=ICG),
        f"row 2 (line 3), held: {ICG}: no input state is known that holds its output high"),
    "missing value": (bad_row(share=""), "row 2 (line 3), share: no value"),
    "short row": (lambda lines: [lines[0], lines[1], lines[2].rsplit(",", 1)[0], lines[3]],
                  "row 2 (line 3), held: no value"),
    "long row": (lambda lines: [lines[0], lines[1], lines[2] + ",x", lines[3]],
                 "row 2 (line 3): 10 values for 9 columns"),
    "garbled number": (bad_row(length_um="7O"),
                       "row 2 (line 3), length_um: '7O' is not a number"),
    "nan": (bad_row(share="nan"), "row 2 (line 3), share: 'nan' is not a finite number"),
    "infinite": (bad_row(driver_ohm="inf"),
                 "row 2 (line 3), driver_ohm: 'inf' is not a finite number"),
    "length over": (bad_row(length_um="200.001"),
                    f"row 2 (line 3), length_um: 200.001 is outside 20 to 200, {SPAN}"),
    "length under": (bad_row(length_um="19.999"),
                     f"row 2 (line 3), length_um: 19.999 is outside 20 to 200, {SPAN}"),
    "share over": (bad_row(share="0.7501"),
                   f"row 2 (line 3), share: 0.7501 is outside 0.2 to 0.75, {SPAN}"),
    "share under": (bad_row(share="0.1999"),
                    f"row 2 (line 3), share: 0.1999 is outside 0.2 to 0.75, {SPAN}"),
    "zero slew": (bad_row(slew_ps="0"), "row 2 (line 3), slew_ps: 0 is not above 0"),
    "negative driver": (bad_row(driver_ohm="-600"),
                        "row 2 (line 3), driver_ohm: -600 is not above 0"),
    "blank line": (lambda lines: [lines[0], lines[1], "", edited(lines[2], form="lc"), lines[3]],
                   "row 2 (line 4), form: 'lc' is not one of pi, rc"),
}


def test_pairs_file_not_text(capsys, tmp_path):
    path = tmp_path / "pairs.csv"
    path.write_bytes(SAMPLE.read_bytes().replace(b"low", b"l\xffw", 1))
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1) == 1
    assert error_line(capsys) == f"tocsin: {path}: not UTF-8 text"
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("kind", ["missing", "folder"])
def test_pairs_file_unreadable(capsys, tmp_path, kind):
    path = tmp_path / "pairs.csv"
    if kind == "folder":
        path.mkdir()
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1) == 1
    reason = "No such file or directory" if kind == "missing" else "Is a directory"
    assert error_line(capsys) == f"tocsin: {path}: {reason}"
    assert not (tmp_path / "out.csv").exists()


def test_spans_include_their_limits(tmp_path):
    lines = sample_lines()
    path = write_pairs(tmp_path / "pairs.csv", [
        lines[0],
        edited(lines[1], length_um="20", share="0.75"),
        edited(lines[2], length_um="200", share="0.2"),
    ])
    header, found = read_pairs(path, {"tt": list(CELLS)})

    assert header == lines[0].split(",")
    assert [(pair.row, pair.line, pair.held) for pair in found] == [(1, 2, "low"), (2, 3, "high")]
    assert [pair.point for pair in found] == [
        nets.Point("rc", "M2", 20, 0.75, 30, 600),
        nets.Point("rc", "M3", 200, 0.2, 20, 400),
    ]


# MODEL AND LIBERTY
def drop(*keys):
    def change(model):
        for key in keys[:-1]:
            model = model[key]
        del model[keys[-1]]
    return change


def setting(value, *keys):
    def change(model):
        for key in keys[:-1]:
            model = model[key]
        model[keys[-1]] = value
    return change


def unsorted_nmos(model):
    table = model["holding"]["nmos"]
    table["vds_V"][3], table["vds_V"][4] = table["vds_V"][4], table["vds_V"][3]


MODEL_FAULTS = {
    "no cout_hold": (drop("cout_hold"), "no key cout_hold"),
    "no high cout_hold": (drop("cout_hold", "high_fF"), "no key cout_hold.high_fF"),
    "negative cout_hold": (setting(-1, "cout_hold", "low_fF"),
                           "cout_hold.low_fF is -1, not a positive number"),
    "text cout_hold": (setting("0.2", "cout_hold", "low_fF"),
                       "cout_hold.low_fF is '0.2', not a positive number"),
    "no nmos table": (drop("holding", "nmos"), "no key holding.nmos"),
    "unsorted nmos table": (unsorted_nmos,
                            "holding.nmos is not a rising list vds_V with one id_A for each"),
    "short pmos current": (lambda model: model["holding"]["pmos"]["isd_A"].pop(),
                           "holding.pmos is not a rising list vsd_V with one isd_A for each"),
    "no ron": (drop("ron"), "no key ron"),
    "no simulated pmos ron": (drop("ron", "simulated", "ron_p_ohm"),
                              "no key ron.simulated.ron_p_ohm"),
    "zero ron": (setting(0, "ron", "simulated", "ron_n_ohm"),
                 "RON of the nmos is 0, not a positive number"),
}


@pytest.mark.parametrize("case", MODEL_FAULTS)
def test_bad_model(kit, capsys, tmp_path, root, case):
    change, message = MODEL_FAULTS[case]
    model = edit_model(root, change)
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:3])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == f"tocsin: {model}: {message}"
    assert not out.exists()


def test_model_not_found_or_garbled(kit, capsys, tmp_path, root):
    lines = sample_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], edited(lines[1], cell=ICG)])
    model = root / "models" / "tt" / f"{ICG}.json"
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=root) == 1
    assert error_line(capsys) == f"tocsin: {model}: model not found"

    model.write_text("{")
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=root) == 1
    assert error_line(capsys) == (f"tocsin: {model}: does not parse as JSON (Expecting property "
                                  "name enclosed in double quotes: line 1 column 2 (char 1))")
    assert not (tmp_path / "out.csv").exists()


def test_bad_liberty(kit, capsys, tmp_path, root):
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:2])
    lib = root / "lib" / "tt" / f"{DFF}.lib"
    text = lib.read_text()
    stripped = re.sub(r"(pin \(D\) \{.*?)\n\s*capacitance : \S+;", r"\1", text, count=1,
                      flags=re.DOTALL)
    assert stripped != text
    lib.write_text(stripped)
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=root) == 1
    assert error_line(capsys) == (f"tocsin: {lib}: no positive capacitance of pin D of {DFF}")

    lib.write_text(text[:len(text) // 2])
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=root) == 1
    assert error_line(capsys).startswith(f"tocsin: {lib}: does not parse (")

    lib.unlink()
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=root) == 1
    assert error_line(capsys) == f"tocsin: {lib}: Liberty not found"
    assert not (tmp_path / "out.csv").exists()


def test_victim_off_the_holding_table(kit, capsys, tmp_path, root):
    # The high row is predicted first and the low row then fails, so nothing may be written
    def narrow(model):
        table = model["holding"]["nmos"]
        kept = [index for index, value in enumerate(table["vds_V"]) if value <= 0.05]
        for key in ("vds_V", "id_A"):
            table[key] = [table[key][index] for index in kept]

    edit_model(root, narrow)
    lines = sample_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[2], lines[1]])
    out = tmp_path / "predicted.csv"
    out.write_text("earlier\n")

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert re.fullmatch(rf"tocsin: {re.escape(str(path))}: row 2 \(line 3\): nmos holding "
                        rf"table spans \S+ V to 0\.0\d+ V, the victim needs 0\.\d{{4}} V",
                        error_line(capsys))
    assert out.read_text() == "earlier\n"
    assert sorted(tmp_path.iterdir()) == [path, out, root]


# OUTPUT
def test_target_is_a_folder(kit, capsys, tmp_path, root):
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:2])
    out = tmp_path / "predicted.csv"
    (out / "inside").mkdir(parents=True)

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == f"tocsin: {out}: is a folder, not a file"
    assert [item.name for item in out.iterdir()] == ["inside"]
    assert sorted(tmp_path.iterdir()) == [path, out, root]


def test_failed_write_leaves_no_file(kit, capsys, monkeypatch, tmp_path, root):
    # past the early check, the rename onto the folder is what fails
    monkeypatch.setattr(pairs, "check_target", lambda path: None)
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:2])
    out = tmp_path / "predicted.csv"
    out.mkdir()

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == f"tocsin: {out}: Is a directory"
    assert list(out.iterdir()) == []
    assert sorted(tmp_path.iterdir()) == [path, out, root]


def test_target_folder_missing(kit, capsys, tmp_path, root):
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:2])
    out = tmp_path / "nofolder" / "predicted.csv"
    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == f"tocsin: {out}: folder {out.parent} not found"
    assert sorted(tmp_path.iterdir()) == [path, root]


def far_load_f(lib):
    """D pin capacitance read from the Liberty text, in F (capacitive_load_unit is 1 fF)."""
    text = lib.read_text()
    assert re.search(r"capacitive_load_unit \(1, ?ff\);", text)
    pin = re.search(r"pin \(D\) \{[^}]*?\bcapacitance : (\S+);", text)
    return float(pin.group(1)) * 1e-15


def test_predicted_columns(kit, tt_corner, tmp_path, root):
    lines = sample_lines()
    header = "held,cell,corner,form,layer,length_um,share,slew_ps,driver_ohm"
    order = header.split(",")

    def reordered(line):
        values = dict(zip(lines[0].split(","), line.split(",")))
        return ",".join(values[name] for name in order)

    path = write_pairs(tmp_path / "pairs.csv", [header, reordered(lines[1]), reordered(lines[2])])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 0
    assert out.read_text().splitlines()[0] == (header + ",predicted_peak_pct_vdd,"
                                               "predicted_width_ps")
    rows = read_output(out)
    assert [row["held"] for row in rows] == ["low", "high"]
    assert [reordered(line) for line in lines[1:3]] == [
        ",".join(row[name] for name in order) for row in rows]
    assert not (tmp_path / "build").exists()

    model = json.loads((root / "models" / "tt" / f"{DFF}.json").read_text())
    layers = nets.read_layers(kit.setrc_file, read_header(kit.header_file))
    far = far_load_f(root / "lib" / "tt" / f"{DFF}.lib")
    vdd = tt_corner.vdd
    for row in rows:
        held = row["held"]
        point = nets.Point(row["form"], row["layer"], float(row["length_um"]),
                           float(row["share"]), float(row["slew_ps"]), float(row["driver_ohm"]))
        hold = glitch.holding_current(model, held, vdd)
        stop = glitch.window(point, layers, far, glitch.window_resistance(model, held))
        expected = glitch.predicted_glitch(point, layers, far, COUT_HOLD[f"{held}_fF"] * 1e-15,
                                          hold, held, vdd, stop)
        for name in ("peak_pct_vdd", "width_ps"):
            written = row[f"predicted_{name}"]
            assert len(written.replace("-", "").replace(".", "").lstrip("0")) <= 6, written
            assert float(written) == pytest.approx(expected[name], rel=1e-5, abs=0), (held, name)
    assert float(rows[0]["predicted_peak_pct_vdd"]) > 0 > float(rows[1]["predicted_peak_pct_vdd"])


# REFERENCE
class MadeUpRunner:
    """Stands in for ngspice: each transient's far end leaves its rail by slew_ps mV and is
    back below half of that 2 * slew_ps later."""
    decks = []

    def __init__(self, build, osdi, jobs=None, progress=True):
        pass

    def run(self, decks, label="decks"):
        MadeUpRunner.decks = list(decks)
        results = []
        for deck in decks:
            held = deck.name.rsplit("/", 1)[1].split("_")[0]
            rail, sign = (0.0, 1) if held == "low" else (0.7, -1)
            slews = [float(value) for value in re.findall(r"^alterparam tr=(\S+)$", deck.text,
                                                          re.MULTILINE)]
            measures = {}
            for index, slew in enumerate(slews):
                measures.update({f"far0_{index}": rail, f"end_{index}": rail,
                                 f"peak_{index}": rail + sign * slew * 1e9,
                                 f"up_{index}": 50e-12, f"down_{index}": 50e-12 + 2 * slew})
            results.append({"measures": measures})
        return results


def test_reference_columns(kit, tt_corner, monkeypatch, tmp_path, root):
    monkeypatch.setattr(pairs, "Runner", MadeUpRunner)
    lines = sample_lines()
    # the last row repeats the first, so it shares its deck and transient
    path = write_pairs(tmp_path / "pairs.csv", lines + [edited(lines[1], slew_ps="45"),
                                                        lines[1]])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, True, tmp_path / "build", 1, kit=kit, root=root) == 0
    assert sorted(deck.name.rsplit("/", 1)[1] for deck in MadeUpRunner.decks) == [
        "high_rc", "low_pi", "low_rc"]
    assert sum(deck.transients for deck in MadeUpRunner.decks) == 4

    assert out.read_text().splitlines()[0].endswith(
        ",held,predicted_peak_pct_vdd,predicted_width_ps,reference_peak_pct_vdd,"
        "reference_width_ps,peak_error_pct_vdd,width_error_ps")
    rows = read_output(out)
    assert [row["slew_ps"] for row in rows] == ["30", "20", "60", "45", "30"]
    for row in rows:
        slew = float(row["slew_ps"])
        sign = 1 if row["held"] == "low" else -1
        reference_peak = sign * slew * 1e-3 / tt_corner.vdd * 100
        assert float(row["reference_peak_pct_vdd"]) == pytest.approx(reference_peak, rel=1e-5, abs=0)
        assert float(row["reference_width_ps"]) == pytest.approx(2 * slew, rel=1e-5, abs=0)
        predicted_peak = float(row["predicted_peak_pct_vdd"])
        predicted_width = float(row["predicted_width_ps"])
        assert float(row["peak_error_pct_vdd"]) == pytest.approx(
            predicted_peak - reference_peak, rel=1e-4, abs=0)
        assert float(row["width_error_ps"]) == pytest.approx(predicted_width - 2 * slew,
                                                             rel=1e-4, abs=0)
    assert rows[0] == rows[4]


@pytest.mark.xdist_group("xtalk_reference")
@pytest.mark.spice
def test_reference_on_one_pair(kit, tt_corner, tmp_path, root, deck_cache, spice_share):
    # cout_hold from our own ngspice run in place of the made-up one
    netlist = write_cell_netlist(kit, DFF, tmp_path / "netlist")
    runner = Runner(tmp_path / "build", kit.osdi, jobs=min(2, spice_share), progress=False,
                    cache=deck_cache)
    decks = [glitch.cout_hold_deck(kit, tt_corner, DFF, netlist, held) for held in glitch.HELD]
    couts = {f"{held}_fF": glitch.read_cout_hold(result, deck.path) * 1e15
             for held, deck, result in zip(glitch.HELD, decks, runner.run(decks))}
    edit_model(root, setting(couts, "cout_hold"))

    lines = sample_lines()
    row = "DFFHQNx1_ASAP7_75t_R,tt,rc,M2,70,0.4,30,600,low"
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], row])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, True, tmp_path / "build", 2, kit=kit, root=root) == 0
    (found,) = read_output(out)
    print("cout_hold", couts, {name: found[name] for name in pairs.PREDICTED + pairs.REFERENCE})
    reference_peak = float(found["reference_peak_pct_vdd"])
    error = float(found["peak_error_pct_vdd"])
    assert reference_peak > 0
    assert error == pytest.approx(float(found["predicted_peak_pct_vdd"]) - reference_peak,
                                  abs=1e-4)
    assert abs(error) < 3.0
    assert math.isfinite(float(found["width_error_ps"]))


# SWITCHING ROWS
SWITCH_SAMPLE = ROOT / "tests" / "cases" / "pairs_switching.csv"
# the sample with its falling row on DHLx2, whose falling switching model passes at tt
PASSING_SAMPLE = ROOT / "tests" / "cases" / "pairs_switching_passing.csv"
MISSED_SAMPLE = ROOT / "tests" / "cases" / "pairs_switching_missed.csv"
DFF3 = "DFFHQNx3_ASAP7_75t_R"
LATCH = "DHLx2_ASAP7_75t_R"
SWITCHING_CELLS = ", ".join(delay.SWITCHING)
WITH_HELD = "given with held; a row gives held (glitch) or edge and aggressor (switching)"

# Made up, and unlike for the two edges, so a row given the other edge's stage moves its delay
STAGES = {"rise": {"input_start_ps": 15.0, "input_length_ps": 45.0, "input_ohm": 5000.0,
                   "gate_fF": 0.32},
          "fall": {"input_start_ps": 10.0, "input_length_ps": 65.0, "input_ohm": 8000.0,
                   "gate_fF": 0.33}}
DEVICE_OHM = {"nmos": 3000.0, "pmos": 4000.0}
# made up, above the Cgd of DHLx2's 6/6 fin stage (0.23 fF)
LATCH_COUT_HOLD = {"low_fF": 0.5, "high_fF": 0.9}
COUT_HOLDS = {DFF: COUT_HOLD, LATCH: LATCH_COUT_HOLD}


def made_up_tables(vdd):
    """Each device a resistor scaled by how far its gate is on. The axes hold 0 V and VDD, so
    bilinear lookup reads the made-up law exactly."""
    axis = [step * vdd / 10 for step in range(-3, 14)]
    on = [min(max(gate / vdd, 0.0), 1.0) for gate in axis]
    tables = {}
    for device, (gate, drain, current) in (("nmos", ("vgs_V", "vds_V", "id_A")),
                                            ("pmos", ("vsg_V", "vsd_V", "isd_A"))):
        tables[device] = {gate: axis, drain: axis,
                          current: [[share * value / DEVICE_OHM[device] for value in axis]
                                    for share in on]}
    return tables


@pytest.fixture
def switching_root(root, tt_corner):
    """The root's model given made-up device tables and stage inputs, and beside it the
    committed DHLx2 model given the same and a made-up cout_hold."""
    entry = {"tables": made_up_tables(tt_corner.vdd)}
    entry.update({edge: dict(stage) for edge, stage in STAGES.items()})
    edit_model(root, setting(entry, "switching"))
    latch = json.loads((ROOT / "models" / "tt" / f"{LATCH}.json").read_text())
    latch.update(switching=entry, cout_hold=dict(LATCH_COUT_HOLD))
    (root / "models" / "tt" / f"{LATCH}.json").write_text(json.dumps(latch))
    return root


def switch_lines():
    return SWITCH_SAMPLE.read_text().splitlines()


def passing_lines():
    return PASSING_SAMPLE.read_text().splitlines()


def switch_edited(line, **values):
    header = switch_lines()[0].split(",")
    fields = line.split(",")
    for name, value in values.items():
        fields[header.index(name)] = value
    return ",".join(fields)


def without_column(name):
    def edit(lines):
        index = lines[0].split(",").index(name)
        return [",".join(field for place, field in enumerate(line.split(",")) if place != index)
                for line in lines]
    return edit


def switch_row(**values):
    return lambda lines: [lines[0], lines[1], switch_edited(lines[2], **values), lines[3]]


SWITCH_BAD_FILES = {
    "edge column alone": (without_column("aggressor"),
                          "line 1: column edge without column aggressor"),
    "aggressor column alone": (without_column("edge"),
                               "line 1: column aggressor without column edge"),
    "route columns only": (
        lambda lines: [",".join(line.split(",")[:8]) for line in lines],
        "line 1: no column held, nor edge and aggressor"),
    "aggressor with no edge": (switch_row(edge=""),
                               "row 2 (line 3), edge: no value, which a row with aggressor needs"),
    "edge with no aggressor": (switch_row(aggressor=""),
                               "row 2 (line 3), aggressor: no value, which a row with edge needs"),
    "held and edge": (switch_row(held="high"), f"row 2 (line 3), edge: {WITH_HELD}"),
    "held and aggressor": (switch_row(held="high", edge=""),
                           f"row 2 (line 3), aggressor: {WITH_HELD}"),
    "neither kind": (switch_row(edge="", aggressor=""),
                     "row 2 (line 3), held: no value, nor edge and aggressor"),
    "neither kind, no held column": (
        lambda lines: without_column("held")(
            [lines[0], lines[2], switch_edited(lines[3], edge="", aggressor="")]),
        "row 2 (line 3), edge: no value"),
    "unknown edge": (switch_row(edge="up"), "row 2 (line 3), edge: 'up' is not rise or fall"),
    "unknown aggressor": (switch_row(aggressor="along"),
                          "row 2 (line 3), aggressor: 'along' is not one of quiet, against, with"),
    "no switching set-up": (
        switch_row(cell=ICG),
        f"row 2 (line 3), cell: '{ICG}' has no switching set-up; cells with one: "
        f"{SWITCHING_CELLS}"),
    "switching corner not built": (
        switch_row(corner="tt_0p50"),
        "row 2 (line 3), corner: corner tt_0p50 is not built yet; built: tt"),
    "switching length over": (
        switch_row(length_um="200.001"),
        f"row 2 (line 3), length_um: 200.001 is outside 20 to 200, {SPAN}"),
    "switching share under": (
        switch_row(share="0.1999"),
        f"row 2 (line 3), share: 0.1999 is outside 0.2 to 0.75, {SPAN}"),
}


BAD_CASES = {**{case: (sample_lines, *found) for case, found in BAD_FILES.items()},
             **{case: (switch_lines, *found) for case, found in SWITCH_BAD_FILES.items()}}


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_pairs_file(monkeypatch, capsys, tmp_path, case):
    lines, edit, message = BAD_CASES[case]
    path = write_pairs(tmp_path / "pairs.csv", edit(lines()))
    out = tmp_path / "predicted.csv"
    out.write_text("earlier\n")

    # with no kit variables, Kit() would fail first if it ran first
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    code = main_xtalk(path, out, False, tmp_path / "build", 1, root=tmp_path / "root")

    assert code == 1
    assert error_line(capsys) == f"tocsin: {path}: {message}"
    assert sorted(tmp_path.iterdir()) == [path, out]
    assert out.read_text() == "earlier\n"


def test_mixed_file_read(tmp_path):
    lines = switch_lines()
    # a glitch row may stop after held, and a switching file needs no held column
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[1].rstrip(","), *lines[2:]])
    header, found = read_pairs(path, {"tt": list(CELLS)})
    assert header == lines[0].split(",")
    assert [(pair.row, pair.line, pair.held, pair.edge, pair.aggressor) for pair in found] == [
        (1, 2, "low", "", ""), (2, 3, "", "rise", "quiet"), (3, 4, "", "fall", "against"),
        (4, 5, "", "rise", "with")]
    assert found[2].point == nets.Point("pi", "M3", 100, 0.3, 20, 400)

    switching_only = without_column("held")(lines[:1] + lines[2:])
    header, found = read_pairs(write_pairs(tmp_path / "switching.csv", switching_only),
                               {"tt": list(CELLS)})
    assert "held" not in header
    assert [(pair.held, pair.edge, pair.aggressor) for pair in found] == [
        ("", "rise", "quiet"), ("", "fall", "against"), ("", "rise", "with")]


def test_switching_row_without_switching_model(kit, capsys, tmp_path, root):
    model = edit_model(root, lambda model: model.pop("switching", None))
    lines = switch_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[1], lines[2]])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == (f"tocsin: {path}: row 2 (line 3): {DFF} has no switching "
                                  f"model at tt, {model} has no key switching")
    assert not out.exists()


def ragged_nmos(model):
    model["switching"]["tables"]["nmos"]["id_A"][4].pop()


def unsorted_pmos(model):
    axis = model["switching"]["tables"]["pmos"]["vsd_V"]
    axis[2], axis[3] = axis[3], axis[2]


BAD_TABLE = ("switching.tables: {} device table is not rising {} and {} with one finite {} for "
             "each pair")
SWITCH_MODEL_FAULTS = {
    "no rise entry": (drop("switching", "rise"), "no key switching.rise"),
    "fit stopped": (setting({"error": "no quiet run"}, "switching", "rise"),
                    "switching.rise holds no stage input, its fit stopped: no quiet run"),
    "no input resistance": (
        drop("switching", "rise", "input_ohm"),
        "switching.rise: the model has no fitted switching stage input ('input_ohm')"),
    "zero ramp": (setting(0, "switching", "rise", "input_length_ps"),
                  "switching.rise is not a stage input with a start and a positive length, "
                  "resistance and gate capacitance"),
    "no tables": (drop("switching", "tables"), "no key switching.tables"),
    "no pmos table": (drop("switching", "tables", "pmos"),
                      "switching.tables: pmos device table lacks vsg_V, vsd_V, isd_A"),
    "ragged nmos table": (ragged_nmos, BAD_TABLE.format("nmos", "vgs_V", "vds_V", "id_A")),
    "unsorted pmos table": (unsorted_pmos, BAD_TABLE.format("pmos", "vsg_V", "vsd_V", "isd_A")),
    "null row": (setting(None, "switching", "tables", "nmos", "id_A", 3),
                 BAD_TABLE.format("nmos", "vgs_V", "vds_V", "id_A")),
    "no rise cgd": (drop("waveform", "rise", "cgd_fF"), "no key waveform.rise.cgd_fF"),
    "no printed rise rout": (drop("waveform", "rise", "printed", "rout_ohm"),
                             "no key waveform.rise.printed.rout_ohm"),
    "zero printed rise cout": (setting(0, "waveform", "rise", "printed", "cout_fF"),
                               "waveform.rise.printed.cout_fF is 0, not a positive number"),
    "no rise verdict": (drop("verdicts", "switching", "rise"), "no key verdicts.switching.rise"),
    "negative high cout_hold": (setting(-1, "cout_hold", "high_fF"),
                                "cout_hold.high_fF is -1, not a positive number"),
}


@pytest.mark.parametrize("case", SWITCH_MODEL_FAULTS)
def test_bad_switching_model(kit, capsys, tmp_path, switching_root, case):
    change, message = SWITCH_MODEL_FAULTS[case]
    model = edit_model(switching_root, change)
    lines = switch_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[2]])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 1
    assert error_line(capsys) == f"tocsin: {model}: {message}"
    assert not out.exists()


def test_switching_prediction_fails_on_its_row(kit, capsys, tmp_path, switching_root):
    # Cgd above the rise edge's cout_hold is refused by the prediction, so only rise rows fail
    edit_model(switching_root, setting(0.7, "waveform", "rise", "cgd_fF"))
    lines = switch_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[1], lines[2]])
    assert main_xtalk(path, tmp_path / "out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 1
    assert re.fullmatch(rf"tocsin: {re.escape(str(path))}: row 2 \(line 3\): rc M2 40 um, .*: "
                        r"Cgd 7e-16 F must lie between 0 and cout_hold 6e-16 F",
                        error_line(capsys))
    assert not (tmp_path / "out.csv").exists()


def test_switching_predicted_delay(kit, tt_corner, tmp_path, switching_root):
    lines = switch_lines()
    rows = [lines[2], switch_edited(lines[2], cell=LATCH, edge="fall", form="pi", layer="M3")]
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], *rows])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 0
    assert out.read_text().splitlines()[0] == (lines[0] + ",predicted_delay_ps,"
                                               "predicted_change_ps,predicted_offset_ps")
    found = read_output(out)
    assert [row["edge"] for row in found] == ["rise", "fall"]

    # the stage, Cgd, cout_hold and window of each edge read from the model here
    layers = nets.read_layers(kit.setrc_file, read_header(kit.header_file))
    far = far_load_f(switching_root / "lib" / "tt" / f"{DFF}.lib")
    tables = made_up_tables(tt_corner.vdd)
    delays = []
    for row in found:
        edge = row["edge"]
        model = json.loads((switching_root / "models" / "tt" / f"{row['cell']}.json").read_text())
        point = nets.Point(row["form"], row["layer"], float(row["length_um"]),
                           float(row["share"]), float(row["slew_ps"]), float(row["driver_ohm"]))
        given = STAGES[edge]
        stage = {"start_s": delay.CLOCK_HALF_S + given["input_start_ps"] * 1e-12,
                 "length_s": given["input_length_ps"] * 1e-12, "ohm": given["input_ohm"],
                 "gate_f": given["gate_fF"] * 1e-15}
        level, device = ("high", "p") if edge == "rise" else ("low", "n")
        ron = model["ron"]["simulated"][f"ron_{device}_ohm"]
        stop = (glitch.window(point, layers, far, ron) + delay.CLOCK_LEAD_S
                + delay.CLOCK_TO_OUTPUT_S)
        _, arrival = switch.predicted_arrivals(
            point, layers, far, COUT_HOLDS[row["cell"]][f"{level}_fF"] * 1e-15,
            model["waveform"][edge]["cgd_fF"] * 1e-15, tables, stage, edge, "quiet", None,
            tt_corner.vdd, stop)
        delays.append((arrival - delay.CLOCK_HALF_S) * 1e12)
        assert float(row["predicted_delay_ps"]) == pytest.approx(delays[-1], rel=1e-5, abs=0)
        assert row["predicted_change_ps"] == row["predicted_offset_ps"] == ""
    assert abs(delays[0] - delays[1]) > 1


# A made-up arrival in place of the solve: the far end arrives half a ps a um of route after
# the end of the stage's input ramp. An aggressor against moves it 8 ps later at 30 ps before
# the quiet arrival and one with it 6 ps earlier at 45 ps before, each falling off by 0.2 ps a
# ps, so each search keeps an offset of its sweep.
PREDICTED_CHANGE = {"against": (-30.0, 8.0), "with": (-45.0, -6.0)}
# The made-up runner's far end: 50 ps plus twice the aggressor's slew after the clock, moved
# 7 ps later at 15 ps before by an aggressor against and 5 ps earlier at 30 ps before by one with
SIMULATED_CHANGE = {"against": (-15.0, 7.0), "with": (-30.0, -5.0)}


def bump_s(offset_s, quiet_s, change):
    at_ps, height_ps = change
    size = max(0.0, abs(height_ps) - 0.2 * abs((offset_s - quiet_s) * 1e12 - at_ps))
    return math.copysign(size, height_ps) * 1e-12


def made_up_arrival(task):
    _, stage, point, aggressor, offset_s = task
    quiet = stage["start_s"] + stage["length_s"] + point.length_um * 0.5e-12
    if aggressor == "quiet":
        return quiet
    return quiet + bump_s(offset_s, quiet, PREDICTED_CHANGE[aggressor])


class SwitchingRunner:
    """Stands in for ngspice on switching decks as SIMULATED_CHANGE says, and on glitch decks
    as MadeUpRunner does; cases lists (deck, aggressor) of every switching transient, and
    batches the deck names of each run."""
    cases = []
    batches = []

    def __init__(self, build, osdi, jobs=None, progress=True):
        pass

    def run(self, decks, label="decks"):
        SwitchingRunner.batches.append([deck.name for deck in decks])
        return [self.switching(deck) if "/xtalk_delay/" in deck.name
                else MadeUpRunner(None, None).run([deck])[0] for deck in decks]

    def switching(self, deck):
        edge, form = deck.name.rsplit("/", 1)[1].split("_")[:2]
        vdd = 0.7
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        values = {name: [float(value) for value in
                         re.findall(rf"^alterparam {name}=(\S+)$", deck.text, re.MULTILINE)]
                  for name in ("tr", "afrom", "ato", "astart")}
        measures = {}
        for index, (slew, low, high, ramp) in enumerate(zip(*values.values())):
            quiet = delay.CLOCK_HALF_S + 50e-12 + 2 * slew
            if low == high:
                aggressor, far = "quiet", quiet
            else:
                aggressor = "against" if high == start else "with"
                far = quiet + bump_s(ramp + slew / 2, quiet, SIMULATED_CHANGE[aggressor])
            SwitchingRunner.cases.append((f"{edge}_{form}", slew, aggressor))
            measures.update({f"far0_{index}": start, f"clk_{index}": delay.CLOCK_HALF_S,
                             f"pin_{index}": far - 1e-12, f"far_{index}": far,
                             f"end_{index}": end, f"inhi_{index}": far - 20e-12,
                             f"inlo_{index}": far - 10e-12})
            if aggressor == "quiet":
                measures.update({f"settle_{index}": far + 300e-12, f"peak_{index}": end})
        return {"measures": measures}


def test_switching_search_columns(kit, monkeypatch, tmp_path, switching_root):
    monkeypatch.setattr(switch, "far_arrival", made_up_arrival)
    lines = passing_lines()
    path = write_pairs(tmp_path / "pairs.csv", lines)
    out = tmp_path / "predicted.csv"
    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 0
    assert out.read_text().splitlines()[0] == (lines[0] + "," + ",".join(pairs.PREDICTED)
                                               + ",predicted_delay_ps,predicted_change_ps,"
                                               "predicted_offset_ps")
    glitch, *switching = read_output(out)

    # the glitch row as a file of glitch rows gives it
    alone = write_pairs(tmp_path / "glitch.csv", [",".join(lines[0].split(",")[:9]),
                                                  lines[1].rstrip(",")])
    assert main_xtalk(alone, tmp_path / "glitch_out.csv", False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 0
    (expected,) = read_output(tmp_path / "glitch_out.csv")
    assert {name: glitch[name] for name in pairs.PREDICTED} == {
        name: expected[name] for name in pairs.PREDICTED}
    assert [glitch[name] for name in pairs.SWITCH_PREDICTED] == ["", "", ""]

    for row in switching:
        assert [row[name] for name in pairs.PREDICTED] == ["", ""]
        stage = STAGES[row["edge"]]
        delay = (stage["input_start_ps"] + stage["input_length_ps"]
                 + float(row["length_um"]) / 2)
        assert float(row["predicted_delay_ps"]) == pytest.approx(delay, rel=1e-5, abs=0)
    assert [row["predicted_change_ps"] for row in switching[:1]] == [""]
    assert [row["predicted_offset_ps"] for row in switching[:1]] == [""]
    for row, kind in zip(switching[1:], ("against", "with")):
        offset, change = PREDICTED_CHANGE[kind]
        assert float(row["predicted_change_ps"]) == pytest.approx(change, abs=1e-4)
        assert float(row["predicted_offset_ps"]) == pytest.approx(offset, abs=1e-4)


def test_switching_reference_columns(kit, monkeypatch, tmp_path, switching_root):
    monkeypatch.setattr(switch, "far_arrival", made_up_arrival)
    monkeypatch.setattr(pairs, "Runner", SwitchingRunner)
    SwitchingRunner.cases = []
    SwitchingRunner.batches = []
    lines = passing_lines()
    # the last row shares the quiet run of the against row before it
    rows = lines[1:] + [switch_edited(lines[3], aggressor="quiet")]
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], *rows])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, True, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 0
    assert out.read_text().splitlines()[0] == ",".join(
        [lines[0], *pairs.PREDICTED, *pairs.SWITCH_PREDICTED, *pairs.REFERENCE,
         "reference_delay_ps,reference_change_ps,reference_offset_ps,delay_error_ps,"
         "change_error_ps"])
    glitch, *switching = read_output(out)
    assert [glitch[name] for name in pairs.SWITCH_PREDICTED + pairs.SWITCH_REFERENCE] == [""] * 8
    assert float(glitch["reference_width_ps"]) == pytest.approx(60, rel=1e-5, abs=0)

    # one quiet run a route, and only the searches the rows ask for
    quiet = [case for case in SwitchingRunner.cases if case[2] == "quiet"]
    assert sorted(quiet) == [("fall_pi", 20e-12, "quiet"), ("rise_rc", 20e-12, "quiet"),
                             ("rise_rc", 30e-12, "quiet")]
    assert {case for case in SwitchingRunner.cases if case[2] != "quiet"} == {
        ("fall_pi", 20e-12, "against"), ("rise_rc", 30e-12, "with")}

    # each deck of a batch has a name of its own, the offset decks by kind, point and round
    offsets = [name for batch in SwitchingRunner.batches for name in batch
               if "/xtalk_delay/" in name and "_round" in name]
    assert offsets and all(len(set(batch)) == len(batch) for batch in SwitchingRunner.batches)
    assert {re.sub(r"_\d+_round\d+$", "", name.rsplit("/", 1)[1]) for name in offsets} == {
        "fall_pi_against", "rise_rc_with"}

    for row, kind in zip(switching, ("quiet", "against", "with", "quiet")):
        assert [row[name] for name in pairs.PREDICTED + pairs.REFERENCE] == [""] * 6
        reference = 50 + 2 * float(row["slew_ps"])
        stage = STAGES[row["edge"]]
        predicted = (stage["input_start_ps"] + stage["input_length_ps"]
                     + float(row["length_um"]) / 2)
        assert float(row["reference_delay_ps"]) == pytest.approx(reference, abs=1e-4)
        assert float(row["delay_error_ps"]) == pytest.approx(predicted - reference, abs=1e-4)
        names = ("reference_change_ps", "reference_offset_ps", "change_error_ps")
        if kind == "quiet":
            assert [row[name] for name in names] == ["", "", ""]
            continue
        offset, change = SIMULATED_CHANGE[kind]
        assert float(row["reference_change_ps"]) == pytest.approx(change, abs=1e-2)
        assert float(row["reference_offset_ps"]) == pytest.approx(offset, abs=1e-2)
        assert float(row["change_error_ps"]) == pytest.approx(
            PREDICTED_CHANGE[kind][1] - change, abs=1e-2)


def test_switching_reference_fails_on_its_row(kit, capsys, monkeypatch, tmp_path,
                                              switching_root):
    # the made-up runner's far end never returns after a late aggressor against
    monkeypatch.setattr(switch, "far_arrival", made_up_arrival)
    monkeypatch.setattr(pairs, "Runner", SwitchingRunner)
    monkeypatch.setitem(SIMULATED_CHANGE, "against", (60.0, 1000.0))
    lines = passing_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[2], lines[3]])
    out = tmp_path / "predicted.csv"
    assert main_xtalk(path, out, True, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 1
    assert re.fullmatch(rf"tocsin: {re.escape(str(path))}: row 2 \(line 3\): {LATCH} fall, "
                        r"pi M3 100 um, .*: push-out: the far end still moves .*",
                        error_line(capsys))
    assert not out.exists()


class OffRailRunner(SwitchingRunner):
    """Puts every switching far end 0.1 V off its rail at t = 0."""

    def switching(self, deck):
        result = super().switching(deck)
        for name in result["measures"]:
            if name.startswith("far0_"):
                result["measures"][name] += 0.1
        return result


def test_switching_reference_fails_on_its_rows(kit, capsys, monkeypatch, tmp_path,
                                               switching_root):
    # both quiet rise rows share one set of runs, so the quiet deck's failure names both
    monkeypatch.setattr(switch, "far_arrival", made_up_arrival)
    monkeypatch.setattr(pairs, "Runner", OffRailRunner)
    lines = switch_lines()
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], lines[2],
                                                switch_edited(lines[4], aggressor="quiet")])
    assert main_xtalk(path, tmp_path / "out.csv", True, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 1
    assert re.fullmatch(rf"tocsin: {re.escape(str(path))}: rows 1, 2 \(lines 2, 3\): \S+: "
                        r"rc M2 40 um, .*, quiet aggressor: far end at 0\.1000 V at t = 0, off "
                        r"its 0 V rail", error_line(capsys))
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
def test_switching_row_end_to_end(kit, tt_corner, tmp_path, root, deck_cache):
    # the device tables from our own ngspice run, and the committed model's cout_hold
    runner = Runner(tmp_path / "build", kit.osdi, jobs=2, progress=False, cache=deck_cache)
    deck = device_table.table_deck(tt_corner, trace_output_stage(kit.cdl_netlist, DFF))
    (result,) = runner.run([deck])
    tables = switch.stored_tables(device_table.read_tables(result, deck.path,
                                                                 tt_corner.vdd))
    committed = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    edit_model(root, setting(committed["cout_hold"], "cout_hold"))
    # Test input: the rise stage input that a run of switch.edge_figures fitted on the
    # training list with these tables and the committed model (RMS change error 0.26 ps), rounded
    rise = {"input_start_ps": 5.023, "input_length_ps": 45.30, "input_ohm": 25557.0,
            "gate_fF": 0.324037}
    edit_model(root, setting({"tables": tables, "rise": rise}, "switching"))

    lines = switch_lines()
    row = "DFFHQNx1_ASAP7_75t_R,tt,rc,M2,20,0.6,10,200,,rise,quiet"
    path = write_pairs(tmp_path / "pairs.csv", [lines[0], row])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, True, tmp_path / "build", 2, kit=kit, root=root) == 0
    (found,) = read_output(out)
    print({name: found[name] for name in pairs.SWITCH_PREDICTED + pairs.SWITCH_REFERENCE})
    predicted, reference = (float(found[f"{side}_delay_ps"]) for side in ("predicted", "reference"))
    assert reference > 0
    assert float(found["delay_error_ps"]) == pytest.approx(predicted - reference, abs=1e-3)
    assert abs(predicted - reference) <= max(0.05 * reference, 2.0)
    assert found["reference_change_ps"] == found["change_error_ps"] == ""


# VERDICTS
def reported_miss(cell, edge):
    """The worst held-out ratio of a cell's table model on an output edge in the committed
    report, as printed, and the spec row it falls on."""
    text = (ROOT / "reports" / "xtalk.tt.md").read_text()
    found = re.search(rf"^\| {cell} \| {edge} \| held-out \| table \| [^|]+ \| ([\d.]+) \| "
                      r"([\d.]+) \| ([\d.]+) \|", text, re.MULTILINE)
    assert found, (cell, edge)
    delay, pushout, speedup = (float(value) for value in found.groups())
    return max(found.groups(), key=float), ("xtalk_delay" if delay > max(pushout, speedup)
                                            else "xtalk_delta")


def nothing_runs(monkeypatch):
    def refused(*args, **kwargs):
        raise AssertionError("a prediction or deck ran before the rows were refused")

    monkeypatch.setattr(pairs, "Runner", refused)
    monkeypatch.setattr(switch, "far_arrival", refused)
    monkeypatch.setattr(glitch, "predicted_glitch", refused)


def committed_miss(cell, edge):
    """The phrase of a committed switching verdict that misses, its ratio held to the
    report's."""
    found = json.loads((ROOT / "models" / "tt" / f"{cell}.json").read_text())
    verdict = found["verdicts"]["switching"][edge]
    ratio, row = reported_miss(cell, edge)
    assert float(ratio) > 1
    assert verdict["passes"] is False
    assert f"{verdict['ratio']:.2f}" == ratio
    name = {"rise": "rising", "fall": "falling"}[edge]
    return (f"{cell} at tt: its {name} switching model misses its held-out list at ratio "
            f"{ratio} ({row}, bound 1)")


@pytest.mark.parametrize("reference", [False, True])
def test_committed_misses_refused(kit, capsys, monkeypatch, tmp_path, reference):
    # DFFHQNx1 misses on the speed-up of rc M2 20 um at share 0.6 falling, and DFFHQNx3 on
    # 20 um at share 0.75 both ways; its second row, rising, passes
    nothing_runs(monkeypatch)
    out = tmp_path / "predicted.csv"
    assert main_xtalk(MISSED_SAMPLE, out, reference, tmp_path / "build", 1, kit=kit,
                      root=ROOT) == 1
    assert error_line(capsys) == (
        f"tocsin: {MISSED_SAMPLE}: rows 1, 5 (lines 2, 6): {committed_miss(DFF, 'fall')}; "
        f"row 3 (line 4): {committed_miss(DFF3, 'rise')}; "
        f"row 4 (line 5): {committed_miss(DFF3, 'fall')}")
    assert sorted(tmp_path.iterdir()) == []


@pytest.mark.parametrize("reference", [False, True])
def test_switching_sample_refused(kit, capsys, monkeypatch, tmp_path, switching_root, reference):
    nothing_runs(monkeypatch)
    out = tmp_path / "predicted.csv"
    assert main_xtalk(SWITCH_SAMPLE, out, reference, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 1
    assert error_line(capsys) == (f"tocsin: {SWITCH_SAMPLE}: row 3 (line 4): "
                                  f"{committed_miss(DFF, 'fall')}")
    assert sorted(tmp_path.iterdir()) == [switching_root]


def made_verdicts():
    """Made-up verdicts on which every model edge of DFFHQNx1 passes."""
    passed = {"passes": True, "ratio": 0.5, "at": "made up"}
    return {
        "overshoot": {edge: dict(passed, figures={"overshoot_peak": 1.5})
                      for edge in ("rise", "fall")},
        "glitch": {held: dict(passed, figures={"glitch_peak": -0.5, "glitch_width": 0.5})
                   for held in glitch.HELD},
        "switching": {edge: dict(passed, figures={"xtalk_delay": 0.2, "xtalk_delta": 0.5,
                                                  "pushout_sign": 8.0, "speedup_sign": 7.0})
                      for edge in ("rise", "fall")}}


def test_refused_rows_in_one_error(kit, capsys, monkeypatch, tmp_path, switching_root):
    found = made_verdicts()
    found["glitch"]["high"].update(passes=False, ratio=1.3,
                                   figures={"glitch_peak": -3.9, "glitch_width": 0.4})
    found["switching"]["fall"]["passes"] = False
    found["switching"]["fall"]["figures"]["pushout_sign"] = -0.5
    edit_model(switching_root, setting(found, "verdicts"))
    lines = switch_lines()
    path = write_pairs(tmp_path / "pairs.csv", [
        lines[0], lines[1], switch_edited(lines[1], held="high"), lines[2], lines[3],
        switch_edited(lines[1], held="high", length_um="40")])
    out = tmp_path / "predicted.csv"

    with monkeypatch.context() as patch:
        nothing_runs(patch)
        assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit,
                          root=switching_root) == 1
    assert error_line(capsys) == (
        f"tocsin: {path}: rows 2, 5 (lines 3, 6): {DFF} at tt: its held-high glitch model "
        "misses its held-out list at ratio 1.30 (glitch_peak -3.90% of VDD, bound 3%); "
        f"row 4 (line 5): {DFF} at tt: its falling switching model misses its held-out list "
        "on pushout_sign, the least push-out -0.50 ps (bound 0)")
    assert not out.exists()

    # the same rows, every verdict passing
    edit_model(switching_root, setting(made_verdicts(), "verdicts"))
    monkeypatch.setattr(switch, "far_arrival", made_up_arrival)
    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit,
                      root=switching_root) == 0
    assert [row["held"] or row["edge"] for row in read_output(out)] == [
        "low", "high", "rise", "fall", "high"]


BAD_VERDICTS = {
    "no verdicts": (drop("verdicts"), "no key verdicts"),
    "no high verdict": (drop("verdicts", "glitch", "high"), "no key verdicts.glitch.high"),
    "passes as text": (setting("yes", "verdicts", "glitch", "low", "passes"),
                       "verdicts.glitch.low.passes is 'yes', not true or false"),
    "ratio not finite": (setting(math.nan, "verdicts", "glitch", "high", "ratio"),
                         "verdicts.glitch.high.ratio is nan, not a finite number"),
    "passes over its bound": (setting(1.5, "verdicts", "glitch", "low", "ratio"),
                              "verdicts.glitch.low passes, but its figures miss their bounds"),
}


@pytest.mark.parametrize("case", BAD_VERDICTS)
def test_bad_verdicts(kit, capsys, monkeypatch, tmp_path, root, case):
    change, message = BAD_VERDICTS[case]
    edit_model(root, setting(made_verdicts(), "verdicts"))
    model = edit_model(root, change)
    nothing_runs(monkeypatch)
    path = write_pairs(tmp_path / "pairs.csv", sample_lines()[:3])
    out = tmp_path / "predicted.csv"

    assert main_xtalk(path, out, False, tmp_path / "build", 1, kit=kit, root=root) == 1
    assert error_line(capsys) == f"tocsin: {model}: {message}"
    assert not out.exists()


# PLANTED BUGS
FAULTS = {
    "cout_hold_low_for_both": (
        "every row gets the held-low cout_hold",
        "cout_hold(model, path, pair.held)", 'cout_hold(model, path, "low")',
        {"tests/test_pairs.py::test_predicted_columns"}),
    "peak_error_sign": (
        "the peak error is taken as reference minus prediction",
        'number(guess["peak_pct_vdd"] - reference["peak_pct_vdd"])',
        'number(reference["peak_pct_vdd"] - guess["peak_pct_vdd"])',
        {"tests/test_pairs.py::test_reference_columns"}),
    "figures_reversed": (
        "the simulated figures of a deck go to its points in reverse order",
        "for point, figure in zip(points, ", "for point, figure in zip(points[::-1], ",
        {"tests/test_pairs.py::test_reference_columns"}),
    "far_load_fall": (
        "the far-end load is the D pin's fall_capacitance",
        'float(pins[0]["capacitance"])', 'float(pins[0]["fall_capacitance"])',
        {"tests/test_pairs.py::test_predicted_columns",
         "tests/test_pairs.py::test_switching_predicted_delay"}, "tocsin/cell/liberty.py"),
    "switching_change_error_sign": (
        "the change error is taken as reference minus prediction",
        'number(guess["change_ps"] - reference["change_ps"])',
        'number(reference["change_ps"] - guess["change_ps"])',
        {"tests/test_pairs.py::test_switching_reference_columns"}),
    "switching_stage_of_rise": (
        "every switching row gets the rise edge's stage input",
        "switching_stage(model, path, pair.edge)", 'switching_stage(model, path, "rise")',
        {"tests/test_pairs.py::test_switching_predicted_delay",
         "tests/test_pairs.py::test_switching_search_columns",
         "tests/test_pairs.py::test_switching_reference_columns"}),
    "switching_delay_from_t0": (
        "the predicted delay is taken from t = 0, not from the clock's 50% point",
        '"delay_ps": (arrival - delay.CLOCK_HALF_S) * 1e12', '"delay_ps": arrival * 1e12',
        {"tests/test_pairs.py::test_switching_predicted_delay",
         "tests/test_pairs.py::test_switching_search_columns",
         "tests/test_pairs.py::test_switching_reference_columns"}),
    "switching_every_search": (
        "the reference runs both searches on every switching route",
        "kinds=searched)", "kinds=tuple(delay.KINDS))",
        {"tests/test_pairs.py::test_switching_reference_columns"}),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_bug(tmp_path, fault):
    reason, old, new, expected, *planted = FAULTS[fault]
    copy = tmp_path / "copy"
    for folder in ("tocsin", "decks", "tests", "models", "lib"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    source = copy / (planted[0] if planted else "tocsin/xtalk/pairs.py")
    text = source.read_text()
    assert text.count(old) == 1, old
    source.write_text(f"# Deliberate test bug: {reason}.\n" + text.replace(old, new))

    # The copy is imported ahead of the editable install because it is the working folder.
    # find_spec resolves the module as import does, without the seconds of loading scipy.
    where = "import importlib.util as u; print(u.find_spec('tocsin.xtalk.pairs').origin)"
    origin = subprocess.run([sys.executable, "-c", where], cwd=copy, capture_output=True,
                            text=True)
    assert Path(origin.stdout.strip()) == copy / "tocsin" / "xtalk" / "pairs.py", origin.stderr

    tests = ["tests/test_pairs.py::test_predicted_columns",
             "tests/test_pairs.py::test_reference_columns",
             "tests/test_pairs.py::test_switching_predicted_delay",
             "tests/test_pairs.py::test_switching_search_columns",
             "tests/test_pairs.py::test_switching_reference_columns"]
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "--basetemp", str(tmp_path / "basetemp"), *tests],
                         cwd=copy, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 1, output[-3000:]
    failed = dict(re.findall(r"^FAILED (\S+) - (.*)$", output, re.MULTILINE))
    assert set(failed) == expected, output[-3000:]

    # each fails on a value, not on an exception the bug raised
    assert all(reason.startswith(("assert ", "AssertionError")) for reason in failed.values()), \
        output[-3000:]
    assert not set(re.findall(r"^E\s+(\w+Error):", output, re.MULTILINE)) - {"AssertionError"}, \
        output[-3000:]
