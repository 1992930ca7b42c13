import argparse
import contextlib
import errno
import json
import os
import re
import sys
from pathlib import Path

from tocsin import views
from tocsin.cell import liberty, verilog
from tocsin.cell.pin_cap import pin_cap_deck, read_pin_caps
from tocsin.cell.timing import (FLOPS, CharacterisationError, arc_tables, check_thresholds,
                                grid_parts, window_deck, window_from)
from tocsin.corners import BUILT, CORNER_NAMES, kit_corners
from tocsin.kit import CELLS, Kit, KitError, cell_area, read_header, write_cell_netlist
from tocsin.spice import (Interrupted, Runner, SpiceError, interrupts_ignored, ngspice_version,
                          run_id, version_probes)
from tocsin.stage import buffer, device, device_table, sizing, verdicts, waveform
from tocsin.xtalk import delay, glitch, nets, pairs, switch

SAMPLE_LIBERTY = "Liberty (CI sample, first, middle and last index of each axis)"

# the comment block that names the run, at the top of a Liberty or Verilog file
RUN_BANNER = {
    ".lib": re.compile(r"\A/\*.*?\*/\n", re.DOTALL),
    ".v": re.compile(r"\A(?://[^\n]*\n)+"),
    ".md": re.compile(r"\A# [^\n]*\n\nWritten by `tocsin run` \(tocsin/cli\.py\), run `[^`]*`\.\n"),
}


class UsageError(ValueError):
    """A corner, cell or option that tocsin run cannot take."""


# ARGUMENTS
def run_plan(args):
    """Corners and their cells, each once and in the order given, checked before the kit is read."""
    if args.jobs is not None and args.jobs < 1:
        raise UsageError(f"--jobs must be 1 or more, not {args.jobs}")
    plan = {}
    for corner in dict.fromkeys(args.corner or BUILT):
        if corner not in CORNER_NAMES:
            raise UsageError(f"no corner named {corner}; corners: {', '.join(CORNER_NAMES)}")
        if corner not in BUILT:
            raise UsageError(f"corner {corner} is not built yet; built: {', '.join(BUILT)}")
        built = BUILT[corner]
        for cell in args.cell or []:
            if cell not in CELLS:
                raise UsageError(f"no cell named {cell}; built at {corner}: {', '.join(built)}")
            if cell not in built:
                raise UsageError(f"cell {cell} is not built yet at {corner}; "
                                 f"built: {', '.join(built)}")
        plan[corner] = list(dict.fromkeys(args.cell or built))
    return plan


def check_writable(folder, role):
    """Fail at the start, not after the decks, on a folder that cannot be made or written.

    The probe file goes in the nearest folder that exists and is removed, so nothing is left.
    The error names the folder's role (output, build or cache folder) with its path.
    """
    folder = Path(folder).absolute()
    existing = folder
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, f"cannot be made, {existing} is not a folder",
                                 f"{role} {folder}")
    probe = existing / f".tocsin-probe-{os.getpid()}"
    try:
        probe.touch(exist_ok=False)
        probe.unlink()
    except OSError as error:
        where = "" if existing == folder else f"cannot be made in {existing}, "
        raise OSError(error.errno, where + error.strerror, f"{role} {folder}") from None


def cache_folder(args):
    """--cache, else $TOCSIN_CACHE, else <build>/cache."""
    chosen = args.cache or os.environ.get("TOCSIN_CACHE") or Path(args.build) / "cache"
    return Path(chosen)


# RUN
def banner(kind, cell, corner, run, cache):
    return [f"{kind} of {cell} at {corner.label}, written by tocsin run (tocsin/cli.py)",
            f"run {run}: every figure is from ngspice {ngspice_version(cache)} on the kit's "
            ".sp netlist"]


def counted(cells, kind):
    """A progress bar's name for a set of cells: the cell itself, or how many."""
    return cells[0] if len(cells) == 1 else f"{len(cells)} {kind}"


def corner_outputs(runner, kit, header, corner, cells, out, build, run, sample=False):
    """Texts of the corner's model, libraries and Verilog models, keyed by where they go.

    The CI sample writes the models from the training lists alone and each flop's Liberty on
    the sub-grid, with no Verilog and no report. A full run writes those sub-grid libraries
    too, from the same decks.
    """
    name = corner.name
    points = nets.TRAINING if sample else nets.TRAINING + nets.HELD_OUT
    model = device.fit_corner(runner, kit, corner, run_id=run)
    outputs = {out / "models" / name / "alpha.json": device.alpha_text(model)}

    flops = [cell for cell in cells if cell in FLOPS]
    netlists = {cell: write_cell_netlist(kit, cell, build / "netlist") for cell in flops}
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    levels = check_thresholds(header)
    probes = {cell: window_deck(kit, corner, cell, netlists[cell], [s * 1e-12 for s in slews_ps],
                                [c * 1e-15 for c in loads_ff], levels)
              for cell in flops}
    caps = {cell: pin_cap_deck(kit, corner, cell, netlists[cell]) for cell in flops}
    buffers = {cell: buffer.buffer_decks(kit, corner, cell) for cell in cells}
    waves = {cell: (waveform.cgd_deck(corner, buffers[cell][0]),
                    waveform.step_deck(corner, buffers[cell][0])) for cell in cells}
    inverters = sizing.sizing_decks(kit, corner, build / "netlist")
    switching = [cell for cell in cells if cell in delay.SWITCHING]
    tables = {cell: device_table.table_deck(corner, buffers[cell][0]) for cell in switching}

    # The window decks lead the first batch, since the clock-to-Q rows of the second wait on them
    batch = list(probes.values()) + [caps[cell] for cell in flops]
    batch += [deck for cell in cells for deck in buffers[cell][1]]
    batch += [deck for cell in cells for deck in waves[cell]]
    batch += [deck for _, deck in inverters]
    batch += list(tables.values())
    results = dict(zip((deck.name for deck in batch),
                       runner.run(batch, label=f"{name} {counted(cells, 'cells')}, stages")))

    laws = sizing.sizing_model(corner, model, inverters,
                               [results[deck.name] for _, deck in inverters], run)
    outputs[out / "models" / name / "sizing.json"] = buffer.model_text(laws)
    stage_models = {}
    for cell in cells:
        stage, decks = buffers[cell]
        stage_model = buffer.buffer_model(stage, corner, model, decks,
                                          [results[deck.name] for deck in decks], run)
        stage_model["sizing"] = sizing.stage_sizing(laws, stage_model)
        cgd_deck, step_deck = waves[cell]
        cgd = waveform.read_cgd(results[cgd_deck.name], cgd_deck.path, corner.vdd)
        steps = waveform.read_step(results[step_deck.name], step_deck.path)
        stage_model["cgd"], stage_model["waveform"] = waveform.waveform_model(
            cgd, steps, stage_model["holding"], corner.vdd)
        stage_models[cell] = stage_model

    # second batch: the clock-to-Q rows, cout_hold and the quiet victim of every cell
    grids = {cell: grid_parts(kit, corner, cell, netlists[cell], header,
                              window_from(results[probes[cell].name], probes[cell], corner.vdd,
                                          [c * 1e-15 for c in loads_ff]), sample)
             for cell in flops}
    load = far_load(results, caps, corner, out)
    crosstalk = xtalk_decks(kit, corner, cells, header, build, stage_models, load,
                            () if sample else points)
    batch = [part.deck for cell in flops for part in grids[cell]]
    batch += [deck for plan in crosstalk.values() for deck in plan["decks"]]
    label = f"{name} {counted(cells, 'cells')}, clock-to-Q and crosstalk"
    results.update(zip((deck.name for deck in batch), runner.run(batch, label=label)))

    figures = {}
    for cell in cells:
        stage_model = stage_models[cell]
        stage_model["cout_hold"], figures[cell] = xtalk_figures(crosstalk[cell], results,
                                                                stage_model, corner.vdd)

    # third part: the switching victim, simulated by offset searches and predicted
    device_tables = {cell: device_table.read_tables(results[deck.name], deck.path, corner.vdd)
                     for cell, deck in tables.items()}
    rows = switching_figures(runner, kit, corner, header, build, stage_models, device_tables,
                             load, points, predict=not sample)
    for cell in cells:
        stage_model = stage_models[cell]
        stage_model["lists"] = ["training"] if sample else ["training", "held-out"]
        if sample:
            stage_model["verdicts"] = verdicts.model_verdicts(stage_model, kinds=("overshoot",))
        else:
            edges = {edge: rows[(cell, edge)] for edge in switch.EDGES if (cell, edge) in rows}
            stage_model["verdicts"] = verdicts.model_verdicts(
                stage_model, figures[cell]["rows"]["table"], edges)
        outputs[out / "models" / name / f"{cell}.json"] = buffer.model_text(stage_model)
    if not sample:
        outputs[out / "reports" / f"xtalk.{name}.md"] = (
            glitch.report_text(corner, figures, run) + switch.report_text(cells, rows))

    # Liberty of every flop on the sub-grid, and on the whole grid with its Verilog
    for cell in flops:
        pins = read_pin_caps(results[caps[cell].name], cell, corner.vdd, caps[cell].path)
        area = cell_area(kit.lef_file, cell)
        parts = grids[cell]
        found = [results[part.deck.name] for part in parts]
        sub_grid = arc_tables(cell, header, parts, found, corner.vdd, sample=True)
        outputs[out / "lib" / "sample" / name / f"{cell}.lib"] = flop_library(
            cell, corner, header, area, pins, sub_grid,
            banner(SAMPLE_LIBERTY, cell, corner, run, runner.cache))
        if sample:
            continue
        arcs = arc_tables(cell, header, parts, found, corner.vdd)
        lib_text = flop_library(cell, corner, header, area, pins, arcs,
                                banner("Liberty", cell, corner, run, runner.cache))
        text, _ = verilog.flop_model(liberty.parse_library(lib_text), cell,
                                     banner("Verilog model", cell, corner, run, runner.cache))
        outputs[out / "lib" / name / f"{cell}.lib"] = lib_text
        outputs[out / "verilog" / name / f"{cell}.v"] = text
    return outputs


def flop_library(cell, corner, header, area, pins, arcs, banner_lines):
    library = liberty.library_group(cell, corner, header)
    library.groups.append(liberty.flop_cell_group(cell, area, pins, arcs))
    return liberty.library_text(library, banner_lines)


# CROSSTALK
def far_load(results, caps, corner, out):
    """The D pin capacitance of our DFFHQNx1 Liberty in F, at each far end: from this run's
    pin capacitance deck, or else from the Liberty in out."""
    cell = glitch.FAR_CELL
    if cell in caps:
        pins = read_pin_caps(results[caps[cell].name], cell, corner.vdd, caps[cell].path)
        return liberty.pin_capacitance(pins[glitch.FAR_PIN]) * 1e-15
    path = out / "lib" / corner.name / f"{cell}.lib"
    return liberty.read_pin_capacitance_f(path, cell, glitch.FAR_PIN)


def xtalk_decks(kit, corner, cells, header, build, stage_models, load, points):
    """The cout_hold decks of each cell at each level it can hold, and the glitch decks of
    points, if any."""
    layers = nets.read_layers(kit.setrc_file, header)
    plans = {}
    for cell in cells:
        netlist = write_cell_netlist(kit, cell, build / "netlist")
        helds = [held for held in glitch.HELD if held in glitch.HOLD_PINS[cell]]
        plan = {"layers": layers, "load": load, "helds": helds, "couts": {}, "glitches": []}
        for held in helds:
            plan["couts"][held] = glitch.cout_hold_deck(kit, corner, cell, netlist, held)
            resistance = glitch.window_resistance(stage_models[cell], held)
            for form in sorted({point.form for point in points}):
                deck, listed = glitch.glitch_deck(kit, corner, cell, netlist, held, form, points,
                                                 layers, load, resistance)
                plan["glitches"].append((held, deck, listed))
        plan["decks"] = list(plan["couts"].values()) + [deck for _, deck, _ in plan["glitches"]]
        plans[cell] = plan
    return plans


def xtalk_figures(plan, results, stage_model, vdd):
    """cout_hold of the model, and the table and linear RON predictions against the reference."""
    couts = {held: glitch.read_cout_hold(results[deck.name], deck.path)
             for held, deck in plan["couts"].items()}
    rows = {"table": [], "linear": []}
    for held, deck, points in plan["glitches"]:
        references = glitch.read_glitches(results[deck.name], deck.path, points, held, vdd)
        resistance = glitch.window_resistance(stage_model, held)
        holds = {"table": glitch.holding_current(stage_model, held, vdd),
                 "linear": glitch.linear_current(resistance, held, vdd)}
        for kind, hold in holds.items():
            predictions = [glitch.predicted_glitch(point, plan["layers"], plan["load"],
                                                  couts[held], hold, held, vdd,
                                                  glitch.window(point, plan["layers"],
                                                               plan["load"], resistance))
                           for point in points]
            rows[kind] += glitch.compare(points, references, predictions, held)
    cout_hold = {f"{held}_fF": couts[held] * 1e15 for held in couts}
    return cout_hold, {"rows": rows, "helds": plan["helds"]}


def switching_figures(runner, kit, corner, header, build, stage_models, tables, load, points,
                      predict=True):
    """The stage input of each switching cell and edge, fitted on the training list, and the
    rows of points, with the table model and the linear macromodel beside it, unless predict
    is false."""
    layers = nets.read_layers(kit.setrc_file, header)
    plans = {}
    for cell in tables:
        netlist = write_cell_netlist(kit, cell, build / "netlist")
        for edge in switch.EDGES:
            held = "high" if edge == "rise" else "low"
            plans[(cell, edge)] = (netlist, glitch.window_resistance(stage_models[cell], held),
                                   points)
    references = delay.simulated_cases(runner, kit, corner, plans, layers, load,
                                             label=f"{corner.name} switching victim")
    rows = {}
    with switch.prediction_pool(runner.jobs) as mapper:
        for cell, cell_tables in tables.items():
            model = stage_models[cell]
            entry = {"tables": switch.stored_tables(cell_tables)}
            for edge in switch.EDGES:
                found = {point: references[(cell, edge, point)] for point in points}
                entry[edge], rows[(cell, edge)] = switch.edge_figures(
                    model, cell_tables, edge, layers, load, corner.vdd, found, mapper, predict)
            model["switching"] = entry
    return rows


# OUTPUTS
def values_text(path, text):
    """An output's text without the run that wrote it."""
    if path.suffix == ".json":
        model = json.loads(text)
        if not isinstance(model, dict):
            raise ValueError("not a JSON object")
        model.pop("run_id", None)
        return json.dumps(model, sort_keys=True)
    return RUN_BANNER[path.suffix].sub("", text, count=1)


def same_values(path, text):
    if not path.is_file():
        return False
    try:
        return values_text(path, path.read_text()) == values_text(path, text)
    except ValueError:
        return False


def place_outputs(outputs):
    """Write every changed output and remove every one given as None, or do neither; return
    the paths written or removed.

    A file whose values are unchanged is left as it is, so its banner keeps the run that made
    them. Every text is written next to its target first, and every target about to be replaced
    or removed gets a hard link beside it, which fails on a file that cannot be replaced. Only
    then are the texts renamed into place, and a rename that fails puts back the files already
    replaced.
    """
    removed = [path for path, text in outputs.items() if text is None and path.exists()]
    changed = {path: text for path, text in outputs.items()
               if text is not None and not same_values(path, text)}
    for path in list(changed) + removed:
        if path.is_dir() or (path.exists() and not path.is_file()):
            raise OSError(errno.EISDIR, "an output goes here, but this is not a file", str(path))

    made = []
    staged = {}
    kept = {}
    placed = []
    finished = False
    try:
        for path, text in changed.items():
            made += make_folders(path.parent)
            staged[path] = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            with named(path):
                staged[path].write_text(text)
        for path in [path for path in changed if path.exists()] + removed:
            kept[path] = path.with_name(f".{path.name}.{os.getpid()}.old")
            kept[path].unlink(missing_ok=True)
            with named(path):
                os.link(path, kept[path])

        with interrupts_ignored():
            try:
                for path, scratch in staged.items():
                    with named(path):
                        scratch.replace(path)
                    placed.append(path)
                for path in removed:
                    with named(path):
                        path.unlink()
                    placed.append(path)
            except OSError as error:
                lost = put_back(placed, kept)
                if lost:
                    names = ", ".join(str(path) for path in lost)
                    raise OSError(error.errno, f"{error.strerror}, and {names} could not be put "
                                  "back", error.filename) from None
                raise
        finished = True
    finally:
        for scratch in list(staged.values()) + list(kept.values()):
            scratch.unlink(missing_ok=True)
        if not finished:
            for folder in reversed(made):
                with contextlib.suppress(OSError):
                    folder.rmdir()
    return list(changed) + removed


def make_folders(folder):
    """Make a folder and its missing parents; return those made, outermost first."""
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    for folder in reversed(missing):
        with named(folder):
            folder.mkdir()
    return list(reversed(missing))


@contextlib.contextmanager
def named(path):
    """An OSError inside the block names the output path, not a scratch file or nothing."""
    try:
        yield
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(path)) from None


def put_back(placed, kept):
    """Undo the renames and removals already made, newest first; return the paths that could
    not be put back, whose .old links are then kept."""
    lost = []
    for path in reversed(placed):
        try:
            if path in kept:
                os.replace(kept.pop(path), path)
            else:
                path.unlink()
        except OSError:
            lost.append(path)
            kept.pop(path, None)
    return lost


def characterise(args, plan):
    out = Path(args.out)
    build = Path(args.build)
    cache = cache_folder(args)
    kinds = ("models", "lib/sample") if args.sample else ("models", "lib", "lib/sample",
                                                          "verilog")
    for folder in [out / kind / corner for kind in kinds for corner in plan]:
        check_writable(folder, "output folder")
    check_writable(build, "build folder")
    check_writable(cache, "cache folder")

    kit = Kit()
    header = read_header(kit.header_file)
    check_thresholds(header)
    corners = kit_corners(kit)
    runner = Runner(build, kit.osdi, jobs=args.jobs, progress=not args.quiet, cache=cache)
    run = run_id(kit, runner.cache)
    print(f"tocsin run {run}")

    try:
        outputs = {}
        for name, cells in plan.items():
            outputs.update(corner_outputs(runner, kit, header, corners[name], cells, out, build,
                                          run, args.sample))
        written = place_outputs(outputs)
    except Interrupted:
        raise
    except KeyboardInterrupt:
        raise Interrupted(runner.ran, 0) from None

    for path, text in outputs.items():
        if text is None:
            state = "removed, the cell is left out" if path in written else "left out"
        else:
            state = "written" if path in written else "same values, left as it was"
        print(f"{path}: {state}")
    for path, text in outputs.items():
        model = json.loads(text) if path.suffix == ".json" and text is not None else {}
        for kind in model.get("verdicts", {}):
            passed = verdicts.passing(model, kind, path)
            for key in model["verdicts"][kind]:
                if key not in passed:
                    print(f"{model['cell']} at {model['corner']['name']}: "
                          f"{verdicts.miss(model, kind, path, key)}")
    print(f"decks run {runner.ran}, cache hits {runner.hits}, transients {runner.transients}, "
          f"ngspice CPU {runner.seconds:.1f} s, ngspice started {runner.ran + version_probes()} times")


def check_views(args):
    kit = Kit()
    gates = views.merge_gate_libs(kit.platform / "lib" / "NLDM", Path(args.build) / "views" / "gates.lib")
    libs = [Path(path) for path in args.lib]
    views.sta_reads(libs)
    print(f"OpenSTA read {len(libs)} libraries with no warning")
    for lib in libs:
        counts = views.yosys_maps(lib, gates)
        print(f"Yosys mapped shift4 with {lib}: "
              + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
    if args.verilog:
        views.icarus_reads(args.verilog)
        print(f"Icarus compiled {len(args.verilog)} models with -gspecify and no message")


# COMMAND LINE
def run_epilog():
    corners = ", ".join(f"{name} ({'built' if name in BUILT else 'not built yet'})"
                        for name in CORNER_NAMES)
    cells = "\n".join(f"cells built at {corner}: {', '.join(cells)}"
                      for corner, cells in BUILT.items())
    views = ", ".join(cell for cell in CELLS if cell in FLOPS)
    return (f"corners: {corners}\n{cells}\n"
            "Every cell gets its output-stage buffer model, and the kit's inverters INVxp33 to\n"
            "INVx13 give the sizing laws in models/<corner>/sizing.json.\n"
            f"Liberty and Verilog are written for {views},\n"
            "each once its arcs are built. Each output edge or held level of the overshoot,\n"
            "glitch and switching models is judged by its own spec rows on the held-out loads\n"
            "or list, and the benches and tocsin xtalk take only those whose verdict in the\n"
            "model file passes.\n"
            "A full run also writes lib/sample/<corner>/, each flop's Liberty on the first,\n"
            "middle and last index of each axis, from the same decks that --sample runs.\n\n"
            "The kit is found through two environment variables: PDK_ROOT, the folder that holds\n"
            "asap7/, and FLOW_HOME, the folder that holds platforms/asap7/.")


def parser():
    top = argparse.ArgumentParser(prog="tocsin")
    commands = top.add_subparsers(dest="command", metavar="command",
                                  title="commands (one is required)")
    run = commands.add_parser("run", help="characterise cells and write their views",
                              epilog=run_epilog(),
                              formatter_class=argparse.RawDescriptionHelpFormatter)
    run.add_argument("--corner", action="append", default=None,
                     help=f"corner, one of {', '.join(CORNER_NAMES)}; repeat for more "
                          "(default: every built one)")
    run.add_argument("--cell", action="append", default=None,
                     help="cell by its full name, such as DFFHQNx1_ASAP7_75t_R; repeat for more "
                          "(default: every built one)")
    run.add_argument("--out", default=".",
                     help="folder for models/, lib/ and verilog/ (default: .)")
    run.add_argument("--build", default="build",
                     help="folder for netlists, decks and failed runs (default: build)")
    run.add_argument("--cache", default=None,
                     help="folder of deck values, which runs naming the same folder share "
                          "(default: $TOCSIN_CACHE, else <build>/cache)")
    run.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: nproc)")
    run.add_argument("--sample", action="store_true",
                     help="the CI sample: the models from the training lists alone and each "
                          "flop's Liberty on the first, middle and last index of each axis, in "
                          "lib/sample/; no Verilog and no report")
    run.add_argument("--quiet", action="store_true", help="no progress bars")
    pairs = commands.add_parser("xtalk", help="predict the glitch or the switching delay on your "
                                              "own victim and aggressor pairs")
    pairs.add_argument("pairs", metavar="PAIRS.csv",
                       help="one pair a row: cell, corner, form, layer, length_um, share, slew_ps, "
                            "driver_ohm, and held for a glitch or edge and aggressor for a "
                            "switching victim")
    pairs.add_argument("--out", required=True, metavar="PREDICTED.csv",
                       help="the pairs with the predicted peak and width, or delay, change and "
                            "kept offset")
    pairs.add_argument("--reference", action="store_true",
                       help="also simulate each pair on the kit's cell and give the errors")
    pairs.add_argument("--build", default="build",
                       help="folder for netlists, decks and the cache (default: build)")
    pairs.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: nproc)")
    check = commands.add_parser("views", help="OpenSTA, Yosys and Icarus read the written views")
    check.add_argument("--lib", nargs="+", required=True, help="Liberty files")
    check.add_argument("--verilog", nargs="*", default=[], help="Verilog models")
    check.add_argument("--build", default="build", help="scratch folder (default: build)")
    return top


def os_error_line(error):
    if error.filename is None:
        return str(error)
    if error.filename2 is not None:
        return f"{error.filename} -> {error.filename2}: {error.strerror}"
    return f"{error.filename}: {error.strerror}"


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    if args.command is None:
        top.error("a command is required: run (characterise cells and write their views), "
                  "xtalk (predict crosstalk on your own pairs) or views (OpenSTA, Yosys and "
                  "Icarus read the written views)")
    if args.command == "xtalk":
        return pairs.main_xtalk(args.pairs, args.out, args.reference, args.build,
                                args.jobs or len(os.sched_getaffinity(0)))
    try:
        if args.command == "run":
            characterise(args, run_plan(args))
        else:
            check_views(args)
    except UsageError as error:
        print(f"tocsin: {error}", file=sys.stderr)
        return 2
    except (KitError, SpiceError, CharacterisationError, device.DeviceFitError,
            buffer.BufferError, sizing.SizingError, liberty.LibertyError,
            views.ViewError, waveform.WaveformError, glitch.XtalkError, nets.NetError,
            device_table.DeviceTableError, verdicts.VerdictError) as error:
        print(f"tocsin: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tocsin: {os_error_line(error)}", file=sys.stderr)
        return 1
    except Interrupted as interrupt:
        print(f"tocsin: interrupted, {interrupt.cached} decks cached, {interrupt.not_run} not run",
              file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        when = " before any deck ran" if args.command == "run" else ""
        print(f"tocsin: interrupted{when}", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
