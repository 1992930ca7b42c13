import gzip
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READ_VIEWS = ROOT / "sta" / "read_views.tcl"
SHIFT4 = ROOT / "designs" / "shift4" / "shift4.v"
KIT_GATE_LIBS = ("INVBUF", "SIMPLE")
TOOL_LIMIT_S = 300


class ViewError(RuntimeError):
    """A written view that a tool could not read or use cleanly."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ViewError(f"{name} is not on PATH")
    return path


def _run(command, environment=None, cwd=None):
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_LIMIT_S,
                                 env=environment, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise ViewError(f"{command[0]} still running after {TOOL_LIMIT_S} s")
    return process.returncode, process.stdout + process.stderr


# OPENSTA
def sta_reads(paths):
    """OpenSTA reads each view, in a session of its own, with no warning or error."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise ViewError("no view to read")
    for path in paths:
        if not path.is_file():
            raise ViewError(f"{path}: file is missing")
    logs = []
    for path in paths:
        environment = dict(os.environ, TOCSIN_VIEWS=str(path.resolve()))
        code, log = _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(READ_VIEWS)],
                         environment)
        problems = [line for line in log.splitlines()
                    if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
        if code != 0 or problems or "tocsin: all views read" not in log:
            detail = problems[:5] or log.strip().splitlines()[-5:]
            raise ViewError(f"OpenSTA on {path}: exit {code}: " + " | ".join(detail))
        logs.append(log)
    return "\n".join(logs)


# YOSYS
def merge_gate_libs(lib_folder, target, process="TT"):
    """One library holding the kit's inverter, buffer and simple gates.

    ABC refuses the kit's INVBUF library alone (two cell classes) and crashes when it is given
    beside SIMPLE as a second file, so the cells are merged into one library as the flow does.
    """
    texts = []
    for kind in KIT_GATE_LIBS:
        found = sorted(Path(lib_folder).glob(f"asap7sc7p5t_{kind}_RVT_{process}_nldm_*.lib*"))
        if not found:
            raise ViewError(f"{lib_folder}: no {kind} RVT {process} library")
        opener = gzip.open if found[0].suffix == ".gz" else open
        with opener(found[0], "rt") as handle:
            texts.append(handle.read())
    head = texts[0][:texts[0].rstrip().rfind("}")]
    cells = []
    for text in texts[1:]:
        first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
        if first is None:
            raise ViewError(f"{lib_folder}: a {KIT_GATE_LIBS} library has no cell")
        cells.append(text[first.start():text.rstrip().rfind("}")])
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(head + "".join(cells) + "\n}\n")
    return target


def yosys_maps(library, gates, design=SHIFT4, top="shift4"):
    """Yosys maps the design onto the library's flops and the kit's gates; returns cell counts."""
    library, gates, design = (Path(path).resolve() for path in (library, gates, design))
    for path in (library, gates, design):
        if not path.is_file():
            raise ViewError(f"{path}: file is missing")
    script = (f"read_verilog {design}; synth -top {top} -flatten; "
              f"dfflibmap -liberty {library}; abc -liberty {gates}; opt_clean; "
              f"stat -liberty {library} -liberty {gates}; select -assert-none t:$_*")
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        code, log = _run([_tool("yosys"), "-p", script], environment, cwd=scratch)
    if code != 0:
        errors = [line for line in log.splitlines() if "ERROR" in line]
        raise ViewError(f"Yosys on {Path(library).name}: exit {code}: "
                        + " | ".join(errors[:3] or log.strip().splitlines()[-3:]))
    counts = {}
    section = log[log.rfind("=== " + top + " ==="):]
    for match in re.finditer(r"^\s+(\d+)\s+\S+\s+(\w+_ASAP7_75t_R)\s*$", section, re.MULTILINE):
        counts[match.group(2)] = int(match.group(1))
    if not counts:
        raise ViewError(f"Yosys on {Path(library).name}: no mapped cell in the statistics")
    return counts


# ICARUS
def icarus_reads(paths):
    """Icarus compiles each model with its specify block and prints nothing."""
    paths = [Path(path).resolve() for path in paths]
    if not paths:
        raise ViewError("no Verilog model to read")
    for path in paths:
        if not path.is_file():
            raise ViewError(f"{path}: file is missing")
        with tempfile.TemporaryDirectory() as scratch:
            code, log = _run([_tool("iverilog"), "-gspecify", "-o", str(Path(scratch) / "model.vvp"),
                              str(path)])
        if code != 0 or log.strip():
            raise ViewError(f"Icarus on {path.name}: exit {code}: {log.strip()[:300]}")
