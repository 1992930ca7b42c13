import argparse
import csv
import json
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from tocsin.cell.liberty import TABLES, read_library
from tocsin.cell.timing import (CharacterisationError, Window, check_thresholds, clock_to_q_row,
                                read_row)
from tocsin.corners import kit_corners
from tocsin.kit import Kit, KitError, read_header, write_cell_netlist
from tocsin.spice import Deck, Runner, SpiceError, run_id

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class CompareError(ValueError):
    """A signoff reference table or report that cannot be read."""


@dataclass
class Entry:
    cell: str
    arc: str
    table: str
    row: int
    column: int
    own_ps: float
    kit_ps: float

    @property
    def error(self):
        return self.own_ps / self.kit_ps - 1


# READERS
def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: signoff reference table not found")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise CompareError(f"{path}: header {header}, not {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise CompareError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            cell, arc, _, table, index, own, kit = fields
            try:
                row, column = (int(word) for word in index.split())
                own_ps, kit_ps = float(own), float(kit)
            except ValueError:
                raise CompareError(f"{path}:{number}: unparsed entry {','.join(fields)}")
            if table not in TABLES:
                raise CompareError(f"{path}:{number}: unknown table {table}")
            if not kit_ps > 0 or not own_ps > 0:
                raise CompareError(f"{path}:{number}: a delay or slew that is not positive")
            entries.append(Entry(cell, arc, table, row, column, own_ps, kit_ps))
    if not entries:
        raise CompareError(f"{path}: no entries")
    return entries


def read_median(report_path, corner):
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
        figures = report["checks"]["reference"]["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: no reference check in the signoff report ({error})")
    pattern = re.compile(rf"kit_median_error_{re.escape(corner)}_(plain|extracted)_pct")
    matches = [name for name in figures if pattern.fullmatch(name)]
    if len(matches) != 1:
        raise CompareError(f"{path}: {len(matches)} median figures for corner {corner}, not one")
    return matches[0], float(figures[matches[0]]["value"]), report.get("version", "")


def library_run(lib_path):
    """The run named in the first comment of a Liberty written by tocsin."""
    for line in Path(lib_path).read_text().splitlines()[:4]:
        words = line.split()
        if words[:1] == ["run"]:
            return words[1].rstrip(":")
    raise CompareError(f"{lib_path}: no run in the first comment")


# SUMMARY
def summarise(entries):
    """Per cell and table: median error, the largest error by magnitude with its sign and point."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.table), []).append(entry)
    rows = []
    for (cell, table), members in sorted(groups.items()):
        errors = [member.error for member in members]
        largest = max(members, key=lambda member: abs(member.error))
        rows.append({"cell": cell, "table": table, "count": len(members),
                     "median": statistics.median(errors), "largest": largest,
                     "above": sum(error > 0 for error in errors)})
    return rows


def slew_trend(entries, slews):
    """Median error of each slew index over every table and load."""
    by_row = {}
    for entry in entries:
        by_row.setdefault(entry.row, []).append(entry.error)
    return [(slews[row], statistics.median(errors)) for row, errors in sorted(by_row.items())]


def _percent(value):
    return f"{value * 100:+.1f}%"


def write_report(path, entries, libraries, median, source, study=None):
    """Markdown of the comparison; `libraries` maps each cell to its Liberty file."""
    first = read_library(next(iter(libraries.values())))
    template = first.get_group("lu_table_template", "delay_template_7x7")
    slews = [float(value) for value in template.get_array("index_1").flatten()]
    loads = [float(value) for value in template.get_array("index_2").flatten()]
    runs = sorted({library_run(lib) for lib in libraries.values()})
    figure, value, version = median

    lines = [
        "# Our delays and slews against the kit's tables at tt",
        "",
        f"Generated by `python -m tocsin.cell.kit_compare` from the reference table of signoff "
        f"{version} (`{source}`), for the libraries of run "
        f"{', '.join(f'`{run}`' for run in runs)}. Error is our value over the kit's, less one.",
        "",
        f"signoff gives {figure} = {value:.2f}% over {len(entries)} entries.",
        "",
        "| cell | table | entries | above the kit | median error | largest error | at slew, load |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in summarise(entries):
        largest = row["largest"]
        lines.append(f"| {row['cell']} | {row['table']} | {row['count']} | {row['above']} | "
                     f"{_percent(row['median'])} | {_percent(largest.error)} | "
                     f"{slews[largest.row]:g} ps, {loads[largest.column]:g} fF |")
    lines += ["", "Median error over every table and load, by clock slew:", "",
              "| clock slew (ps) | median error |", "|---|---|"]
    lines += [f"| {slew:g} | {_percent(error)} |" for slew, error in slew_trend(entries, slews)]
    if study:
        lines += ["", *study]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(path)
    return path


# DRIVEN CLOCK STUDY
INVERTERS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "INVx8_ASAP7_75t_R",
             "INVx13_ASAP7_75t_R"]
EXTRA_LOADS_F = [0.0] + [0.25e-15 * 2 ** power for power in range(10)]     # 0 to 128 fF
STUDY_CELL = "DFFHQNx1_ASAP7_75t_R"
STUDY_LOAD_F = 0.72e-15
STUDY_MARGIN_S = 600e-12
SLEW_AGREEMENT = 0.02
CLOCK_SOURCE = re.compile(r"^vclk clk 0 pwl\((.*)\)$", re.MULTILINE)


def driven_deck(base, inverter, inverter_netlist, extra_f, vdd, levels):
    """The row deck with CLK driven by a kit inverter and an extra load, in place of the ramp.

    The inverter's input gets the complement of the straight ramp, so its output rises where
    the ramp rose. The clock pin's own slew is measured at each capturing edge.
    """
    match = CLOCK_SOURCE.search(base.text)
    if match is None or len(CLOCK_SOURCE.findall(base.text)) != 1:
        raise CompareError(f"{base.name}: no single clock source line to replace")
    words = match.group(1).split()
    complement = " ".join(word if index % 2 == 0 else f"{vdd - float(word):.6g}"
                          for index, word in enumerate(words))
    source = (f"vclk clk_in 0 pwl({complement})\n"
              f"xdriver vss vdd clk_in clk {inverter}\n"
              f"cextra clk 0 {extra_f:.6g}")
    text = base.text[:match.start()] + source + base.text[match.end():]
    text = text.replace(f'.include "{base.includes[1]}"',
                        f'.include "{base.includes[1]}"\n.include "{inverter_netlist}"', 1)
    lower, upper = (f"{levels.slew_lower['rise'] * vdd:.6g}", f"{levels.slew_upper['rise'] * vdd:.6g}")
    # clock slew at each capturing edge, from its own delay's start
    starts = [re.search(rf"^meas tran cq_{sense}_0 trig v\(clk\) \S+ td=(\S+)", base.text,
                        re.MULTILINE) for sense in ("rise", "fall")]
    if not all(starts):
        raise CompareError(f"{base.name}: no clock-to-output measure to time the clock slew from")
    lines = [f"meas tran clk_tr_{number} trig v(clk) val={lower} td={start.group(1)} rise=1 "
             f"targ v(clk) val={upper} td={start.group(1)} rise=1"
             for number, start in zip((1, 2), starts)]

    # the measures read the first transient, so they go ahead of its destroy
    end = re.search(r"^destroy all$", text, re.MULTILINE)
    if end is None:
        raise CompareError(f"{base.name}: no end of the first transient to measure the clock in")
    text = text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]
    deck = Deck(f"{base.name}/{inverter}/extra_{extra_f * 1e15:g}fF", text,
                includes=tuple(base.includes) + (inverter_netlist,),
                measures=tuple(base.measures) + ("clk_tr_1", "clk_tr_2"),
                transients=base.transients)
    return deck


def _clock_slew(result, deck):
    first, second = result["measures"]["clk_tr_1"], result["measures"]["clk_tr_2"]
    if abs(first - second) > SLEW_AGREEMENT * max(first, second):
        raise CompareError(f"{deck.path}: the clock slews of the two edges differ, {first:g} s "
                           f"and {second:g} s")
    return max(first, second)


def _interpolate_load(points, target):
    """Extra load at which the clock slew meets the target, linear between the bracketing runs."""
    for (load_0, slew_0), (load_1, slew_1) in zip(points, points[1:]):
        if slew_0 <= target <= slew_1:
            return load_0 + (target - slew_0) * (load_1 - load_0) / (slew_1 - slew_0)
    raise CompareError(f"no extra load between {points[0][0]:g} and {points[-1][0]:g} F gives a "
                       f"clock slew of {target:g} s")


def run_study(runner, kit, corner, header, folder):
    """Clock to QN at one load and every index slew, by a straight ramp and by a kit inverter.

    Each inverter is the smallest of the list whose output, with no extra load, is faster than
    the index slew; the extra load is then found from a sweep and checked in a last run.
    """
    levels = check_thresholds(header)
    slews_ps, _ = header.indices["delay_template_7x7"]
    netlist = write_cell_netlist(kit, STUDY_CELL, folder)
    inverters = {name: write_cell_netlist(kit, name, folder) for name in INVERTERS}
    vdd = corner.vdd
    # A slow driven clock needs a longer phase than the straight ramp, and as long a wait before
    # the second edge, since it returns to idle after the source's ramp has ended
    bases = {slew: clock_to_q_row(kit, corner, STUDY_CELL, netlist, slew * 1e-12, [STUDY_LOAD_F],
                                  Window(margin_s=STUDY_MARGIN_S + 2 * slew * 1e-12), levels,
                                  setup_s=STUDY_MARGIN_S + 2 * slew * 1e-12)
             for slew in slews_ps}
    for slew, base in bases.items():
        base.name = f"{corner.name}/kit_compare/{STUDY_CELL}/slew_{slew:g}ps"

    def driven(slew, inverter, extra_f):
        return driven_deck(bases[slew], inverter, inverters[inverter], extra_f, vdd, levels)

    unloaded = {(slew, inverter): driven(slew, inverter, 0.0)
                for slew in slews_ps for inverter in INVERTERS}
    results = runner.run(list(bases.values()) + list(unloaded.values()), label="study, unloaded")
    ramp_rows = {slew: read_row(result, vdd, 1, base.path)
                 for (slew, base), result in zip(bases.items(), results)}
    fastest = {key: _clock_slew(result, unloaded[key])
               for key, result in zip(unloaded, results[len(bases):])}

    chosen = {}
    for slew in slews_ps:
        fitting = [name for name in INVERTERS if fastest[(slew, name)] < slew * 1e-12]
        if not fitting:
            raise CompareError(f"no inverter of {', '.join(INVERTERS)} is faster than {slew:g} ps")
        chosen[slew] = fitting[0]

    # Loads are tried in rising order and a slew stops at the first one past its target, so a
    # heavy load never runs where it would push the clock edge out of the window
    points = {slew: [(0.0, fastest[(slew, chosen[slew])])] for slew in slews_ps}
    for extra in EXTRA_LOADS_F[1:]:
        open_slews = [slew for slew in slews_ps if points[slew][-1][1] < slew * 1e-12]
        if not open_slews:
            break
        decks = [driven(slew, chosen[slew], extra) for slew in open_slews]
        for slew, deck, result in zip(open_slews, decks,
                                      runner.run(decks, label=f"study, {extra * 1e15:g} fF")):
            points[slew].append((extra, _clock_slew(result, deck)))

    extras = {slew: _interpolate_load(points[slew], slew * 1e-12) for slew in slews_ps}
    finals = {slew: driven(slew, chosen[slew], extras[slew]) for slew in slews_ps}
    done = dict(zip(finals, runner.run(list(finals.values()), label="study, final")))
    transients = (len(bases) + len(unloaded) + sum(len(found) - 1 for found in points.values())
                  + len(finals))

    rows = []
    for slew in slews_ps:
        deck = finals[slew]
        driven_row = read_row(done[slew], vdd, 1, deck.path)
        rows.append({"slew_ps": slew, "inverter": chosen[slew],
                     "extra_fF": extras[slew] * 1e15,
                     "clock_slew_ps": _clock_slew(done[slew], deck) * 1e12,
                     "ramp": {name: values[0] for name, values in ramp_rows[slew].items()},
                     "driven": {name: values[0] for name, values in driven_row.items()}})
    return rows, transients


def study_lines(rows, entries, run, transients):
    """The study's section of the report, against the kit's entries at the study load."""
    kit = {(entry.table, entry.row): entry.kit_ps for entry in entries
           if entry.cell == STUDY_CELL and entry.column == 0}
    lines = [
        "## Clock driven by a kit inverter",
        "",
        f"{STUDY_CELL} at {STUDY_LOAD_F * 1e15:g} fF was run again with CLK driven by a kit "
        "inverter in place of the straight ramp. The inverter's input is a straight ramp of the "
        "index slew, and the smallest inverter of the list whose unloaded output is faster than "
        "the index slew is loaded until the slew at the CLK pin equals the index slew. Delay "
        "runs from the CLK pin, so both drives see the same 10% to 90% time and differ only in "
        f"the edge's shape. Run `{run}`, {transients} transients.",
        "",
        "| slew (ps) | inverter | extra load (fF) | CLK slew (ps) | table | ramp (ps) | "
        "inverter (ps) | kit (ps) | ramp error | inverter error |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    errors = {"ramp": {}, "driven": {}}                 # by drive, then slew index
    for row_index, row in enumerate(rows):
        for table in ("cell_rise", "cell_fall"):
            if (table, row_index) not in kit:
                raise CompareError(f"no kit entry of {STUDY_CELL} {table} at slew "
                                   f"{row['slew_ps']:g} ps and the study load")
            reference = kit[(table, row_index)]
            ramp, driven = row["ramp"][table], row["driven"][table]
            errors["ramp"].setdefault(row_index, []).append(ramp / reference - 1)
            errors["driven"].setdefault(row_index, []).append(driven / reference - 1)
            lines.append(f"| {row['slew_ps']:g} | {row['inverter'].split('_')[0]} | "
                         f"{row['extra_fF']:.2f} | {row['clock_slew_ps']:.2f} | {table} | "
                         f"{ramp:.2f} | {driven:.2f} | {reference:.2f} | "
                         f"{_percent(ramp / reference - 1)} | {_percent(driven / reference - 1)} |")

    def spread(drive):
        return statistics.mean(errors[drive][len(rows) - 1]) - statistics.mean(errors[drive][0])

    lines += [
        "",
        f"From {rows[0]['slew_ps']:g} ps to {rows[-1]['slew_ps']:g} ps the mean delay error moves "
        f"by {spread('ramp') * 100:+.1f} points with the straight ramp and by "
        f"{spread('driven') * 100:+.1f} points with the inverter.",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tocsin.cell.kit_compare",
                                     description="our tables against the kit's, from signoff's "
                                                 "reference table, and the driven-clock study")
    parser.add_argument("signoff", help="signoff's output folder of the tt configuration")
    parser.add_argument("libs", help="folder of the Liberty files that signoff judged")
    parser.add_argument("report", help="Markdown report to write")
    parser.add_argument("--build", default="build", help="folder for decks and the cache")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes")
    args = parser.parse_args(argv)
    signoff, lib_folder, build = Path(args.signoff), Path(args.libs), Path(args.build)
    try:
        source = signoff / "models" / "reference.tt.csv"
        entries = read_reference(source)
        median = read_median(signoff / "report.json", "tt")
        libraries = {cell: lib_folder / f"{cell}.lib" for cell in sorted({e.cell for e in entries})}
        missing = [str(lib) for lib in libraries.values() if not lib.is_file()]
        if missing:
            raise CompareError(f"Liberty not found: {', '.join(missing)}")

        kit = Kit()
        runner = Runner(build, kit.osdi, jobs=args.jobs, progress=False)
        run = run_id(kit, runner.cache)
        rows, transients = run_study(runner, kit, kit_corners(kit)["tt"],
                                     read_header(kit.header_file), build / "netlist")
        study = study_lines(rows, entries, run, transients)
        write_report(args.report, entries, libraries, median, source, study)
    except (CompareError, KitError, SpiceError, CharacterisationError) as error:
        print(f"tocsin.cell.kit_compare: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"tocsin.cell.kit_compare: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
