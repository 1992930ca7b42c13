import csv
import io
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tocsin import liberty, nets, xtalk
from tocsin.kit import (CORNER_NAMES, Kit, KitError, read_header, write_cell_netlist,
                        write_through_scratch)
from tocsin.spice import Interrupted, Runner, SpiceError

COLUMNS = ("cell", "corner", "form", "layer", "length_um", "share", "slew_ps", "driver_ohm",
           "held")
NUMBERS = ("length_um", "share", "slew_ps", "driver_ohm")
PREDICTED = ("predicted_peak_pct_vdd", "predicted_width_ps")
REFERENCE = ("reference_peak_pct_vdd", "reference_width_ps", "peak_error_pct_vdd",
             "width_error_ps")

# lengths and shares outside the span of the training and held-out points are refused
LISTED = nets.TRAINING + nets.HELD_OUT
SPANS = {name: (min(getattr(point, name) for point in LISTED),
                max(getattr(point, name) for point in LISTED)) for name in ("length_um", "share")}


class PairsError(ValueError):
    """A pairs file, model or library that cannot give a prediction."""


@dataclass
class Pair:
    path: Path
    row: int                       # data row, from 1
    line: int                      # line of the file the row ends on
    text: dict                     # every column as given, by name
    cell: str
    corner: str
    held: str
    point: nets.Point

    @property
    def where(self):
        return f"{self.path}: row {self.row} (line {self.line})"


@dataclass
class Holding:
    """What the prediction of one cell, corner and held level needs."""
    corner: object
    hold: object
    resistance: float              # sizes the simulated window only
    cout_hold_f: float
    far_load_f: float


# INPUT
def built_corners():
    # imported at call time, because tocsin.cli is to import this module for its command
    from tocsin.cli import BUILT
    return BUILT


def read_pairs(path, built):
    """The header and every pair of a pairs file, each checked."""
    path = Path(path)
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if not header or not any(name.strip() for name in header):
                raise PairsError(f"{path}: no header row")
            check_header(path, header)
            rows = []
            for values in reader:
                if any(value.strip() for value in values):
                    rows.append((reader.line_num, values))
    except UnicodeDecodeError:
        raise PairsError(f"{path}: not UTF-8 text") from None
    except csv.Error as error:
        raise PairsError(f"{path}: line {reader.line_num}: {error}") from None
    if not rows:
        raise PairsError(f"{path}: no pairs after the header")
    return header, [parse_row(path, row, line, header, values, built)
                    for row, (line, values) in enumerate(rows, start=1)]


def check_header(path, header):
    unknown = [name for name in header if name not in COLUMNS]
    if unknown:
        raise PairsError(f"{path}: line 1: unknown column {unknown[0]!r}; columns: "
                         f"{', '.join(COLUMNS)}")
    repeated = [name for index, name in enumerate(header) if name in header[:index]]
    if repeated:
        raise PairsError(f"{path}: line 1: column {repeated[0]} given twice")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PairsError(f"{path}: line 1: no column {', '.join(missing)}")


def parse_row(path, row, line, header, values, built):
    where = f"{path}: row {row} (line {line})"
    if len(values) > len(header):
        raise PairsError(f"{where}: {len(values)} values for {len(header)} columns")
    text = dict(zip(header, (value.strip() for value in values)))

    def fail(name, problem):
        raise PairsError(f"{where}, {name}: {problem}")

    for name in COLUMNS:
        if not text.get(name):
            fail(name, "no value")
    cell, corner, form, layer, held = (text[name] for name in ("cell", "corner", "form",
                                                                "layer", "held"))

    if cell not in xtalk.HOLD_PINS:
        fail("cell", f"{cell!r} is not one of {', '.join(xtalk.HOLD_PINS)}")
    if corner not in CORNER_NAMES:
        fail("corner", f"no corner named {corner!r}; corners: {', '.join(CORNER_NAMES)}")
    if corner not in built:
        fail("corner", f"corner {corner} is not built yet; built: {', '.join(built)}")
    if cell not in built[corner]:
        fail("cell", f"cell {cell} is not built yet at {corner}")
    if form not in nets.FORMS:
        fail("form", f"{form!r} is not one of {', '.join(nets.FORMS)}")
    if layer not in nets.LAYERS:
        fail("layer", f"{layer!r} is not one of {', '.join(nets.LAYERS)}")

    numbers = {}
    for name in NUMBERS:
        try:
            numbers[name] = float(text[name])
        except ValueError:
            fail(name, f"{text[name]!r} is not a number")
        if not math.isfinite(numbers[name]):
            fail(name, f"{text[name]!r} is not a finite number")
        if name in SPANS:
            low, high = SPANS[name]
            if not low <= numbers[name] <= high:
                fail(name, f"{text[name]} is outside {low:g} to {high:g}, the span of the "
                           "training and held-out points")
        elif not numbers[name] > 0:
            fail(name, f"{text[name]} is not above 0")

    if held not in xtalk.HELD:
        fail("held", f"{held!r} is not low or high")
    try:
        xtalk.hold_pins(cell, held)
    except xtalk.XtalkError as error:
        fail("held", str(error))

    point = nets.Point(form, layer, numbers["length_um"], numbers["share"], numbers["slew_ps"],
                       numbers["driver_ohm"])
    return Pair(path, row, line, text, cell, corner, held, point)


# MODEL AND LOAD
def read_model(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PairsError(f"{path}: model not found") from None
    try:
        model = json.loads(text)
    except ValueError as error:
        raise PairsError(f"{path}: does not parse as JSON ({error})") from None
    if not isinstance(model, dict):
        raise PairsError(f"{path}: not a JSON object")
    return model


def model_entry(model, path, *keys):
    value = model
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise PairsError(f"{path}: no key {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def check_holding_table(model, path, held):
    """Refuse a table np.interp would read wrongly: a ragged, unsorted or non-numeric one."""
    device = xtalk.HOLDERS[held]
    across_key, current_key = xtalk.TABLE_KEYS[device]
    across = model_entry(model, path, "holding", device, across_key)
    current = model_entry(model, path, "holding", device, current_key)
    try:
        across = np.asarray(across, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        across = current = np.array([])
    if (across.ndim != 1 or across.shape != current.shape or len(across) < 2
            or not np.all(np.isfinite(across)) or not np.all(np.isfinite(current))
            or not np.all(np.diff(across) > 0)):
        raise PairsError(f"{path}: holding.{device} is not a rising list {across_key} with "
                         f"one {current_key} for each")


def window_resistance(model, path, held):
    model_entry(model, path, "ron", "simulated")
    try:
        value = xtalk.window_resistance(model, held)
    except KeyError as error:
        raise PairsError(f"{path}: no key ron.simulated.{error.args[0]}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise PairsError(f"{path}: RON of the {xtalk.HOLDERS[held]} is {value!r}, not a "
                         "positive number")
    return value


def cout_hold(model, path, held):
    key = f"{held}_fF"
    value = model_entry(model, path, "cout_hold", key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise PairsError(f"{path}: cout_hold.{key} is {value!r}, not a positive number")
    return value * 1e-15


def far_load(root, corner):
    """D pin capacitance of our DFFHQNx1 Liberty at a corner, in F."""
    path = Path(root) / "lib" / corner / f"{xtalk.FAR_CELL}.lib"
    return liberty.read_pin_capacitance_f(path, xtalk.FAR_CELL, xtalk.FAR_PIN)


def holdings(pairs, kit, root):
    """Holding current, cout_hold and far-end load for each cell, corner and held level used."""
    corners = kit.corners()
    loads = {}
    models = {}
    found = {}
    for pair in pairs:
        key = (pair.cell, pair.corner, pair.held)
        if key in found:
            continue
        corner = corners[pair.corner]
        if pair.corner not in loads:
            loads[pair.corner] = far_load(root, pair.corner)
        path = Path(root) / "models" / pair.corner / f"{pair.cell}.json"
        if path not in models:
            models[path] = read_model(path)
        model = models[path]
        check_holding_table(model, path, pair.held)
        found[key] = Holding(corner, xtalk.holding_current(model, pair.held, corner.vdd),
                             window_resistance(model, path, pair.held),
                             cout_hold(model, path, pair.held), loads[pair.corner])
    return found


# PREDICTION AND REFERENCE
def predicted(pair, holding, layers):
    vdd = holding.corner.vdd
    try:
        stop = xtalk.window(pair.point, layers, holding.far_load_f, holding.resistance)
        return xtalk.predicted_glitch(pair.point, layers, holding.far_load_f,
                                      holding.cout_hold_f, holding.hold, pair.held, vdd, stop)
    except (xtalk.XtalkError, nets.NetError) as error:
        raise PairsError(f"{pair.where}: {error}") from None


def references(pairs, found, layers, kit, build, jobs):
    """Simulated figures of every pair, one deck for each cell, corner, held level and form."""
    groups = {}
    for pair in pairs:
        groups.setdefault((pair.cell, pair.corner, pair.held, pair.point.form), []).append(pair)
    netlists = {}
    decks = []
    for (cell, corner, held, form), members in groups.items():
        if cell not in netlists:
            netlists[cell] = write_cell_netlist(kit, cell, Path(build) / "netlist")
        holding = found[(cell, corner, held)]
        points = list(dict.fromkeys(pair.point for pair in members))
        deck, points = xtalk.glitch_deck(kit, holding.corner, cell, netlists[cell], held, form,
                                         points, layers, holding.far_load_f,
                                         holding.resistance)
        decks.append(((cell, corner, held), deck, points))

    runner = Runner(build, kit.osdi, jobs=jobs, progress=False)
    results = runner.run([deck for _, deck, _ in decks], label="xtalk pairs")
    figures = {}
    for (key, deck, points), result in zip(decks, results):
        vdd = found[key].corner.vdd
        for point, glitch in zip(points, xtalk.read_glitches(result, deck.path, points, key[2],
                                                             vdd)):
            figures[key + (point,)] = glitch
    return [figures[(pair.cell, pair.corner, pair.held, pair.point)] for pair in pairs]


# OUTPUT
def number(value):
    return f"{value:.6g}"


def output_rows(header, pairs, predictions, simulated=None):
    columns = list(header) + list(PREDICTED) + (list(REFERENCE) if simulated else [])
    rows = []
    for index, pair in enumerate(pairs):
        guess = predictions[index]
        row = [pair.text[name] for name in header]
        row += [number(guess["peak_pct_vdd"]), number(guess["width_ps"])]
        if simulated:
            reference = simulated[index]
            row += [number(reference["peak_pct_vdd"]), number(reference["width_ps"]),
                    number(guess["peak_pct_vdd"] - reference["peak_pct_vdd"]),
                    number(guess["width_ps"] - reference["width_ps"])]
        rows.append(row)
    return columns, rows


def csv_text(columns, rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return text.getvalue()


def check_target(path):
    """Refuse a target that cannot take the file before anything is simulated."""
    path = Path(path)
    if path.is_dir():
        raise PairsError(f"{path}: is a folder, not a file")
    if not path.parent.is_dir():
        raise PairsError(f"{path}: folder {path.parent} not found")


# COMMAND
def xtalk_pairs(pairs_path, out_path, reference, build, jobs, kit=None, root="."):
    header, pairs = read_pairs(pairs_path, built_corners())
    check_target(out_path)
    kit = kit or Kit()
    layers = nets.read_layers(kit.setrc_file, read_header(kit.header_file))
    found = holdings(pairs, kit, root)
    predictions = [predicted(pair, found[(pair.cell, pair.corner, pair.held)], layers)
                   for pair in pairs]
    simulated = references(pairs, found, layers, kit, build, jobs) if reference else None
    columns, rows = output_rows(header, pairs, predictions, simulated)
    try:
        write_through_scratch(out_path, csv_text(columns, rows))
    except OSError as error:
        # a failed rename names the scratch file, which is gone by now
        raise OSError(error.errno, error.strerror, str(out_path)) from None
    return rows


def main_xtalk(pairs_path, out_path, reference, build, jobs, kit=None, root="."):
    """tocsin xtalk PAIRS.csv --out PREDICTED.csv [--reference]; returns the exit code."""
    try:
        xtalk_pairs(pairs_path, out_path, reference, build, jobs, kit, root)
    except (PairsError, KitError, SpiceError, xtalk.XtalkError, nets.NetError,
            liberty.LibertyError) as error:
        print(f"tocsin: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename is not None else ""
        print(f"tocsin: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except Interrupted as interrupt:
        print(f"tocsin: interrupted, {interrupt.cached} decks cached, {interrupt.not_run} not "
              "run", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("tocsin: interrupted", file=sys.stderr)
        return 130
    return 0
