import argparse
import re
import sys
import tempfile
from pathlib import Path

from tocsin.cell.timing import (FLOPS, CharacterisationError, check_thresholds, clock_to_q_decks,
                                size_window)
from tocsin.corners import kit_corners
from tocsin.kit import Kit, KitError, read_header, write_cell_netlist
from tocsin.spice import Deck, Runner, SpiceError, run_id

PARAM_LINE = re.compile(r"^\.param (.*)$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\n(.*?)^\.endc$", re.MULTILINE | re.DOTALL)
INCLUDE = re.compile(r'^\.include "([^"]+)"', re.MULTILINE)
MEASURE = re.compile(r"^meas \w+ (\w+) ", re.MULTILINE)
TRAN = re.compile(r"^tran ", re.MULTILINE)


class CostError(RuntimeError):
    """A deck that cannot be split or read for the cost comparison."""


# POINT DECKS
def point_decks(row):
    """One deck for each transient of a row deck, its load and phase set by .param, with the
    row's own measures and no reset."""
    params = PARAM_LINE.search(row.text)
    control = CONTROL.search(row.text)
    if params is None or control is None:
        raise CostError(f"{row.name}: no .param line or .control block")
    blocks = re.split(r"^(?=alterparam cl=)", control.group(1), flags=re.MULTILINE)
    blocks = [block for block in blocks if block.strip()]
    if len(blocks) != row.transients:
        raise CostError(f"{row.name}: {len(blocks)} transients in the control block, "
                        f"{row.transients} in the deck")

    decks = []
    for index, block in enumerate(blocks):
        values = dict(re.findall(r"^alterparam (\w+)=(\S+)$", block, re.MULTILINE))
        if set(values) != {"cl", "high"}:
            raise CostError(f"{row.name}: transient {index} sets {sorted(values)}, not cl and high")
        words = params.group(1).split()
        words = [f"{word.split('=')[0]}={values[word.split('=')[0]]}"
                 if word.split("=")[0] in values else word for word in words]
        kept = [line for line in block.splitlines()
                if not line.startswith(("alterparam ", "reset", "destroy "))]
        text = row.text[:params.start()] + ".param " + " ".join(words) + row.text[params.end():]
        start, end = control.span(1)
        offset = len(text) - len(row.text)
        text = text[:start + offset] + "\n".join(kept) + "\n" + text[end + offset:]
        measures = tuple(name for name in row.measures if name.endswith(f"_{index}"))
        decks.append(Deck(f"{row.name}/point_{index}", text, includes=row.includes,
                          measures=measures, transients=1))
    return decks


def deck_from_file(path, name):
    """A rendered deck read back, with its includes, measures and transients."""
    text = Path(path).read_text()
    includes = tuple(INCLUDE.findall(text))
    measures = tuple(MEASURE.findall(text))
    transients = len(TRAN.findall(text))
    if not includes or not measures or not transients:
        raise CostError(f"{path}: no include, measure or tran line")
    return Deck(name, text, includes=includes, measures=measures, transients=transients)


# RUN
def compare(kit, cell, before, jobs, build):
    corner = kit_corners(kit)["tt"]
    header = read_header(kit.header_file)
    levels = check_thresholds(header)
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    netlist = write_cell_netlist(kit, cell, build / "netlist")
    window = size_window(Runner(build, kit.osdi, jobs=jobs, progress=False), kit, corner, cell,
                         netlist, [slew * 1e-12 for slew in slews_ps],
                         [load * 1e-15 for load in loads_ff], levels)

    rows = clock_to_q_decks(kit, corner, cell, netlist, header, window)
    sets = {"row": rows, "point": [point for row in rows for point in point_decks(row)]}
    if before is not None:
        files = sorted(Path(before).glob("slew_*ps.sp"))
        if not files:
            raise CostError(f"{before}: no slew_*ps.sp row deck")
        sets["before"] = [deck_from_file(path, f"{corner.name}/cost/before/{cell}/{path.stem}")
                          for path in files]
    for kind in ("row", "point"):
        for deck in sets[kind]:
            deck.name = deck.name.replace("/clock_to_q/", f"/cost/{kind}/")

    # a cache of its own, so that every deck runs in this pool on the same cores
    with tempfile.TemporaryDirectory(dir=build) as scratch:
        runner = Runner(build, kit.osdi, jobs=jobs, progress=False, cache=scratch)
        run = run_id(kit, runner.cache)
        decks = [deck for kind in sets for deck in sets[kind]]
        results = dict(zip((deck.name for deck in decks), runner.run(decks, label="cost")))

    figures = {}
    for kind, decks in sets.items():
        seconds = sum(results[deck.name]["seconds"] for deck in decks)
        transients = sum(deck.transients for deck in decks)
        figures[kind] = {"decks": len(decks), "transients": transients, "cpu_s": seconds,
                         "per_transient_s": seconds / transients}
    row_values = {name: value for deck in sets["row"]
                  for name, value in results[deck.name]["measures"].items()}
    point_values = {name: value for deck in sets["point"]
                    for name, value in results[deck.name]["measures"].items()}
    if set(row_values) != set(point_values):
        raise CostError("row and point decks gave different measures")
    figures["row_point_difference"] = max(abs(row_values[name] - point_values[name])
                                          for name in row_values)
    return run, figures


def report(cell, jobs, run, figures):
    lines = [f"clock-to-Q cost of {cell} at tt, run {run}, {jobs} workers"]
    for kind in ("before", "row", "point"):
        if kind in figures:
            found = figures[kind]
            lines.append(f"{kind}: {found['decks']} decks, {found['transients']} transients, "
                         f"{found['cpu_s']:.1f} s of ngspice CPU, "
                         f"{found['per_transient_s']:.3f} s a transient")
    lines.append(f"row over point CPU: {figures['row']['cpu_s'] / figures['point']['cpu_s']:.3f}")
    if "before" in figures:
        lines.append(f"before over row CPU a transient: "
                     f"{figures['before']['per_transient_s'] / figures['row']['per_transient_s']:.2f}")
    lines.append(f"largest row against point difference: {figures['row_point_difference']:.3g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tocsin.cell.cost")
    parser.add_argument("--cell", default="DFFHQNx1_ASAP7_75t_R", choices=sorted(FLOPS))
    parser.add_argument("--before", default=None,
                        help="folder of row decks rendered by an earlier commit, "
                             "build/decks/tt/clock_to_q/<cell>/ of its run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", default="build/cost")
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    try:
        build.mkdir(parents=True, exist_ok=True)
        run, figures = compare(Kit(), args.cell, args.before, args.jobs, build)
    except (CostError, KitError, SpiceError, CharacterisationError) as error:
        print(f"tocsin.cell.cost: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"tocsin.cell.cost: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("tocsin.cell.cost: interrupted", file=sys.stderr)
        return 130
    print("\n".join(report(args.cell, args.jobs, run, figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
