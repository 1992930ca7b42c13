import argparse
import datetime
import hashlib
import sys
from pathlib import Path

from tocsin import device, liberty, verilog, views
from tocsin.kit import CELLS, Kit, KitError, cell_area, read_header, sha256_file, write_cell_netlist
from tocsin.spice import DECKS, Runner, SpiceError, ngspice_version, version_probes
from tocsin.pin_cap import pin_cap_deck, read_pin_caps
from tocsin.timing import (FLOPS, CharacterisationError, arc_tables, check_thresholds,
                           clock_to_q_decks, size_window)

BUILT = {"tt": [cell for cell in CELLS if cell in FLOPS]}
PACKAGE = Path(__file__).resolve().parent


def run_id(kit, cache):
    """UTC time and a short hash of the kit files, the decks and the package source."""
    digest = hashlib.sha256()
    files = [kit.header_file, kit.spice_netlist, kit.cdl_netlist, kit.lef_file, kit.osdi,
             kit.model_file("tt")]
    files += sorted(DECKS.glob("*.sp")) + sorted(PACKAGE.glob("*.py"))
    for path in files:
        digest.update(f"{path.name}={sha256_file(path)}\n".encode())
    digest.update(ngspice_version(cache).encode())
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{stamp}-{digest.hexdigest()[:8]}"


def banner(kind, cell, corner, run, cache):
    return [f"{kind} of {cell} at {corner.label}, written by tocsin run (tocsin/cli.py)",
            f"run {run}: every figure is from ngspice {ngspice_version(cache)} on the kit's "
            ".sp netlist"]


def characterise(args):
    kit = Kit()
    header = read_header(kit.header_file)
    check_thresholds(header)
    corners = kit.corners()
    out = Path(args.out)
    build = Path(args.build)
    runner = Runner(build, kit.osdi, jobs=args.jobs, progress=not args.quiet)
    run = run_id(kit, runner.cache)
    print(f"tocsin run {run}")

    for name in args.corner:
        if name not in BUILT:
            raise SystemExit(f"corner {name} is not built yet (built: {', '.join(BUILT)})")
        corner = corners[name]
        cells = args.cell or BUILT[name]
        unknown = [cell for cell in cells if cell not in BUILT[name]]
        if unknown:
            raise SystemExit(f"cells not built at {name}: {', '.join(unknown)}")

        model = device.fit_corner(runner, kit, corner, run_id=run)
        device.write_alpha(model, out / "models" / name / "alpha.json")

        netlists = {cell: write_cell_netlist(kit, cell, build / "netlist") for cell in cells}
        slews_ps, loads_ff = header.indices["delay_template_7x7"]
        windows = {cell: size_window(runner, kit, corner, cell, netlists[cell],
                                     [s * 1e-12 for s in slews_ps], [c * 1e-15 for c in loads_ff])
                   for cell in cells}
        grids = {cell: clock_to_q_decks(kit, corner, cell, netlists[cell], header, windows[cell])
                 for cell in cells}
        caps = {cell: pin_cap_deck(kit, corner, cell, netlists[cell]) for cell in cells}
        batch = [deck for cell in cells for deck in grids[cell]] + [caps[cell] for cell in cells]
        results = dict(zip((deck.name for deck in batch), runner.run(batch, label=f"{name} cells")))

        for cell in cells:
            arcs = arc_tables(cell, header, grids[cell], [results[d.name] for d in grids[cell]],
                              corner.vdd)
            pins = read_pin_caps(results[caps[cell].name], cell, corner.vdd, caps[cell].path)
            library = liberty.library_group(cell, corner, header)
            library.groups.append(liberty.flop_cell_group(cell, cell_area(kit.lef_file, cell),
                                                          pins, arcs))
            lib_path = liberty.write_library(out / "lib" / name / f"{cell}.lib", library,
                                             banner("Liberty", cell, corner, run, runner.cache))
            text, _ = verilog.flop_model(liberty.read_library(lib_path), cell,
                                         banner("Verilog model", cell, corner, run, runner.cache))
            verilog.write_model(out / "verilog" / name / f"{cell}.v", text)
            print(f"{cell} at {name}: {lib_path}")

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tocsin")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise cells and write their views")
    run.add_argument("--corner", action="append", default=None, help="corner (default: all built)")
    run.add_argument("--cell", action="append", default=None, help="cell (default: all built)")
    run.add_argument("--out", default=".", help="folder for models/, lib/ and verilog/")
    run.add_argument("--build", default="build", help="folder for netlists, decks and the cache")
    run.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: nproc)")
    run.add_argument("--quiet", action="store_true", help="no progress bars")
    check = commands.add_parser("views", help="OpenSTA, Yosys and Icarus read the written views")
    check.add_argument("--lib", nargs="+", required=True, help="Liberty files")
    check.add_argument("--verilog", nargs="*", default=[], help="Verilog models")
    check.add_argument("--build", default="build", help="scratch folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            args.corner = args.corner or list(BUILT)
            characterise(args)
        else:
            check_views(args)
    except (KitError, SpiceError, CharacterisationError, views.ViewError) as error:
        print(f"tocsin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
