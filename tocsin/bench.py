import json
import math
import os
import re
import sys
from pathlib import Path

from tocsin.cell import liberty
from tocsin.corners import kit_corners
from tocsin.kit import CELLS, Kit, KitError, joined_lines, read_header, trace_output_stage
from tocsin.spice import Runner, SpiceError, run_job
from tocsin.stage import verdicts, waveform
from tocsin.xtalk import delay, glitch, nets, switch

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")
SUPPLY_TOLERANCE = 1e-9


class BenchError(RuntimeError):
    """A bench that cannot give its figures."""


# INPUTS
def settings(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                         f"{environ['SIGNOFF_TEMP']!r} is not a number") from None
    return {"corner": environ["SIGNOFF_CORNER"], "folder": Path(environ["SIGNOFF_DIR"]),
            "netlist": Path(environ["SIGNOFF_NETLIST"]), "header": Path(environ["SIGNOFF_HEADER"]),
            "vdd": vdd, "temp": temp}


def netlist_stage(path, cell, output):
    """Fins of the NMOS and PMOS that drive a cell's output from its rails, as the extracted
    netlist has them.

    The output pin reaches the devices through the extraction's network of that net, a
    subcircuit named PM_<cell>%<pin>, whose instance lists the device nets it joins.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    network = f"PM_{cell}%{output}"
    nets = None
    devices = []
    inside = False
    for line in joined_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif words[0].lower().startswith("x") and words[-1] == network:
            nets = set(words[1:-1])
        elif words[0].upper().startswith("N"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if len(words) < 6 or not fins:
                raise BenchError(f"{path}: device line of {words[0]} in {cell} does not parse: "
                                 f"{line.strip()}")
            devices.append((words[1], words[3], words[5], int(fins.group(1))))
    if nets is None:
        raise BenchError(f"{path}: no {network} instance in {cell}")
    fins = {"nmos": 0, "pmos": 0}
    for drain, source, model, count in devices:
        rail = {"nmos": "VSS", "pmos": "VDD"}.get(model.split("_")[0])
        if {drain, source} & nets and rail in {drain, source}:
            fins[model.split("_")[0]] += count
    if not all(fins.values()):
        raise BenchError(f"{path}: no inverting stage drives {output} of {cell} from its rails")
    return fins["nmos"], fins["pmos"]


def checked_stage(kit, netlist, cell):
    """The cell's output stage traced from the CDL, held to the extracted netlist's fins."""
    stage = trace_output_stage(kit.cdl_netlist, cell)
    found = netlist_stage(netlist, cell, stage.output)
    if found != (stage.nfin_n, stage.nfin_p):
        raise BenchError(f"{netlist}: the stage driving {stage.output} of {cell} has {found[0]}/"
                         f"{found[1]} fins, the schematic's {stage.nfin_n}/{stage.nfin_p}")
    return stage


def read_model(path):
    try:
        model = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the model ({error})") from None
    if not isinstance(model, dict):
        raise BenchError(f"{path}: not a model")
    return model


def fitted_waveform(path, model, edges):
    """R, Cx and Cgd of the derived form for each of edges, from a committed model file."""
    fitted = {}
    try:
        for edge in edges:
            entry = model["waveform"][edge]
            fitted[edge] = {"r_ohm": float(entry["r_ohm"]), "cx_F": float(entry["cx_fF"]) * 1e-15,
                            "cgd_F": float(entry["cgd_fF"]) * 1e-15}
    except ValueError as error:
        raise BenchError(f"{path}: a waveform entry is not a number ({error})") from None
    except (KeyError, TypeError) as error:
        raise BenchError(f"{path}: the model has no waveform entry {error}") from None
    for edge, values in fitted.items():
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"{path}: {edge} waveform entry holds a value that is not finite")
        if not (values["r_ohm"] > 0 and values["cgd_F"] > 0):
            raise BenchError(f"{path}: {edge} waveform entry holds an R or Cgd that is not "
                             "positive")
    return fitted


def model_cells(folder):
    """The cells of a corner's folder of models, in the kit's order."""
    cells = [cell for cell in CELLS if (Path(folder) / f"{cell}.json").is_file()]
    if not cells:
        raise BenchError(f"{folder}: no cell model, so no stage to bench")
    return cells


# BENCH
def checked_corner(kit, found):
    """tocsin's corner of signoff's name, at signoff's supply and temperature."""
    corners = kit_corners(kit)
    if found["corner"] not in corners:
        raise BenchError(f"corner {found['corner']} is not one of {', '.join(corners)}")
    corner = corners[found["corner"]]
    if abs(corner.vdd - found["vdd"]) > SUPPLY_TOLERANCE or corner.temp != found["temp"]:
        raise BenchError(f"signoff's corner {found['corner']} is {found['vdd']:g} V and "
                         f"{found['temp']:g} C, tocsin's is {corner.vdd:g} V and {corner.temp:g} C")
    return corner


def buffer_bench(environ, root="."):
    """Every stage whose overshoot model passes, at the held-out loads, against that model."""
    found = settings(environ)
    kit = Kit()
    corner = checked_corner(kit, found)
    folder = Path(root) / "models" / corner.name
    rows = []
    transients = 0
    for cell in model_cells(folder):
        path = folder / f"{cell}.json"
        model = read_model(path)
        edges = verdicts.passing(model, "overshoot", path)
        if not edges:
            continue
        stage = checked_stage(kit, found["netlist"], cell)
        fitted = fitted_waveform(path, model, edges)
        deck = waveform.step_deck(corner, stage, waveform.HELD_OUT_LOADS_FF,
                                  models=found["header"])
        deck.path = found["folder"] / f"{cell}.buffer_step.sp"
        deck.path.write_text(deck.text)
        result = run_job(deck.as_job(), found["folder"] / "runs", kit.osdi)
        transients += deck.transients
        steps = waveform.read_step(result, deck.path, waveform.HELD_OUT_LOADS_FF)
        for edge in edges:
            rates = waveform.derived_rates(fitted[edge])
            for row in waveform.load_errors(rates, steps, edge, waveform.HELD_OUT_LOADS_FF,
                                            corner.vdd):
                rows.append({"cell": cell, "edge": edge, **row})
    if not rows:
        raise BenchError(f"{folder}: no overshoot model edge passes, so none is benched")
    return rows, transients


XTALK_CELL = "DFFHQNx1_ASAP7_75t_R"
# The switching bench simulates the quiet delay on every held-out point and searches push-out
# and speed-up on three of them, to stay inside its count: the strongest coupling on the
# shortest route, the cliff of 200 um of M2, and a pi route.
SEARCHED = (nets.Point("rc", "M2", 20, 0.75, 10, 200), nets.Point("rc", "M2", 200, 0.6, 10, 200),
            nets.Point("pi", "M3", 130, 0.4, 10, 600))
CELL_RUNS = 400                    # transients on the cell, glitch and switching
NETWORK_RUNS = 400                 # predicted networks of the switching victim


def benched_keys(model, path):
    """The held levels whose glitch verdict passes and the output edges whose switching
    verdict passes, from the model file; the bench judges these alone."""
    try:
        helds = verdicts.passing(model, "glitch", path)
        edges = verdicts.passing(model, "switching", path)
    except verdicts.VerdictError as error:
        raise BenchError(str(error)) from None
    if not helds:
        raise BenchError(f"{path}: no held level of the glitch model passes, so the glitch has "
                         "nothing to bench")
    if not edges:
        raise BenchError(f"{path}: no output edge of the switching model passes, so the "
                         "switching victim has nothing to bench")
    return helds, edges


def xtalk_bench(environ, root="."):
    """DFFHQNx1's quiet and switching victim on the held-out list, simulated against the
    prediction."""
    found = settings(environ)
    kit = Kit()
    corner = checked_corner(kit, found)
    root = Path(root)
    model_path = root / "models" / corner.name / f"{XTALK_CELL}.json"
    try:
        model = json.loads(model_path.read_text())
        couts = {held: model["cout_hold"][f"{held}_fF"] * 1e-15 for held in glitch.HELD}
        tables = model["switching"]["tables"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{model_path}: no holding tables, cout_hold or device tables "
                         f"({error})") from None
    helds, edges = benched_keys(model, model_path)
    header = read_header(kit.header_file)
    layers = nets.read_layers(kit.setrc_file, header)
    try:
        load = liberty.read_pin_capacitance_f(root / "lib" / corner.name /
                                              f"{glitch.FAR_CELL}.lib", glitch.FAR_CELL,
                                              glitch.FAR_PIN)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None

    decks = []
    for held in helds:
        for form in nets.FORMS:
            deck, points = glitch.glitch_deck(kit, corner, XTALK_CELL, found["netlist"], held, form,
                                             nets.HELD_OUT, layers, load,
                                             glitch.window_resistance(model, held),
                                             models=found["header"])
            decks.append((held, deck, points))
    cache = environ.get("TOCSIN_CACHE") or root / "build" / "cache"
    runner = Counted(Runner(found["folder"], kit.osdi, jobs=len(os.sched_getaffinity(0)),
                            progress=False, cache=cache))
    results = runner.run([deck for _, deck, _ in decks], label="xtalk")

    rows = []
    for (held, deck, points), result in zip(decks, results):
        references = glitch.read_glitches(result, deck.path, points, held, corner.vdd)
        hold = glitch.holding_current(model, held, corner.vdd)
        resistance = glitch.window_resistance(model, held)
        predictions = [glitch.predicted_glitch(point, layers, load, couts[held], hold, held,
                                              corner.vdd,
                                              glitch.window(point, layers, load, resistance))
                       for point in points]
        rows += glitch.compare(points, references, predictions, held)
    switching, networks = switching_bench(runner, kit, corner, found, model, tables, layers,
                                          load, edges)
    return {"glitch": rows, "switching": switching, "networks": networks}, runner.transients


class Counted:
    """A runner that counts the transients of every deck asked of it, cached or run."""

    def __init__(self, runner):
        self.runner = runner
        self.transients = 0

    @property
    def jobs(self):
        return self.runner.jobs

    def run(self, decks, label="decks"):
        self.transients += sum(deck.transients for deck in decks)
        return self.runner.run(decks, label=label)


def switching_bench(runner, kit, corner, found, model, tables, layers, load, edges):
    """Quiet delay on every held-out point and push-out and speed-up on SEARCHED, each output
    edge of edges, from signoff's netlist against the model file's prediction; and the
    networks solved."""
    missing = [point.label for point in SEARCHED if point not in nets.HELD_OUT]
    if missing:
        raise BenchError(f"searched point {missing[0]} is not on the held-out list")
    # each edge's points run quiet alone, and those searched
    lists = {edge: ([point for point in nets.HELD_OUT if point not in SEARCHED], SEARCHED)
             for edge in edges}

    references = {}
    for edge, (quiet_only, searched) in lists.items():
        held = "high" if edge == "rise" else "low"
        plan = (found["netlist"], glitch.window_resistance(model, held))
        for kinds, points in (((), quiet_only), (tuple(delay.KINDS), searched)):
            if points:
                references.update(delay.simulated_cases(
                    runner, kit, corner, {(XTALK_CELL, edge): plan + (points,)}, layers, load,
                    models=found["header"], label="switching", kinds=kinds))

    solved = []

    def counted(function, tasks):
        tasks = list(tasks)
        solved.append(len(tasks))
        return mapper(function, tasks)

    rows = []
    with switch.prediction_pool(len(os.sched_getaffinity(0))) as mapper:
        for edge, (quiet_only, searched) in lists.items():
            victim = switch.edge_victim(model, tables, edge, layers, load, corner.vdd)
            stage = switch.model_stage(model, edge)
            predicted = switch.predicted_cases(victim, stage, quiet_only, counted, kinds=())
            if searched:
                predicted.update(switch.predicted_cases(victim, stage, searched, counted))
            simulated = {point: references[(XTALK_CELL, edge, point)] for point in nets.HELD_OUT}
            rows += switch.compare_cases(nets.HELD_OUT, edge, simulated, predicted)
    return rows, sum(solved)


def xtalk_report(found, transients):
    rows = found["glitch"]
    lines = [f"{XTALK_CELL} held {row['held']}, {row['point'].label}: simulated "
             f"{row['reference']['peak_pct_vdd']:+.3f}% of VDD over {row['reference']['width_ps']:.2f} "
             f"ps, predicted {row['predicted']['peak_pct_vdd']:+.3f}% over "
             f"{row['predicted']['width_ps']:.2f} ps" for row in rows]
    peak = glitch.worst(rows, "peak_error_pct_vdd")
    width = glitch.worst(rows, "width_ratio")
    lines += [f"worst peak error {peak['peak_error_pct_vdd']:+.3f}% of VDD: held {peak['held']}, "
              f"{peak['point'].label}",
              f"worst width error {width['width_error_ps']:+.3f} ps: held {width['held']}, "
              f"{width['point'].label}"]

    switching = found["switching"]
    for row in switching:
        where = f"{XTALK_CELL} {row['edge']} output, {row['point'].label}"
        if "error" in row:
            lines.append(f"{where}: {row['error']}")
            continue
        text = (f"{where}: quiet delay simulated {row['delay_simulated_ps']:.2f} ps, predicted "
                f"{row['delay_predicted_ps']:.2f} ps")
        for kind, name in delay.KINDS.items():
            if kind in row:
                change = row[kind]
                text += (f"; {name} simulated {change['simulated_ps']:+.2f} ps at "
                         f"{change['simulated_offset_ps']:+.2f} ps, predicted "
                         f"{change['predicted_ps']:+.2f} ps at "
                         f"{change['predicted_offset_ps']:+.2f} ps")
        lines.append(text)
    figures = switch.figures(switching)
    slowest = switch.worst_row(switching)
    lines.append(f"worst quiet delay error {slowest['delay_error_ps']:+.3f} ps: "
                 f"{slowest['edge']} output, {slowest['point'].label}")
    for kind, name in delay.KINDS.items():
        row = switch.worst_row(switching, kind)
        lines.append(f"worst {name} error {row[kind]['error_ps']:+.3f} ps: {row['edge']} output, "
                     f"{row['point'].label}")
    if transients > CELL_RUNS or found["networks"] > NETWORK_RUNS:
        raise BenchError(f"{transients} cell transients and {found['networks']} networks, over "
                         f"the bench's {CELL_RUNS} and {NETWORK_RUNS}")
    lines += [f"glitch_err_pct_vdd = {abs(peak['peak_error_pct_vdd']):.6g}",
              f"glitch_width_err_ratio = {width['width_ratio']:.6g}",
              f"delay_err_ratio = {figures['delay_err_ratio']:.6g}",
              f"delta_err_ratio = {figures['delta_err_ratio']:.6g}",
              f"pushout_least_ps = {figures['pushout_least_ps']:.6g}",
              f"speedup_least_ps = {figures['speedup_least_ps']:.6g}",
              f"transients = {transients}",
              f"networks = {found['networks']}"]
    return lines


def report(rows, transients):
    lines = [f"{row['cell']} {row['edge']} output, CL {row['load_fF']:g} fF: simulated "
             f"{row['simulated_pct_vdd']:.3f}% of VDD at {row['simulated_time_ps']:.3f} ps, model "
             f"{row['model_pct_vdd']:.3f}% at {row['model_time_ps']:.3f} ps" for row in rows]
    peak = waveform.worst(rows, "error_pct_vdd")
    time = waveform.worst(rows, "time_error_ps")
    lines += [f"worst peak error {peak['error_pct_vdd']:+.3f}% of VDD: {peak['cell']} "
              f"{peak['edge']} output at {peak['load_fF']:g} fF",
              f"overshoot_err_pct_vdd = {abs(peak['error_pct_vdd']):.6g}",
              f"overshoot_time_err_ps = {abs(time['time_error_ps']):.6g}",
              f"transients = {transients}"]
    return lines


BENCHES = ("buffer", "xtalk")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m tocsin.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[0]
    run, write = {"buffer": (buffer_bench, report), "xtalk": (xtalk_bench, xtalk_report)}[name]
    try:
        rows, transients = run(os.environ)
        print("\n".join(write(rows, transients)))
    except (BenchError, KitError, SpiceError, verdicts.VerdictError, waveform.WaveformError,
            glitch.XtalkError, nets.NetError) as error:
        print(f"bench {name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"bench {name}: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"bench {name}: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
