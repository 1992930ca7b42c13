import concurrent.futures
import datetime
import errno
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from tocsin import spice
from tocsin.cell.timing import Window, clock_to_q_row
from tocsin.corners import kit_corners
from tocsin.kit import Kit, write_cell_netlist
from tocsin.spice import Deck, Runner, SpiceError, deck_cost, deck_key, max_step, render, run_id

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "divider_values.inc"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def divider(extra="", values=VALUES, measures=("vout",), name="divider"):
    text = render(CASES / "divider.sp", values=values, extra=extra)
    return Deck(name, text, includes=(values,), measures=measures)


def runner_in(tmp_path, kit, **options):
    return Runner(tmp_path / "build", kit.osdi, jobs=3, **options)


def cache_files(runner):
    return sorted(runner.cache.glob("*.json")) if runner.cache.is_dir() else []


def running_ngspice(folder):
    """Process ids of live ngspice processes whose working folder is under folder."""
    folder = str(Path(folder).resolve())
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            if (entry / "stat").read_text().rsplit(")", 1)[1].split()[0] == "Z":
                continue
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if cwd == folder or cwd.startswith(folder + "/"):
            found.append(int(entry.name))
    return found


def process_state(pid):
    """State letter and parent pid of a process, or None once it is gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return fields[0], int(fields[1])


def alive(pid):
    state = process_state(pid)
    return state is not None and state[0] != "Z"


def children(pid):
    """Live processes whose parent is pid."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            state = process_state(entry.name)
            if state is not None and state[1] == pid and state[0] != "Z":
                found.append(int(entry.name))
    return found


def full_disk_on_scratch(monkeypatch):
    """Path.write_text fills the disk halfway through any scratch file, with no file name in
    its error, as a bare write does."""
    real_write = Path.write_text

    def write_text(path, text, *args, **kwargs):
        if not path.name.endswith(".tmp"):
            return real_write(path, text, *args, **kwargs)
        real_write(path, text[:len(text) // 2], *args, **kwargs)
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(Path, "write_text", write_text)


def wait_for(condition, polls=600, pause_s=0.05):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(pause_s)
    return False


def default_interrupt():
    """Popen preexec_fn: SIGINT back to its default in the child.

    A shell without job control starts a background job with SIGINT ignored, the child of such a
    pytest would inherit that, and Python leaves an ignored SIGINT ignored.
    """
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def interrupt_when(process, build, ready, polls=600):
    """Send SIGINT once ready() holds; the output and whether every ngspice of the build ended."""
    try:
        assert wait_for(ready, polls=polls)
        process.send_signal(signal.SIGINT)
        stdout, stderr = process.communicate(timeout=30)
        ended = wait_for(lambda: running_ngspice(build) == [], polls=40)
    finally:
        if process.poll() is None:
            process.kill()
        for pid in running_ngspice(build):
            os.kill(pid, signal.SIGKILL)
    return stdout, stderr, ended


# STEP RULE
@pytest.mark.parametrize("slew_s, step_s", [
    (320e-12, 0.999e-12),
    (5.01e-12, 0.999e-12),
    (5e-12, 0.999e-12),
    (4.99e-12, 0.999 * 0.998e-12),
    (1e-12, 0.999 * 0.2e-12),
])
def test_max_step(slew_s, step_s):
    assert max_step(slew_s) == pytest.approx(step_s, rel=1e-12, abs=0)


def test_max_step_just_under_the_limit():
    assert max_step(4.99e-12) < max_step(5e-12) == max_step(5.01e-12)


# TEMPLATES
def test_render_fills_every_placeholder():
    text = render(CASES / "divider.sp", values=VALUES, extra="* nothing more")
    assert "@" not in text
    assert f'.include "{VALUES}"' in text


def test_render_missing_placeholder():
    with pytest.raises(ValueError, match="missing \\['extra'\\]"):
        render(CASES / "divider.sp", values=VALUES)


def test_render_unused_placeholder():
    with pytest.raises(ValueError, match="unused \\['load'\\]"):
        render(CASES / "divider.sp", values=VALUES, extra="", load="1f")


# COST
@pytest.mark.parametrize("text, points", [
    ("tran 1p 2n", 2000),
    (".tran 1p 2n", 2000),
    ("  TRAN 1e-12 2e-9 0 1e-12", 2000),
    ("tran 1p 2n 0 1p uic", 2000),
    ("tran 1m 1meg", 1e9),
    ("tran 1m 1", 1000),
    ("tran 2.5f 10ps", 4000),
    ("tran 1p 1n\nmeas tran vend find v(out) at=1n\ntran 2p 1n", 1500),
    ("op\nlet vout = v(out)\n* tran 1p 1n", 0),
    ("", 0),
])
def test_deck_cost(text, points):
    assert deck_cost(text) == pytest.approx(points, rel=1e-12, abs=0)


class RecordingPool:
    """Stand-in for the process pool: notes the deck of each job as it is submitted and returns
    its values at once, with the digests and version that the client expects."""
    submitted = []

    def __init__(self, max_workers, initializer=None, initargs=()):
        self.max_workers = max_workers

    def submit(self, function, job, run_root, osdi, ceiling_s):
        self.submitted.append(job["name"])
        future = concurrent.futures.Future()
        future.set_result({"measures": {"vout": 0.75}, "vectors": {},
                           "digests": spice.digests(job["includes"], osdi),
                           "version": spice.ngspice_version(), "seconds": 0.0})
        return future

    def shutdown(self, wait=True, cancel_futures=False):
        pass


@pytest.mark.parametrize("order", [1, -1])
def test_runner_submits_the_longest_deck_first(kit, tmp_path, monkeypatch, order):
    monkeypatch.setattr(RecordingPool, "submitted", [])
    monkeypatch.setattr(spice.concurrent.futures, "ProcessPoolExecutor", RecordingPool)
    decks = [divider(extra=extra, name=name) for name, extra in
             (("short", "tran 1p 1n"), ("none", "* no transient"), ("long", "tran 1p 10n"),
              ("middle", "tran 1p 2n"))][::order]
    results = runner_in(tmp_path, kit, progress=False).run(decks)

    assert RecordingPool.submitted == ["long", "middle", "short", "none"]
    assert [result["deck"] for result in results] == [deck.name for deck in decks]


def test_clock_to_q_deck_for_tt(kit, tmp_path):
    corner = kit_corners(kit)["tt"]
    cell = "DFFHQNx1_ASAP7_75t_R"
    netlist = write_cell_netlist(kit, cell, tmp_path / "netlist")
    deck = clock_to_q_row(kit, corner, cell, netlist, 5e-12, [0.72e-15, 1.44e-15],
                          Window(margin_s=100e-12))
    lines = deck.text.splitlines()

    assert ".temp 25" in lines
    assert ".option klu" in lines
    assert f'.include "{corner.models}"' in lines
    assert f'.include "{netlist}"' in lines
    assert set(deck.includes) == {corner.models, netlist}
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2
    assert all(float(lines[index].split()[4]) == pytest.approx(max_step(5e-12), rel=1e-5, abs=0)
               for index in trans)

    # each transient starts from the operating point of the stored state
    assert not any("uic" in lines[index] for index in trans)
    assert all(lines[index - 1] == "reset" for index in trans)
    assert len([line for line in lines if line.startswith(".ic v(xdut.")]) == 1
    assert lines.count("destroy all") == 2


# RUNNER
def test_default_pool_is_nproc(tmp_path):
    nproc = int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)
    assert Runner(tmp_path / "build", tmp_path / "model.osdi").jobs == nproc


@pytest.mark.spice
def test_run_then_all_cache_hits(kit, tmp_path):
    decks = [divider(), divider(extra="let vdrop = 1 - vout\nprint vdrop", name="drop",
                                measures=("vout", "vdrop"))]
    first = runner_in(tmp_path, kit)
    results = first.run(decks)

    assert results[0]["measures"]["vout"] == pytest.approx(0.75, rel=1e-6, abs=0)
    assert results[1]["measures"]["vdrop"] == pytest.approx(0.25, rel=1e-6, abs=0)
    assert (first.ran, first.hits) == (2, 0)
    assert len(cache_files(first)) == 2
    assert list(first.run_root.iterdir()) == []

    second = runner_in(tmp_path, kit)
    again = second.run(decks)
    assert [result["measures"] for result in again] == [result["measures"] for result in results]
    assert (second.ran, second.hits) == (0, 2)


@pytest.mark.spice
@pytest.mark.parametrize("garbage", [b"{not json", b"\x00\xff\x10", b"[]", b'{"key": "other"}'])
def test_corrupted_cache_entry_runs_again(kit, tmp_path, garbage):
    first = runner_in(tmp_path, kit)
    first.run([divider()])
    entry = cache_files(first)[0]
    entry.write_bytes(garbage)

    second = runner_in(tmp_path, kit)
    value = second.run([divider()])[0]["measures"]["vout"]

    assert value == pytest.approx(0.75, rel=1e-6, abs=0)
    assert (second.ran, second.hits) == (1, 0)
    assert json.loads(entry.read_text())["measures"]["vout"] == value


@pytest.mark.spice
def test_cache_entry_with_a_bad_value_runs_again(kit, tmp_path):
    first = runner_in(tmp_path, kit)
    first.run([divider()])
    entry = cache_files(first)[0]
    stored = json.loads(entry.read_text())
    stored["measures"]["vout"] = float("nan")
    entry.write_text(json.dumps(stored))

    second = runner_in(tmp_path, kit)
    value = second.run([divider()])[0]["measures"]["vout"]
    assert value == pytest.approx(0.75, rel=1e-6, abs=0)
    assert second.ran == 1


@pytest.mark.spice
def test_key_follows_every_input(kit, tmp_path):
    values = tmp_path / "values.inc"
    shutil.copy(VALUES, values)
    osdi = tmp_path / "model.osdi"
    shutil.copy(kit.osdi, osdi)
    runner = runner_in(tmp_path, kit)
    deck = divider(values=values)

    before = runner.key(deck)
    assert runner.key(divider(values=values)) == before
    assert runner.key(divider(values=values, extra="* one more line")) != before

    first = runner.run([deck])[0]["measures"]["vout"]
    values.write_text(values.read_text().replace("r2val=3k", "r2val=1k"))
    assert runner.key(deck) != before
    second = runner.run([divider(values=values)])[0]["measures"]["vout"]

    assert first == pytest.approx(0.75, rel=1e-6, abs=0)
    assert second == pytest.approx(0.5, rel=1e-6, abs=0)
    assert (runner.ran, runner.hits) == (2, 0)

    copied = Runner(tmp_path / "build", osdi)
    model_before = copied.key(deck)
    with open(osdi, "r+b") as handle:
        handle.seek(-1, 2)
        last = handle.read(1)[0]
        handle.seek(-1, 2)
        handle.write(bytes([last ^ 0xFF]))
    assert copied.key(deck) != model_before

    file_digests = {str(values): "0" * 64}
    assert deck_key(deck.text, file_digests, "45") != deck_key(deck.text, file_digests, "44")


def test_key_holds_digests_by_position():
    text = '.include "/a/first.inc"\n.include "/a/second.inc"\n'
    in_order = {"/a/first.inc": "1" * 64, "/a/second.inc": "2" * 64}
    swapped = {"/a/first.inc": "2" * 64, "/a/second.inc": "1" * 64}
    moved = {"/b/first.inc": "1" * 64, "/b/second.inc": "2" * 64}

    key = deck_key(text, in_order, "45")
    assert deck_key(text.replace("/a/", "/b/"), moved, "45") == key
    assert deck_key(text, swapped, "45") != key
    assert deck_key(text.replace("/a/first", "/a/third"), in_order, "45") != key


@pytest.mark.spice
def test_second_build_folder_reuses_the_cache(kit, tmp_path):
    decks = {}
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        shutil.copy(VALUES, tmp_path / name / "values.inc")
        decks[name] = divider(values=tmp_path / name / "values.inc")
    first = Runner(tmp_path / "one" / "build", kit.osdi, jobs=1)
    second = Runner(tmp_path / "two" / "build", kit.osdi, jobs=1)
    assert decks["one"].text != decks["two"].text
    assert first.key(decks["one"]) == second.key(decks["two"])

    value = first.run([decks["one"]])[0]["measures"]["vout"]
    shutil.copytree(first.cache, second.cache, dirs_exist_ok=True)
    assert second.run([decks["two"]])[0]["measures"]["vout"] == value
    assert (second.ran, second.hits) == (0, 1)

    moved = tmp_path / "two" / "values.inc"
    moved.write_text(moved.read_text().replace("r2val=3k", "r2val=1k"))
    assert second.key(decks["two"]) != first.key(decks["one"])
    assert second.run([decks["two"]])[0]["measures"]["vout"] == pytest.approx(0.5, rel=1e-6, abs=0)
    assert second.ran == 1


def test_cache_folder(tmp_path):
    assert Runner(tmp_path / "build", tmp_path / "model.osdi").cache == tmp_path / "build" / "cache"
    shared = Runner(tmp_path / "build", tmp_path / "model.osdi", cache=tmp_path / "shared")
    assert shared.cache == tmp_path / "shared"


@pytest.mark.spice
def test_build_folders_share_one_cache(kit, tmp_path):
    first = Runner(tmp_path / "one", kit.osdi, jobs=1, cache=tmp_path / "cache")
    second = Runner(tmp_path / "two", kit.osdi, jobs=1, cache=tmp_path / "cache")
    value = first.run([divider()])[0]["measures"]["vout"]

    assert second.run([divider()])[0]["measures"]["vout"] == value
    assert (first.ran, second.ran, second.hits) == (1, 0, 1)
    assert len(cache_files(second)) == 1
    assert not (tmp_path / "one" / "cache").exists() and not (tmp_path / "two" / "cache").exists()


STORES = """
import sys
from tocsin.spice import Runner

build, cache, key = sys.argv[1:]
runner = Runner(build, "model.osdi", cache=cache)
vectors = {"wave": [[index * 1e-12, 0.7] for index in range(20000)]}
for copy in range(20):
    runner._store(key, {"key": key, "deck": "shared", "measures": {"vout": 0.75},
                        "vectors": vectors})
"""


def test_concurrent_stores_leave_one_entry(tmp_path):
    cache = tmp_path / "cache"
    key = "0" * 64
    writers = [subprocess.Popen([sys.executable, "-c", STORES, str(tmp_path / f"build_{copy}"),
                                 str(cache), key]) for copy in range(2)]
    reader = Runner(tmp_path / "reader", tmp_path / "model.osdi", cache=cache)
    deck = Deck("shared", "", measures=("vout",), vectors=("wave",))
    seen = []
    try:
        while any(writer.poll() is None for writer in writers):
            seen.append(reader._cached(key, deck) is not None)
    finally:
        for writer in writers:
            writer.wait(timeout=60)

    assert [writer.returncode for writer in writers] == [0, 0]
    # every read after the first whole entry finds a whole entry
    assert True in seen
    assert seen.count(True) > 10
    assert all(seen[seen.index(True):])
    assert reader._cached(key, deck)["measures"] == {"vout": 0.75}
    assert sorted(path.name for path in cache.iterdir()) == [f"{key}.json"]


@pytest.mark.spice
def test_unchanged_deck_is_not_rewritten(kit, tmp_path):
    runner_in(tmp_path, kit).run([divider()])
    path = tmp_path / "build" / "decks" / "divider.sp"
    before = path.stat()

    warm = runner_in(tmp_path, kit)
    warm.run([divider()])
    after = path.stat()
    assert warm.hits == 1
    assert (after.st_ino, after.st_mtime_ns) == (before.st_ino, before.st_mtime_ns)

    changed = divider(extra="* one more line")
    warm.run([changed])
    assert path.stat().st_ino != before.st_ino
    assert path.read_text() == changed.text
    assert sorted(path.parent.iterdir()) == [path]


def wave_divider():
    text = render(CASES / "divider.sp", values=VALUES, extra="wrdata wave.dat v(out)")
    return Deck("divider", text, includes=(VALUES,), measures=("vout",), vectors=("wave",))


@pytest.mark.spice
@pytest.mark.parametrize("edit", ["measure", "vector", "no digest"])
def test_edited_cache_entry_runs_again(kit, tmp_path, edit):
    first = runner_in(tmp_path, kit).run([wave_divider()])[0]
    entry = cache_files(runner_in(tmp_path, kit))[0]
    stored = json.loads(entry.read_text())
    values = json.dumps({"measures": stored["measures"], "vectors": stored["vectors"]},
                        sort_keys=True, separators=(",", ":"))
    assert stored["values_digest"] == hashlib.sha256(values.encode()).hexdigest()
    assert stored["vectors"]["wave"] == [[1.0, pytest.approx(0.75, rel=1e-6, abs=0)]]

    if edit == "measure":
        stored["measures"]["vout"] = 0.5
    elif edit == "vector":
        stored["vectors"]["wave"][0][1] = 0.5
    else:
        del stored["values_digest"]
    entry.write_text(json.dumps(stored))

    second = runner_in(tmp_path, kit)
    again = second.run([wave_divider()])[0]
    assert (second.ran, second.hits) == (1, 0)
    assert again["measures"] == first["measures"]
    assert again["vectors"] == first["vectors"]
    assert json.loads(entry.read_text())["measures"]["vout"] == pytest.approx(0.75, rel=1e-6, abs=0)


@pytest.mark.spice
def test_progress_bar_names_the_finished_deck(kit, tmp_path, capsys):
    name = "tt/clock_to_q/DFFHQNx1_ASAP7_75t_R/slew_5ps"
    runner_in(tmp_path, kit).run([divider(name=name)], label="clock to q")
    shown = capsys.readouterr().err
    assert "clock to q" in shown
    assert name in shown

    runner_in(tmp_path, kit, progress=False).run([divider(extra="* again")])
    assert capsys.readouterr().err == ""


def test_cell_deck_key_ignores_the_build_folder(kit, tmp_path):
    corner = kit_corners(kit)["tt"]
    cell = "DFFHQNx1_ASAP7_75t_R"
    decks = []
    for build in ("one", "two"):
        netlist = write_cell_netlist(kit, cell, tmp_path / build / "netlist")
        decks.append(clock_to_q_row(kit, corner, cell, netlist, 5e-12, [0.72e-15],
                                    Window(margin_s=100e-12)))
    runner = Runner(tmp_path / "one", kit.osdi)

    assert decks[0].text != decks[1].text
    assert runner.key(decks[0]) == runner.key(decks[1])
    netlist = tmp_path / "two" / "netlist" / f"{cell}.sp"
    netlist.write_text(netlist.read_text() + "* one more line\n")
    assert runner.key(decks[0]) != runner.key(decks[1])


# RUN ID
class FrozenClock(datetime.datetime):
    @classmethod
    def now(cls, tz=None):
        return cls(2025, 1, 2, 3, 4, 5, tzinfo=tz)


@pytest.mark.spice
def test_run_id(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "datetime",
                        SimpleNamespace(datetime=FrozenClock, timezone=datetime.timezone))
    pattern = re.compile(r"20250102T030405Z-([0-9a-f]{8})-[0-9a-f]{8}")
    digest = lambda run: pattern.fullmatch(run).group(1)
    ids = [run_id(kit, tmp_path / "cache") for _ in range(2)]
    assert all(pattern.fullmatch(run) for run in ids), ids
    assert ids[0] != ids[1]
    assert digest(ids[0]) == digest(ids[1])

    decks = tmp_path / "decks"
    shutil.copytree(spice.DECKS, decks)
    monkeypatch.setattr(spice, "DECKS", decks)
    assert digest(run_id(kit, tmp_path / "cache")) == digest(ids[0])
    first = sorted(decks.glob("*.sp"))[0]
    first.write_text(first.read_text() + "* one more line\n")
    assert digest(run_id(kit, tmp_path / "cache")) != digest(ids[0])


# FAILED RUNS
def check_failed(runner, deck, reason):
    with pytest.raises(SpiceError) as caught:
        runner.run([deck])
    assert caught.value.deck_path == deck.path
    assert deck.path.is_file()
    assert str(deck.path) in str(caught.value)
    assert re.search(reason, caught.value.reason), caught.value.reason
    assert runner.ran == 0
    assert cache_files(runner) == []
    return caught.value


@pytest.mark.spice
def test_failed_deck_keeps_its_run_folder(kit, tmp_path):
    runner = runner_in(tmp_path, kit)
    error = check_failed(runner, divider(extra="quit 3", name="tt/divider"), "exited with 3")
    kept = runner.run_root / "failed" / "tt" / "divider"

    assert f"(run folder {kept})" in error.reason
    assert "quit 3" in (kept / "deck.sp").read_text()
    assert (kept / "deck.log").is_file()
    spiceinit = (kept / ".spiceinit").read_text().splitlines()
    assert f"osdi {kit.osdi}" in spiceinit
    assert "set num_threads=1" in spiceinit
    assert not list(runner.run_root.glob("worker-*"))

    runner.run([divider(name="tt/divider")])
    assert list(runner.run_root.iterdir()) == []


@pytest.mark.spice
def test_failed_folder_cleared_by_a_cache_hit(kit, tmp_path):
    runner = runner_in(tmp_path, kit)
    runner.run([divider(name="tt/divider/a")])
    with pytest.raises(SpiceError):
        runner.run([divider(extra="quit 3", name="tt/divider/a"),
                    divider(extra="quit 4", name="tt/divider/b")])
    failed = runner.run_root / "failed" / "tt" / "divider"
    assert sorted(path.name for path in failed.iterdir()) == ["a", "b"]

    runner.run([divider(name="tt/divider/a")])
    assert (runner.ran, runner.hits) == (1, 1)
    assert sorted(path.name for path in failed.iterdir()) == ["b"]
    assert "quit 4" in (failed / "b" / "deck.sp").read_text()

    runner.run([divider(extra="* fixed", name="tt/divider/b")])
    assert runner.ran == 2
    assert list(runner.run_root.iterdir()) == []


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError) as caught:
        spice.ngspice_version()
    assert str(caught.value) == "ngspice: not on PATH"


def test_full_disk_on_a_cache_entry(tmp_path, monkeypatch):
    runner = Runner(tmp_path / "build", tmp_path / "model.osdi")
    key = "0" * 64
    full_disk_on_scratch(monkeypatch)
    with pytest.raises(OSError) as caught:
        runner._store(key, {"key": key, "deck": "divider", "measures": {"vout": 0.75},
                            "vectors": {}})

    target = runner.cache / f"{key}.json"
    assert caught.value.errno == errno.ENOSPC
    assert caught.value.filename == str(target)
    assert list(runner.cache.iterdir()) == []


def test_full_disk_on_a_rendered_deck(tmp_path, monkeypatch):
    runner = Runner(tmp_path / "build", tmp_path / "model.osdi")
    target = runner.deck_root / "divider.sp"
    target.parent.mkdir(parents=True)
    target.write_text("* older text\n")
    full_disk_on_scratch(monkeypatch)
    with pytest.raises(OSError) as caught:
        runner.run([divider()])

    assert caught.value.errno == errno.ENOSPC
    assert caught.value.filename == str(target)
    assert target.read_text() == "* older text\n"
    assert list(target.parent.iterdir()) == [target]


@pytest.mark.spice
def test_nonzero_exit(kit, tmp_path):
    check_failed(runner_in(tmp_path, kit), divider(extra="quit 3"), "exited with 3")


@pytest.mark.spice
def test_missing_include_in_the_deck(kit, tmp_path):
    text = divider().text.replace(f'.include "{VALUES}"', f'.include "{tmp_path / "absent.inc"}"')
    check_failed(runner_in(tmp_path, kit), Deck("absent", text, measures=("vout",)),
                 "exited with 1")


@pytest.mark.spice
@pytest.mark.parametrize("extra", [
    "let bad = ln(vout - 2)\nprint bad",
    "let bad = vout / 0\nprint bad",
    "frobnicate vout",
    "let bad = v(nosuchnode)",
    "meas op bad find v(out)",
])
def test_error_line(kit, tmp_path, extra):
    measures = ("vout", "bad") if "bad" in extra else ("vout",)
    check_failed(runner_in(tmp_path, kit), divider(extra=extra, measures=measures), "error line")


@pytest.mark.spice
def test_missing_measurement(kit, tmp_path):
    check_failed(runner_in(tmp_path, kit), divider(measures=("vout", "vmissing")),
                 "measurement vmissing is missing")


@pytest.mark.spice
@pytest.mark.parametrize("extra, reason", [
    ("let bad = vout * 1e300 * 1e300\nprint bad", "measurement bad is inf"),
    ("let huge = vout * 1e300 * 1e300\nlet bad = huge - huge\nprint bad",
     "measurement bad is nan"),
])
def test_non_finite_value(kit, tmp_path, extra, reason):
    check_failed(runner_in(tmp_path, kit), divider(extra=extra, measures=("vout", "bad")), reason)


@pytest.mark.spice
def test_ceiling(kit, tmp_path):
    deck = Deck("rc_long", (CASES / "rc_long.sp").read_text(), measures=("vend",))
    check_failed(runner_in(tmp_path, kit, ceiling_s=2), deck, "2 s ceiling")


@pytest.mark.spice
def test_missing_included_file(kit, tmp_path):
    absent = tmp_path / "absent.inc"
    runner = runner_in(tmp_path, kit)
    with pytest.raises(SpiceError) as caught:
        runner.run([divider(values=absent)])
    assert caught.value.deck_path == absent
    assert runner.ran == 0


@pytest.mark.parametrize("line, reason", [(".option klu", "no .option klu line"),
                                          (".temp 25", "no .temp line")])
def test_deck_without_required_line(kit, tmp_path, line, reason):
    deck = divider()
    deck.text = deck.text.replace(f"{line}\n", "")
    runner = runner_in(tmp_path, kit)
    with pytest.raises(SpiceError, match=re.escape(reason)) as caught:
        runner.run([deck])
    assert caught.value.deck_path == deck.path
    assert runner.ran == 0


@pytest.mark.spice
def test_warm_run_starts_no_ngspice(kit, tmp_path, monkeypatch):
    runner_in(tmp_path, kit).run([divider()])

    started = []
    real_run = spice.subprocess.run

    def counting_run(command, *args, **kwargs):
        started.append(command)
        return real_run(command, *args, **kwargs)

    monkeypatch.setattr(spice, "_version_cache", {})
    monkeypatch.setattr(spice.subprocess, "run", counting_run)
    warm = runner_in(tmp_path, kit)
    warm.run([divider()])
    assert (warm.ran, warm.hits) == (0, 1)
    assert started == []


@pytest.mark.spice
def test_every_failed_deck_is_named(kit, tmp_path):
    runner = runner_in(tmp_path, kit)
    good = divider()
    bad = [divider(extra="quit 3", name="first"), divider(extra="quit 4", name="second")]
    with pytest.raises(SpiceError) as caught:
        runner.run([bad[0], good, bad[1]])
    assert "1 more decks failed" in caught.value.reason
    assert caught.value.deck_path in (bad[0].path, bad[1].path)
    assert str(bad[0].path) in str(caught.value) and str(bad[1].path) in str(caught.value)
    assert runner.ran == 1


# INTERRUPTS
# The pool takes the decks with the most time points first, so the fast decks are divider
# transients of 100k points (0.35 s) and the slow ones clock-to-output rows of 40k points with
# a 20 ns phase (13 s).
INTERRUPTED_RUN = """
import sys
from pathlib import Path
from tocsin.cell.timing import Window, clock_to_q_row
from tocsin.corners import kit_corners
from tocsin.kit import Kit, write_cell_netlist
from tocsin.spice import Deck, Interrupted, Runner, deck_cost, render

cases, build = Path(sys.argv[1]), Path(sys.argv[2])
kit = Kit()
cell = "DFFHQNx1_ASAP7_75t_R"
values = cases / "divider_values.inc"
decks = [Deck(f"fast_{copy}", render(cases / "divider.sp", values=values,
                                     extra=f"tran 10f 1n\\n* copy {copy}"),
              includes=(values,), measures=("vout",)) for copy in range(2)]
netlist = write_cell_netlist(kit, cell, build.parent / "netlist")
for copy in range(4):
    slow = clock_to_q_row(kit, kit_corners(kit)["tt"], cell, netlist, 5e-12, [0.72e-15],
                          Window(margin_s=20e-9))
    slow.name = f"slow_{copy}"

    # no progress lines, so an ngspice left behind by its worker is not ended by a closed pipe,
    # and a marker once the transient has run to its end
    slow.text = slow.text.replace(".control\\n", ".control\\nset norefvalue\\n", 1)
    slow.text = slow.text.replace("\\n.endc", f"\\nshell touch {build.parent / f'finished_{copy}'}"
                                  "\\n.endc", 1)
    decks.append(slow)
assert min(deck_cost(deck.text) for deck in decks[:2]) > max(deck_cost(deck.text)
                                                             for deck in decks[2:])
try:
    Runner(build, kit.osdi, jobs=2, progress=False).run(decks)
except Interrupted as interrupt:
    print(interrupt.cached, interrupt.not_run)
    sys.exit(130)
"""


@pytest.mark.spice
def test_interrupt_ends_every_ngspice(tmp_path):
    build = tmp_path / "build"
    cached = lambda: sorted((build / "cache").glob("*.json"))
    process = subprocess.Popen([sys.executable, "-c", INTERRUPTED_RUN, str(CASES), str(build)],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt)
    # both fast decks cached and both workers on a slow one
    stdout, stderr, ended = interrupt_when(
        process, build, lambda: len(cached()) == 2 and len(running_ngspice(build)) == 2)

    assert ended
    assert process.returncode == 130, stderr
    assert stdout.split() == ["2", "4"]
    assert [json.loads(path.read_text())["deck"] for path in cached()] in (["fast_0", "fast_1"],
                                                                           ["fast_1", "fast_0"])
    assert list((build / "runs").iterdir()) == []
    assert not list(tmp_path.glob("finished_*"))


@pytest.mark.spice
def test_worker_killed_from_outside(kit, tmp_path):
    runner = runner_in(tmp_path, kit)
    build = runner.build
    slow = Deck("slow", render(CASES / "rc_slow.sp", copy=0, marker=tmp_path / "finished"),
                measures=("vend",))

    def kill_worker():
        if wait_for(lambda: len(running_ngspice(build)) == 1):
            ngspice = running_ngspice(build)[0]
            worker = int(Path(f"/proc/{ngspice}/stat").read_text().rsplit(")", 1)[1].split()[1])
            os.killpg(worker, signal.SIGKILL)

    killer = threading.Thread(target=kill_worker)
    killer.start()
    try:
        with pytest.raises(SpiceError) as caught:
            runner.run([slow])
    finally:
        killer.join()

    assert caught.value.deck_path == slow.path
    assert "worker ended without a result" in str(caught.value)
    assert runner.ran == 0
    assert not (tmp_path / "finished").exists()


# ORPHANED WORKERS
def end_all(client, pids, build=None):
    client.kill()
    client.wait(timeout=30)
    for pid in pids + (running_ngspice(build) if build else []):
        if alive(pid):
            os.kill(pid, signal.SIGKILL)


def test_pool_workers_end_with_a_killed_client(tmp_path):
    client = subprocess.Popen([sys.executable, str(CASES / "sleeping_pool.py")],
                              stdout=subprocess.PIPE, text=True)
    workers = []
    try:
        assert client.stdout.readline() == "submitted\n"
        workers = children(client.pid)
        assert len(workers) == 2
        client.kill()
        client.wait(timeout=30)
        assert wait_for(lambda: not any(alive(pid) for pid in workers), polls=100)
    finally:
        end_all(client, workers)


@pytest.mark.spice
def test_workers_and_ngspice_end_with_a_killed_client(tmp_path):
    build = tmp_path / "build"
    cached = lambda: sorted((build / "cache").glob("*.json"))
    client = subprocess.Popen([sys.executable, "-c", INTERRUPTED_RUN, str(CASES), str(build)],
                              stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    workers = []
    try:
        # both fast decks cached and both workers on a slow one
        assert wait_for(lambda: len(cached()) == 2 and len(running_ngspice(build)) == 2)
        states = [process_state(pid) for pid in running_ngspice(build)]
        assert None not in states
        workers = [parent for _, parent in states]
        assert sorted(workers) == sorted(children(client.pid))
        client.kill()
        client.wait(timeout=30)
        assert wait_for(lambda: not any(alive(pid) for pid in workers), polls=100)
        assert wait_for(lambda: running_ngspice(build) == [], polls=100)
    finally:
        end_all(client, workers, build)
    # an ngspice that outlived its worker would have run to its end and left its marker
    assert not list(tmp_path.glob("finished_*"))
