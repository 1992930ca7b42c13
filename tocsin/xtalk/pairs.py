import csv
import io
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tocsin.cell import liberty
from tocsin.corners import BUILT, CORNER_NAMES, kit_corners
from tocsin.kit import Kit, KitError, read_header, write_cell_netlist, write_through_scratch
from tocsin.spice import Interrupted, Runner, SpiceError
from tocsin.stage import triode, verdicts
from tocsin.xtalk import delay, glitch, nets, switch

ROUTE = ("cell", "corner", "form", "layer", "length_um", "share", "slew_ps", "driver_ohm")
# a glitch row gives held, a switching row edge and aggressor
COLUMNS = ROUTE + ("held", "edge", "aggressor")
NUMBERS = ("length_um", "share", "slew_ps", "driver_ohm")
PREDICTED = ("predicted_peak_pct_vdd", "predicted_width_ps")
REFERENCE = ("reference_peak_pct_vdd", "reference_width_ps", "peak_error_pct_vdd",
             "width_error_ps")
SWITCH_PREDICTED = ("predicted_delay_ps", "predicted_change_ps", "predicted_offset_ps")
SWITCH_REFERENCE = ("reference_delay_ps", "reference_change_ps", "reference_offset_ps",
                    "delay_error_ps", "change_error_ps")
SWITCHED_TO = {"rise": "high", "fall": "low"}     # the level an output edge ends at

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
    held: str                      # empty on a switching row
    point: nets.Point
    edge: str = ""                 # empty on a glitch row
    aggressor: str = ""

    @property
    def where(self):
        return f"{self.path}: row {self.row} (line {self.line})"

    @property
    def case(self):
        """The switching case a row asks for, which rows on the same route share."""
        return (self.cell, self.corner, self.edge, self.point)


@dataclass
class Holding:
    """What the prediction of one cell, corner and held level needs."""
    corner: object
    hold: object
    resistance: float              # sizes the simulated window only
    cout_hold_f: float
    far_load_f: float


@dataclass
class Switching:
    """What the prediction of one cell, corner and output edge needs."""
    corner: object
    victim: switch.Victim
    stage: dict


# INPUT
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
    missing = [name for name in ROUTE if name not in header]
    if missing:
        raise PairsError(f"{path}: line 1: no column {', '.join(missing)}")
    for given, other in (("edge", "aggressor"), ("aggressor", "edge")):
        if given in header and other not in header:
            raise PairsError(f"{path}: line 1: column {given} without column {other}")
    if "held" not in header and "edge" not in header:
        raise PairsError(f"{path}: line 1: no column held, nor edge and aggressor")


def parse_row(path, row, line, header, values, built):
    where = f"{path}: row {row} (line {line})"
    if len(values) > len(header):
        raise PairsError(f"{where}: {len(values)} values for {len(header)} columns")
    text = dict.fromkeys(header, "")
    text.update(zip(header, (value.strip() for value in values)))

    def fail(name, problem):
        raise PairsError(f"{where}, {name}: {problem}")

    for name in ROUTE:
        if not text[name]:
            fail(name, "no value")
    cell, corner, form, layer = (text[name] for name in ("cell", "corner", "form", "layer"))

    # row kind
    held, edge, aggressor = (text.get(name, "") for name in ("held", "edge", "aggressor"))
    if held and (edge or aggressor):
        fail("edge" if edge else "aggressor",
             "given with held; a row gives held (glitch) or edge and aggressor (switching)")
    if not (held or edge or aggressor):
        if "held" not in header:
            fail("edge", "no value")
        fail("held", "no value, nor edge and aggressor" if "edge" in header else "no value")
    if edge and not aggressor:
        fail("aggressor", "no value, which a row with edge needs")
    if aggressor and not edge:
        fail("edge", "no value, which a row with aggressor needs")

    if held and cell not in glitch.HOLD_PINS:
        fail("cell", f"{cell!r} is not one of {', '.join(glitch.HOLD_PINS)}")
    if edge and cell not in delay.SWITCHING:
        fail("cell", f"{cell!r} has no switching set-up; cells with one: "
                     f"{', '.join(delay.SWITCHING)}")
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

    if held:
        if held not in glitch.HELD:
            fail("held", f"{held!r} is not low or high")
        try:
            glitch.hold_pins(cell, held)
        except glitch.XtalkError as error:
            fail("held", str(error))
    else:
        if edge not in switch.EDGES:
            fail("edge", f"{edge!r} is not rise or fall")
        if aggressor not in delay.AGGRESSORS:
            fail("aggressor", f"{aggressor!r} is not one of {', '.join(delay.AGGRESSORS)}")

    point = nets.Point(form, layer, numbers["length_um"], numbers["share"], numbers["slew_ps"],
                       numbers["driver_ohm"])
    return Pair(path, row, line, text, cell, corner, held, point, edge, aggressor)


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
    device = glitch.HOLDERS[held]
    across_key, current_key = glitch.TABLE_KEYS[device]
    across = model_entry(model, path, "holding", device, across_key)
    current = model_entry(model, path, "holding", device, current_key)
    try:
        triode.stored_holding(across, current, across_key, current_key)
    except triode.TriodeError as error:
        raise PairsError(f"{path}: holding.{device} is {error}") from None


def window_resistance(model, path, held):
    model_entry(model, path, "ron", "simulated")
    try:
        value = glitch.window_resistance(model, held)
    except KeyError as error:
        raise PairsError(f"{path}: no key ron.simulated.{error.args[0]}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise PairsError(f"{path}: RON of the {glitch.HOLDERS[held]} is {value!r}, not a "
                         "positive number")
    return value


def positive_entry(model, path, *keys):
    value = model_entry(model, path, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise PairsError(f"{path}: {'.'.join(keys)} is {value!r}, not a positive number")
    return value


def cout_hold(model, path, held):
    return positive_entry(model, path, "cout_hold", f"{held}_fF") * 1e-15


def far_load(root, corner):
    """D pin capacitance of our DFFHQNx1 Liberty at a corner, in F."""
    path = Path(root) / "lib" / corner / f"{glitch.FAR_CELL}.lib"
    return liberty.read_pin_capacitance_f(path, glitch.FAR_CELL, glitch.FAR_PIN)


class Inputs:
    """The kit's corners, and each far-end load and model file, read once."""

    def __init__(self, corners, root):
        self.corners = corners
        self.root = Path(root)
        self.loads = {}
        self.models = {}

    def load(self, corner):
        if corner not in self.loads:
            self.loads[corner] = far_load(self.root, corner)
        return self.loads[corner]

    def model(self, pair):
        path = self.root / "models" / pair.corner / f"{pair.cell}.json"
        if path not in self.models:
            self.models[path] = read_model(path)
        return path, self.models[path]


def holdings(pairs, inputs):
    """Holding current, cout_hold and far-end load for each cell, corner and held level used."""
    found = {}
    for pair in pairs:
        key = (pair.cell, pair.corner, pair.held)
        if key in found:
            continue
        corner = inputs.corners[pair.corner]
        load = inputs.load(pair.corner)
        path, model = inputs.model(pair)
        check_holding_table(model, path, pair.held)
        found[key] = Holding(corner, glitch.holding_current(model, pair.held, corner.vdd),
                             window_resistance(model, path, pair.held),
                             cout_hold(model, path, pair.held), load)
    return found


def check_device_tables(model, path):
    """The model's device tables, refused where the lookup would misread them."""
    tables = model_entry(model, path, "switching", "tables")
    try:
        switch.checked_tables(tables)
    except switch.SwitchError as error:
        raise PairsError(f"{path}: switching.tables: {error}") from None
    return tables


def switching_stage(model, path, edge):
    entry = model_entry(model, path, "switching", edge)
    if isinstance(entry, dict) and "error" in entry:
        raise PairsError(f"{path}: switching.{edge} holds no stage input, its fit stopped: "
                         f"{entry['error']}")
    try:
        stage = switch.model_stage(model, edge)
    except switch.SwitchError as error:
        raise PairsError(f"{path}: switching.{edge}: {error}") from None
    values = [stage[name] for name in ("start_s", "length_s", "ohm", "gate_f")]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) for value in values) or not min(values[1:]) > 0:
        raise PairsError(f"{path}: switching.{edge} is not a stage input with a start and a "
                         "positive length, resistance and gate capacitance")
    return stage


def refuse_misses(pairs, inputs):
    """Refuse every glitch row on a held level and every switching row on an output edge whose
    verdict in the model file misses, all in one error."""
    misses = {}
    for pair in pairs:
        kind, key = ("glitch", pair.held) if pair.held else ("switching", pair.edge)
        path, model = inputs.model(pair)
        try:
            if verdicts.passing(model, kind, path, [key]):
                continue
            phrase = verdicts.miss(model, kind, path, key)
        except verdicts.VerdictError as error:
            raise PairsError(str(error)) from None
        misses.setdefault((pair.cell, pair.corner, phrase), []).append(pair)
    if misses:
        raise PairsError(f"{pairs[0].path}: " + "; ".join(
            f"{rows_named(refused)}: {cell} at {corner}: {phrase}"
            for (cell, corner, phrase), refused in misses.items()))


def switchings(pairs, inputs, layers):
    """Device tables, stage input and victim for each cell, corner and output edge used."""
    found = {}
    for pair in pairs:
        key = (pair.cell, pair.corner, pair.edge)
        if key in found:
            continue
        corner = inputs.corners[pair.corner]
        load = inputs.load(pair.corner)
        path, model = inputs.model(pair)
        if "switching" not in model:
            raise PairsError(f"{pair.where}: {pair.cell} has no switching model at "
                             f"{pair.corner}, {path} has no key switching")
        tables = check_device_tables(model, path)
        stage = switching_stage(model, path, pair.edge)
        held = SWITCHED_TO[pair.edge]
        cout_hold(model, path, held)
        window_resistance(model, path, held)
        positive_entry(model, path, "waveform", pair.edge, "cgd_fF")
        for name in ("rout_ohm", "cout_fF"):
            positive_entry(model, path, "waveform", pair.edge, "printed", name)
        victim = switch.edge_victim(model, tables, pair.edge, layers, load, corner.vdd)
        found[key] = Switching(corner, victim, stage)
    return found


# PREDICTION AND REFERENCE
def predicted(pair, holding, layers):
    vdd = holding.corner.vdd
    try:
        stop = glitch.window(pair.point, layers, holding.far_load_f, holding.resistance)
        return glitch.predicted_glitch(pair.point, layers, holding.far_load_f,
                                      holding.cout_hold_f, holding.hold, pair.held, vdd, stop)
    except (glitch.XtalkError, nets.NetError) as error:
        raise PairsError(f"{pair.where}: {error}") from None


def search_groups(pairs):
    """The routes of each cell, corner and output edge, grouped by the searches their rows ask
    for, so that no search is run that no row needs."""
    wanted = {}
    for pair in pairs:
        kinds = wanted.setdefault(pair.case, set())
        if pair.aggressor != "quiet":
            kinds.add(pair.aggressor)
    groups = {}
    for case, kinds in wanted.items():
        searched = tuple(kind for kind in delay.KINDS if kind in kinds)
        groups.setdefault(case[:3] + (searched,), []).append(case[3])
    return groups


def predicted_switching(pairs, found, mapper=map):
    """Quiet delay of each switching pair in ps from CLK 50%, and for a switching aggressor the
    kept change and offset in ps, each found by the reference's own search rule."""
    cases = {}
    for (cell, corner, edge, searched), points in search_groups(pairs).items():
        switching = found[(cell, corner, edge)]
        predicted = switch.predicted_cases(switching.victim, switching.stage, points,
                                                 mapper, kinds=searched, strict=True)
        for point in points:
            cases[(cell, corner, edge, point)] = predicted[point]

    guesses = []
    for pair in pairs:
        case = cases[pair.case]
        if "error" in case:
            raise PairsError(f"{pair.where}: {case['error']}")
        arrival = case["quiet"]["far_s_abs"]
        guess = {"delay_ps": (arrival - delay.CLOCK_HALF_S) * 1e12}
        if pair.aggressor != "quiet":
            kept = case[pair.aggressor]
            guess["change_ps"] = (kept["far_s"] - arrival) * 1e12
            guess["offset_ps"] = (kept["offset_s"] - arrival) * 1e12
        guesses.append(guess)
    return guesses


def references(pairs, found, layers, kit, build, runner):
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
        deck, points = glitch.glitch_deck(kit, holding.corner, cell, netlists[cell], held, form,
                                         points, layers, holding.far_load_f,
                                         holding.resistance)
        decks.append(((cell, corner, held), deck, points))

    results = runner.run([deck for _, deck, _ in decks], label="xtalk pairs")
    figures = {}
    for (key, deck, points), result in zip(decks, results):
        vdd = found[key].corner.vdd
        for point, figure in zip(points, glitch.read_glitches(result, deck.path, points, key[2],
                                                             vdd)):
            figures[key + (point,)] = figure
    return [figures[(pair.cell, pair.corner, pair.held, pair.point)] for pair in pairs]


def rows_named(pairs):
    if len(pairs) == 1:
        return f"row {pairs[0].row} (line {pairs[0].line})"
    return (f"rows {', '.join(str(pair.row) for pair in pairs)} "
            f"(lines {', '.join(str(pair.line) for pair in pairs)})")


def rows_where(pairs):
    return f"{pairs[0].path}: {rows_named(pairs)}"


def switching_references(pairs, found, layers, kit, build, runner):
    """Simulated quiet delay of every switching pair in ps from CLK 50%, and for a switching
    aggressor the kept change and offset in ps, each group of search_groups apart."""
    netlists = {}
    cases = {}
    for (cell, corner, edge, searched), points in search_groups(pairs).items():
        if cell not in netlists:
            netlists[cell] = write_cell_netlist(kit, cell, Path(build) / "netlist")
        switching = found[(cell, corner, edge)]
        plans = {(cell, edge): (netlists[cell], switching.victim.window_ohm, points)}
        try:
            simulated = delay.simulated_cases(
                runner, kit, switching.corner, plans, layers, switching.victim.far_load_f,
                label=f"xtalk pairs, {cell} {edge}", kinds=searched)
        except glitch.XtalkError as error:
            served = [pair for pair in pairs
                      if pair.case[:3] == (cell, corner, edge) and pair.point in points]
            raise PairsError(f"{rows_where(served)}: {error}") from None
        for point in points:
            cases[(cell, corner, edge, point)] = simulated[(cell, edge, point)]

    figures = []
    for pair in pairs:
        case = cases[pair.case]
        quiet = case["quiet"]
        figure = {"delay_ps": quiet["far_ps"]}
        if pair.aggressor != "quiet":
            if pair.aggressor not in case:
                raise PairsError(f"{pair.where}: {case['error']}")
            kept = case[pair.aggressor]
            figure["change_ps"] = (kept["far_s"] - quiet["far_s_abs"]) * 1e12
            figure["offset_ps"] = (kept["offset_s"] - quiet["far_s_abs"]) * 1e12
        figures.append(figure)
    return figures


# OUTPUT
def number(value):
    return f"{value:.6g}"


def glitch_values(guess, reference):
    values = {"predicted_peak_pct_vdd": number(guess["peak_pct_vdd"]),
              "predicted_width_ps": number(guess["width_ps"])}
    if reference is not None:
        values.update({
            "reference_peak_pct_vdd": number(reference["peak_pct_vdd"]),
            "reference_width_ps": number(reference["width_ps"]),
            "peak_error_pct_vdd": number(guess["peak_pct_vdd"] - reference["peak_pct_vdd"]),
            "width_error_ps": number(guess["width_ps"] - reference["width_ps"])})
    return values


def switching_values(guess, reference):
    values = {"predicted_delay_ps": number(guess["delay_ps"])}
    if "change_ps" in guess:
        values["predicted_change_ps"] = number(guess["change_ps"])
        values["predicted_offset_ps"] = number(guess["offset_ps"])
    if reference is not None:
        values["reference_delay_ps"] = number(reference["delay_ps"])
        values["delay_error_ps"] = number(guess["delay_ps"] - reference["delay_ps"])
        if "change_ps" in guess:
            values["reference_change_ps"] = number(reference["change_ps"])
            values["reference_offset_ps"] = number(reference["offset_ps"])
            values["change_error_ps"] = number(guess["change_ps"] - reference["change_ps"])
    return values


def output_rows(header, pairs, predictions, simulated=None):
    """Columns and rows of the output; predictions and simulated are keyed by row.

    A kind of row adds its columns only when the file holds one, so a file of glitch rows is
    written as it was before switching rows were taken.
    """
    glitch = any(pair.held for pair in pairs)
    switching = any(pair.edge for pair in pairs)
    added = (list(PREDICTED) if glitch else []) + (list(SWITCH_PREDICTED) if switching else [])
    if simulated is not None:
        added += (list(REFERENCE) if glitch else []) + (list(SWITCH_REFERENCE) if switching
                                                        else [])
    rows = []
    for pair in pairs:
        reference = simulated[pair.row] if simulated is not None else None
        values = (glitch_values if pair.held else switching_values)(predictions[pair.row],
                                                                   reference)
        rows.append([pair.text[name] for name in header] + [values.get(name, "")
                                                            for name in added])
    return list(header) + added, rows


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
    header, pairs = read_pairs(pairs_path, BUILT)
    check_target(out_path)
    kit = kit or Kit()
    layers = nets.read_layers(kit.setrc_file, read_header(kit.header_file))
    inputs = Inputs(kit_corners(kit), root)
    refuse_misses(pairs, inputs)
    glitches = [pair for pair in pairs if pair.held]
    switches = [pair for pair in pairs if pair.edge]
    found = holdings(glitches, inputs)
    switched = switchings(switches, inputs, layers)

    predictions = {pair.row: predicted(pair, found[(pair.cell, pair.corner, pair.held)], layers)
                   for pair in glitches}
    if switches:
        with switch.prediction_pool(jobs) as mapper:
            guesses = predicted_switching(switches, switched, mapper)
        predictions.update(zip((pair.row for pair in switches), guesses))

    simulated = None
    if reference:
        runner = Runner(build, kit.osdi, jobs=jobs, progress=False)
        simulated = {}
        if glitches:
            simulated.update(zip((pair.row for pair in glitches),
                                 references(glitches, found, layers, kit, build, runner)))
        if switches:
            simulated.update(zip((pair.row for pair in switches),
                                 switching_references(switches, switched, layers, kit, build,
                                                      runner)))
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
    except (PairsError, KitError, SpiceError, glitch.XtalkError, nets.NetError,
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
