import errno
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_spice import default_interrupt, interrupt_when, running_ngspice
from tocsin import cli
from tocsin.cell.timing import FLOPS, CharacterisationError
from tocsin.cli import check_writable, main, place_outputs, run_plan, values_text
from tocsin.corners import BUILT, CORNER_NAMES
from tocsin.kit import CELLS
from tocsin.spice import Interrupted

ROOT = Path(__file__).resolve().parent.parent
DFF1 = "DFFHQNx1_ASAP7_75t_R"
DFF3 = "DFFHQNx3_ASAP7_75t_R"
ICG = "ICGx1_ASAP7_75t_R"


def error_line(capsys):
    """The one line on stderr; more lines or a traceback fail."""
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def files_under(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


# ARGUMENTS
@pytest.mark.parametrize("argv, message", [
    (["--corner", "ff"], "no corner named ff; corners: tt, tt_0p50"),
    (["--corner", "tt_0p50"], "corner tt_0p50 is not built yet; built: tt"),
    (["--corner", "tt", "--corner", "tt_0p50"], "corner tt_0p50 is not built yet; built: tt"),
    (["--cell", "NOCELL"], f"no cell named NOCELL; built at tt: {', '.join(CELLS)}"),
    (["--jobs", "0"], "--jobs must be 1 or more, not 0"),
])
def test_arguments_checked_before_the_kit(monkeypatch, capsys, tmp_path, argv, message):
    # with no kit variables, Kit() would fail first if it ran first
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    code = main(["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")] + argv)

    assert code == 2
    assert error_line(capsys) == f"tocsin: {message}"
    assert list(tmp_path.iterdir()) == []


def test_cell_not_built_at_a_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setitem(BUILT, "tt", [DFF1, DFF3])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code = main(["run", "--out", str(tmp_path / "out"), "--cell", DFF1, "--cell", ICG])

    assert code == 2
    assert error_line(capsys) == f"tocsin: cell {ICG} is not built yet at tt; built: {DFF1}, {DFF3}"
    assert list(tmp_path.iterdir()) == []


def test_run_plan_keeps_order_without_repeats():
    parse = cli.parser().parse_args
    assert run_plan(parse(["run"])) == {"tt": list(CELLS)}
    assert run_plan(parse(["run", "--jobs", "1", "--corner", "tt", "--corner", "tt",
                           "--cell", DFF3, "--cell", DFF1, "--cell", DFF3])) == {"tt": [DFF3, DFF1]}


def test_corner_names_from_the_kit_module():
    assert set(BUILT) <= set(CORNER_NAMES)
    assert CORNER_NAMES == ("tt", "tt_0p50")


def test_run_help_names_corners_cells_and_variables(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["run", "--help"])
    assert caught.value.code == 0
    text = capsys.readouterr().out
    for word in ["tt_0p50 (not built yet)", "tt (built)", *CELLS, "PDK_ROOT", "FLOW_HOME",
                 f"Liberty and Verilog are written for {DFF1}, {DFF3},\neach once its arcs are "
                 "built.", "take only those whose verdict in the\nmodel file passes."]:
        assert word in text
    assert "unless" not in text


def test_plain_tocsin_names_the_commands(capsys):
    with pytest.raises(SystemExit) as caught:
        main([])
    assert caught.value.code == 2
    last = capsys.readouterr().err.splitlines()[-1]
    assert last == ("tocsin: error: a command is required: run (characterise cells and write their "
                    "views), xtalk (predict crosstalk on your own pairs) or views (OpenSTA, Yosys "
                    "and Icarus read the written views)")


def test_run_help_gives_defaults_and_repeats(capsys):
    with pytest.raises(SystemExit):
        main(["run", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for words in ["models/, lib/ and verilog/ (default: .)", "failed runs (default: build)",
                  "(default: $TOCSIN_CACHE, else <build>/cache)",
                  "full name, such as DFFHQNx1_ASAP7_75t_R; repeat for more",
                  "tt, tt_0p50; repeat for more"]:
        assert words in text


# FILE SYSTEM ERRORS
@pytest.mark.parametrize("option", ["--out", "--build"])
def test_folder_under_a_file(capsys, tmp_path, option):
    blocker = tmp_path / "file"
    blocker.write_text("a regular file\n")
    folders = {"--out": tmp_path / "out", "--build": tmp_path / "build", option: blocker / "sub"}
    code = main(["run", "--out", str(folders["--out"]), "--build", str(folders["--build"])])

    target = (f"output folder {blocker / 'sub' / 'models' / 'tt'}" if option == "--out"
              else f"build folder {blocker / 'sub'}")
    assert code == 1
    assert error_line(capsys) == f"tocsin: {target}: cannot be made, {blocker} is not a folder"
    assert sorted(tmp_path.iterdir()) == [blocker]


@pytest.mark.parametrize("exists", [True, False])
def test_folder_that_refuses_writes(monkeypatch, tmp_path, exists):
    folder = tmp_path / "out"
    if exists:
        folder.mkdir()

    def refuse(path, *args, **kwargs):
        raise PermissionError(errno.EACCES, "Permission denied", str(path))

    # chmod does not stop root, and CI may run as root
    monkeypatch.setattr(Path, "touch", refuse)
    with pytest.raises(PermissionError) as caught:
        check_writable(folder, "build folder")

    assert caught.value.filename == f"build folder {folder}"
    where = "" if exists else f"cannot be made in {tmp_path}, "
    assert cli.os_error_line(caught.value) == f"build folder {folder}: {where}Permission denied"
    assert list(tmp_path.iterdir()) == ([folder] if exists else [])


def test_writable_folder_left_as_found(tmp_path):
    check_writable(tmp_path / "new" / "deeper", "output folder")
    check_writable(tmp_path, "build folder")
    assert list(tmp_path.iterdir()) == []


# OUTPUTS
LIBERTY = ("/* Liberty of CELL at tt, written by tocsin run (tocsin/cli.py)\n"
           "   run {run}: every figure is from ngspice */\n"
           "library (CELL) {{\n  values : \"{value}\";\n}}\n")
VERILOG = ("// Verilog model of CELL at tt, written by tocsin run (tocsin/cli.py)\n"
           "// run {run}: every figure is from ngspice\n"
           "`timescale 1ps/1fs\nmodule CELL;\n  // delay {value}\nendmodule\n")


def outputs_of(folder, run, value=1.5, alpha=0.25):
    folder = Path(folder)
    return {
        folder / "models" / "tt" / "alpha.json":
            json.dumps({"alpha": alpha, "run_id": run}, indent=2) + "\n",
        folder / "lib" / "tt" / "CELL.lib": LIBERTY.format(run=run, value=value),
        folder / "verilog" / "tt" / "CELL.v": VERILOG.format(run=run, value=value),
    }


def stamps(paths):
    return {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in paths}


def test_same_values_leave_every_file_as_it_was(tmp_path):
    first = outputs_of(tmp_path, "run-1")
    assert sorted(place_outputs(first)) == sorted(first)
    before = stamps(first)

    assert place_outputs(outputs_of(tmp_path, "run-2")) == []
    assert stamps(first) == before
    assert "run-1" in (tmp_path / "lib" / "tt" / "CELL.lib").read_text()


@pytest.mark.parametrize("change, rewritten", [
    ({"value": 1.6}, ["lib/tt/CELL.lib", "verilog/tt/CELL.v"]),
    ({"alpha": 0.26}, ["models/tt/alpha.json"]),
])
def test_changed_value_rewrites_its_file(tmp_path, change, rewritten):
    first = outputs_of(tmp_path, "run-1")
    place_outputs(first)
    before = stamps(first)

    second = outputs_of(tmp_path, "run-2", **change)
    written = place_outputs(second)

    assert sorted(written) == sorted(tmp_path / name for name in rewritten)
    for path in first:
        if path in written:
            assert path.read_text() == second[path]
            assert "run-2" in path.read_text()
        else:
            assert stamps([path]) == {path: before[path]}
    assert files_under(tmp_path) == sorted(first)


@pytest.mark.parametrize("garbage", ["{not json", "[1, 2]", ""])
def test_garbled_output_is_rewritten(tmp_path, garbage):
    outputs = outputs_of(tmp_path, "run-1")
    alpha = tmp_path / "models" / "tt" / "alpha.json"
    alpha.parent.mkdir(parents=True)
    alpha.write_text(garbage)
    assert alpha in place_outputs(outputs)
    assert alpha.read_text() == outputs[alpha]


@pytest.mark.parametrize("name", ["models/tt/alpha.json", f"lib/tt/{DFF1}.lib",
                                  f"verilog/tt/{DFF1}.v"])
def test_committed_outputs_compare_without_their_run(name):
    path = ROOT / name
    text = path.read_text()
    run = re.search(r"\d{8}T\d{6}Z-[0-9a-f]{8}(-[0-9a-f]{8})?", text).group(0)
    values = values_text(path, text)

    assert run not in values
    assert values_text(path, text.replace(run, "20990101T000000Z-00000000")) == values
    last = max(text.rfind(digit) for digit in "123456789")
    assert run not in text[last - 30:last + 30]
    assert values_text(path, text[:last] + "0" + text[last + 1:]) != values


@pytest.mark.parametrize("failure", [OSError(errno.ENOSPC, "No space left on device"),
                                     KeyboardInterrupt()])
def test_failure_while_placing_writes_nothing(monkeypatch, tmp_path, failure):
    place_outputs(outputs_of(tmp_path, "run-1"))
    before = stamps(outputs_of(tmp_path, "run-1"))
    real_write = Path.write_text
    calls = []

    def failing_write(path, text, *args, **kwargs):
        calls.append(path)
        if len(calls) == 2:
            if isinstance(failure, OSError):
                raise OSError(failure.errno, failure.strerror, str(path))
            raise failure
        return real_write(path, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", failing_write)
    with pytest.raises(type(failure)) as caught:
        place_outputs(outputs_of(tmp_path, "run-2", value=2.5, alpha=0.5))

    assert len(calls) == 2
    assert stamps(outputs_of(tmp_path, "run-1")) == before
    assert files_under(tmp_path) == sorted(before)
    if isinstance(failure, OSError):
        target = list(outputs_of(tmp_path, "run-2"))[1]
        assert calls[1].parent == target.parent and calls[1] != target
        assert cli.os_error_line(caught.value) == f"{target}: No space left on device"


# A flop left out of the library: its Liberty and Verilog paths are given as None
def test_none_removes_its_file(tmp_path):
    first = outputs_of(tmp_path, "run-1")
    place_outputs(first)
    before = stamps(first)
    lib = tmp_path / "lib" / "tt" / "CELL.lib"
    absent = tmp_path / "lib" / "tt" / "OTHER.lib"

    second = {**outputs_of(tmp_path, "run-2"), lib: None, absent: None}
    assert place_outputs(second) == [lib]

    assert not lib.exists() and not absent.exists()
    kept = [path for path in first if path != lib]
    assert stamps(kept) == {path: before[path] for path in kept}
    assert files_under(tmp_path) == sorted(kept)
    # nothing left to remove, nothing written
    assert place_outputs(second) == []
    assert files_under(tmp_path) == sorted(kept)


def test_failing_write_keeps_the_file_to_remove(monkeypatch, tmp_path):
    place_outputs(outputs_of(tmp_path, "run-1"))
    before = stamps(outputs_of(tmp_path, "run-1"))
    lib = tmp_path / "lib" / "tt" / "CELL.lib"
    calls = []

    def failing_write(path, text, *args, **kwargs):
        calls.append(path)
        raise OSError(errno.ENOSPC, "No space left on device", str(path))

    monkeypatch.setattr(Path, "write_text", failing_write)
    second = {**outputs_of(tmp_path, "run-2", alpha=0.5), lib: None}
    with pytest.raises(OSError):
        place_outputs(second)

    assert len(calls) == 1
    assert stamps(outputs_of(tmp_path, "run-1")) == before
    assert files_under(tmp_path) == sorted(before)


@pytest.mark.parametrize("blocked", [0, 1, 2])
def test_folder_at_a_target_replaces_nothing(tmp_path, blocked):
    place_outputs(outputs_of(tmp_path, "run-1"))
    target = list(outputs_of(tmp_path, "run-1"))[blocked]
    target.unlink()
    target.mkdir()
    kept = [path for path in outputs_of(tmp_path, "run-1") if path != target]
    before = stamps(kept)

    with pytest.raises(OSError) as caught:
        place_outputs(outputs_of(tmp_path, "run-2", value=2.5, alpha=0.5))

    assert cli.os_error_line(caught.value) == f"{target}: an output goes here, but this is not a file"
    assert stamps(kept) == before
    assert files_under(tmp_path) == sorted(kept)


@pytest.mark.parametrize("refused", [0, 2])
def test_target_that_cannot_be_replaced_replaces_nothing(monkeypatch, tmp_path, refused):
    # linking an immutable file fails with EPERM, and so would the rename over it
    place_outputs(outputs_of(tmp_path, "run-1"))
    before = stamps(outputs_of(tmp_path, "run-1"))
    target = list(outputs_of(tmp_path, "run-1"))[refused]
    real_link = cli.os.link
    renames = []
    real_replace = Path.replace

    def link(source, destination, *args, **kwargs):
        if Path(source) == target:
            raise OSError(errno.EPERM, "Operation not permitted", str(source), str(destination))
        return real_link(source, destination, *args, **kwargs)

    monkeypatch.setattr(cli.os, "link", link)
    monkeypatch.setattr(Path, "replace", lambda path, other: renames.append(other)
                        or real_replace(path, other))
    with pytest.raises(OSError) as caught:
        place_outputs(outputs_of(tmp_path, "run-2", value=2.5, alpha=0.5))

    assert cli.os_error_line(caught.value) == f"{target}: Operation not permitted"
    assert renames == []
    assert stamps(outputs_of(tmp_path, "run-1")) == before
    assert files_under(tmp_path) == sorted(before)


@pytest.mark.parametrize("failing", [1, 2])
def test_failed_rename_puts_back_what_was_replaced(monkeypatch, tmp_path, failing):
    place_outputs(outputs_of(tmp_path, "run-1"))
    before = stamps(outputs_of(tmp_path, "run-1"))
    new_file = tmp_path / "lib" / "tt" / "NEW.lib"
    second = {**outputs_of(tmp_path, "run-2", value=2.5, alpha=0.5), new_file: "new\n"}
    target = list(second)[failing]
    real_replace = Path.replace
    renamed = []

    def replace(path, other):
        if Path(other) == target:
            raise OSError(errno.EPERM, "Operation not permitted", str(path), str(other))
        renamed.append(Path(other))
        return real_replace(path, other)

    monkeypatch.setattr(Path, "replace", replace)
    with pytest.raises(OSError) as caught:
        place_outputs(second)

    assert renamed == list(second)[:failing]
    assert cli.os_error_line(caught.value) == f"{target}: Operation not permitted"
    assert stamps(outputs_of(tmp_path, "run-1")) == before
    assert files_under(tmp_path) == sorted(before)


def test_failed_rename_after_a_new_file_removes_it(monkeypatch, tmp_path):
    new_file = tmp_path / "lib" / "tt" / "NEW.lib"
    outputs = {new_file: "new\n", **outputs_of(tmp_path, "run-1")}
    target = list(outputs)[2]
    real_replace = Path.replace

    def replace(path, other):
        if Path(other) == target:
            raise OSError(errno.EPERM, "Operation not permitted", str(path), str(other))
        return real_replace(path, other)

    monkeypatch.setattr(Path, "replace", replace)
    with pytest.raises(OSError):
        place_outputs(outputs)

    assert list(tmp_path.iterdir()) == []


def test_full_disk_names_the_output_and_leaves_no_folder(monkeypatch, tmp_path):
    real_write = Path.write_text
    calls = []

    def full_disk(path, text, *args, **kwargs):
        calls.append(path)
        if len(calls) == 3:
            raise OSError(errno.ENOSPC, "No space left on device")
        return real_write(path, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", full_disk)
    outputs = outputs_of(tmp_path, "run-1")
    with pytest.raises(OSError) as caught:
        place_outputs(outputs)

    assert cli.os_error_line(caught.value) == f"{list(outputs)[2]}: No space left on device"
    assert list(tmp_path.iterdir()) == []


def test_full_disk_message_from_main(monkeypatch, capsys, tmp_path):
    def planted_outputs(runner, kit, header, corner, cells, out, build, run, sample):
        return outputs_of(out, run)

    def full_disk(path, text, *args, **kwargs):
        raise OSError(errno.ENOSPC, "No space left on device")

    monkeypatch.setattr(cli, "corner_outputs", planted_outputs)
    monkeypatch.setattr(cli, "run_id", lambda kit, cache: "run-1")
    monkeypatch.setattr(cli, "ngspice_version", lambda cache=None: "planted")
    out = tmp_path / "out"
    argv = ["run", "--out", str(out), "--build", str(tmp_path / "build"), "--quiet"]
    with monkeypatch.context() as patch:
        patch.setattr(Path, "write_text", full_disk)
        assert main(argv) == 1

    target = list(outputs_of(out, "run-1"))[0]
    assert error_line(capsys) == f"tocsin: {target}: No space left on device"
    assert not out.exists()


# CACHE FOLDER
@pytest.mark.parametrize("option, variable, expected", [
    (None, None, "build/cache"),
    (None, "shared", "shared"),
    ("chosen", "shared", "chosen"),
    ("chosen", None, "chosen"),
])
def test_cache_folder_choice(monkeypatch, tmp_path, option, variable, expected):
    if variable is None:
        monkeypatch.delenv("TOCSIN_CACHE", raising=False)
    else:
        monkeypatch.setenv("TOCSIN_CACHE", str(tmp_path / variable))
    argv = ["run", "--build", str(tmp_path / "build")]
    if option is not None:
        argv += ["--cache", str(tmp_path / option)]
    assert cli.cache_folder(cli.parser().parse_args(argv)) == tmp_path / expected


def test_cache_folder_given_to_the_runner(monkeypatch, tmp_path):
    made = {}

    class PlantedRunner:
        def __init__(self, build, osdi, jobs=None, progress=True, cache=None):
            made.update(build=Path(build), cache=Path(cache))
            self.cache = Path(cache)
            self.ran = self.hits = self.transients = 0
            self.seconds = 0.0

    monkeypatch.setattr(cli, "Runner", PlantedRunner)
    monkeypatch.setattr(cli, "corner_outputs", lambda *args: {})
    monkeypatch.setattr(cli, "run_id", lambda kit, cache: "run-1")
    monkeypatch.setenv("TOCSIN_CACHE", str(tmp_path / "shared"))
    assert main(["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"),
                 "--quiet"]) == 0
    assert made == {"build": tmp_path / "build", "cache": tmp_path / "shared"}


def test_read_only_cache_folder_named(monkeypatch, capsys, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("a regular file\n")
    code = main(["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"),
                 "--cache", str(blocker / "cache")])

    assert code == 1
    assert error_line(capsys) == (f"tocsin: cache folder {blocker / 'cache'}: cannot be made, "
                                  f"{blocker} is not a folder")


def test_second_run_with_equal_values(monkeypatch, capsys, tmp_path):
    values = {"value": 1.5}
    runs = iter(range(1, 4))

    def planted_outputs(runner, kit, header, corner, cells, out, build, run, sample):
        return outputs_of(out, run, value=values["value"])

    monkeypatch.setattr(cli, "corner_outputs", planted_outputs)
    monkeypatch.setattr(cli, "run_id", lambda kit, cache: f"run-{next(runs)}")
    argv = ["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"), "--quiet"]
    assert main(argv) == 0
    paths = sorted(outputs_of(tmp_path / "out", "any"))
    before = stamps(paths)

    assert main(argv) == 0
    assert stamps(paths) == before
    assert capsys.readouterr().out.count("same values, left as it was") == 3

    values["value"] = 1.6
    assert main(argv) == 0
    after = stamps(paths)
    assert after[paths[0]] != before[paths[0]] and after[paths[1]] == before[paths[1]]


# VERDICTS
def verdict(passes, ratio, figures):
    return {"passes": passes, "ratio": ratio, "figures": figures, "at": "planted"}


def planted_model(run):
    pushes = {"xtalk_delay": 0.18, "pushout_sign": 8.2, "speedup_sign": 7.9}
    verdicts = {
        "overshoot": {"rise": verdict(False, 11.37 / 3, {"overshoot_peak": -11.37}),
                      "fall": verdict(True, 0.5, {"overshoot_peak": 1.5})},
        "glitch": {"low": verdict(True, 0.2, {"glitch_peak": -0.4, "glitch_width": 0.2}),
                   "high": verdict(True, 0.2, {"glitch_peak": 0.4, "glitch_width": 0.2})},
        "switching": {"rise": verdict(True, 0.65, {"xtalk_delta": 0.65, **pushes}),
                      "fall": verdict(False, 1.22, {"xtalk_delta": 1.22, **pushes})}}
    return json.dumps({"cell": DFF3, "corner": {"name": "tt"}, "verdicts": verdicts,
                       "run_id": run}) + "\n"


def test_run_prints_each_miss(monkeypatch, capsys, tmp_path):
    def planted_outputs(runner, kit, header, corner, cells, out, build, run, sample):
        return {**outputs_of(out, run), out / "models" / "tt" / f"{DFF3}.json": planted_model(run)}

    monkeypatch.setattr(cli, "corner_outputs", planted_outputs)
    monkeypatch.setattr(cli, "run_id", lambda kit, cache: "run-1")
    assert main(["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"),
                 "--quiet"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith(f"{DFF3} at tt")] == [
        f"{DFF3} at tt: its rising overshoot model misses its held-out loads at ratio 3.79 "
        "(overshoot_peak -11.37% of VDD, bound 3%)",
        f"{DFF3} at tt: its falling switching model misses its held-out list at ratio 1.22 "
        "(xtalk_delta, bound 1)"]
    assert (tmp_path / "out" / "lib" / "tt" / "CELL.lib").is_file()


# Every flop's views are written once its arcs are built, whatever its model verdicts
@pytest.mark.parametrize("flop", [cell for cell in CELLS if cell in FLOPS])
def test_committed_views_of_every_flop(flop):
    assert (ROOT / "lib" / "tt" / f"{flop}.lib").is_file()
    assert (ROOT / "verilog" / "tt" / f"{flop}.v").is_file()


# INTERRUPTS AND FAILURES
def test_interrupt_message(monkeypatch, capsys):
    def interrupted(args, plan):
        raise Interrupted(3, 5)

    monkeypatch.setattr(cli, "characterise", interrupted)
    assert main(["run"]) == 130
    assert error_line(capsys) == "tocsin: interrupted, 3 decks cached, 5 not run"


def test_interrupt_before_any_deck(monkeypatch, capsys, tmp_path):
    def interrupted():
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "Kit", interrupted)
    assert main(["run", "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")]) == 130
    assert error_line(capsys) == "tocsin: interrupted before any deck ran"


@pytest.mark.spice
def test_failure_before_the_end_writes_nothing(monkeypatch, capsys, tmp_path):
    def failing_window(*args, **kwargs):
        raise CharacterisationError("window deck: planted failure")

    monkeypatch.setattr(cli, "window_deck", failing_window)
    out = tmp_path / "out"
    code = main(["run", "--cell", DFF1, "--out", str(out), "--build", str(tmp_path / "build"),
                 "--jobs", "2", "--quiet"])

    assert code == 1
    assert error_line(capsys) == "tocsin: window deck: planted failure"
    assert len(list((tmp_path / "build" / "cache").glob("*.json"))) == 2
    assert not out.exists()


@pytest.mark.spice
def test_interrupted_run_writes_nothing(tmp_path):
    out = tmp_path / "out"
    build = tmp_path / "build"
    cached = lambda: list((build / "cache").glob("*.json"))
    process = subprocess.Popen([sys.executable, "-m", "tocsin.cli", "run", "--cell", DFF1,
                                "--out", str(out), "--build", str(build), "--jobs", "2",
                                "--quiet"], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, preexec_fn=default_interrupt)
    # the two device sweeps cached and the first cell batch, which the window deck leads, running
    stdout, stderr, ended = interrupt_when(
        process, build, lambda: len(cached()) == 2 and len(running_ngspice(build)) == 2,
        polls=1200)

    assert ended
    assert process.returncode == 130
    message = re.fullmatch(r"tocsin: interrupted, 2 decks cached, (\d+) not run\n", stderr)
    assert message and int(message.group(1)) > 2
    assert stdout.startswith("tocsin run ")
    assert not out.exists()
    assert list((build / "runs").iterdir()) == []
