import csv
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tocsin import nets, pairs, xtalk
from tocsin.kit import CELLS, read_header, write_cell_netlist
from tocsin.pairs import main_xtalk, read_pairs
from tocsin.spice import Runner

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests" / "cases" / "pairs.csv"
DFF = "DFFHQNx1_ASAP7_75t_R"
ICG = "ICGx1_ASAP7_75t_R"
COLUMNS = "cell, corner, form, layer, length_um, share, slew_ps, driver_ohm, held"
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
        "line 1: no column held"),
    "repeated column": (
        lambda lines: [lines[0] + ",held"] + [line + ",low" for line in lines[1:]],
        "line 1: column held given twice"),
    "empty": (lambda lines: [], "no header row"),
    "header only": (lambda lines: lines[:1], "no pairs after the header"),
    "unknown cell": (bad_row(cell="NOCELL"),
                     f"row 2 (line 3), cell: 'NOCELL' is not one of {', '.join(xtalk.HOLD_PINS)}"),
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


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_pairs_file(monkeypatch, capsys, tmp_path, case):
    edit, message = BAD_FILES[case]
    path = write_pairs(tmp_path / "pairs.csv", edit(sample_lines()))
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
        hold = xtalk.holding_current(model, held, vdd)
        stop = xtalk.window(point, layers, far, xtalk.window_resistance(model, held))
        expected = xtalk.predicted_glitch(point, layers, far, COUT_HOLD[f"{held}_fF"] * 1e-15,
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


@pytest.mark.spice
def test_reference_on_one_pair(kit, tt_corner, tmp_path, root):
    # cout_hold from our own ngspice run in place of the made-up one
    netlist = write_cell_netlist(kit, DFF, tmp_path / "netlist")
    runner = Runner(tmp_path / "build", kit.osdi, jobs=2, progress=False)
    decks = [xtalk.cout_hold_deck(kit, tt_corner, DFF, netlist, held) for held in xtalk.HELD]
    couts = {f"{held}_fF": xtalk.read_cout_hold(result, deck.path) * 1e15
             for held, deck, result in zip(xtalk.HELD, decks, runner.run(decks))}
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
        "for point, glitch in zip(points, ", "for point, glitch in zip(points[::-1], ",
        {"tests/test_pairs.py::test_reference_columns"}),
    "far_load_fall": (
        "the far-end load is the D pin's fall_capacitance",
        'float(pins[0]["capacitance"])', 'float(pins[0]["fall_capacitance"])',
        {"tests/test_pairs.py::test_predicted_columns"}, "tocsin/liberty.py"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_bug(tmp_path, fault):
    reason, old, new, expected, *planted = FAULTS[fault]
    copy = tmp_path / "copy"
    for folder in ("tocsin", "decks", "tests", "models", "lib"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    source = copy / (planted[0] if planted else "tocsin/pairs.py")
    text = source.read_text()
    assert text.count(old) == 1, old
    source.write_text(f"# Deliberate test bug: {reason}.\n" + text.replace(old, new))

    # the copy is imported ahead of the editable install because it is the working folder
    origin = subprocess.run([sys.executable, "-c", "import tocsin.pairs as p; print(p.__file__)"],
                            cwd=copy, capture_output=True, text=True)
    assert Path(origin.stdout.strip()) == copy / "tocsin" / "pairs.py", origin.stderr

    tests = ["tests/test_pairs.py::test_predicted_columns",
             "tests/test_pairs.py::test_reference_columns"]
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
