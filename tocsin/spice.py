import concurrent.futures
import contextlib
import ctypes
import datetime
import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

from tocsin.kit import sha256_file, write_if_changed, write_through_scratch

PACKAGE = Path(__file__).resolve().parent
DECKS = PACKAGE.parent / "decks"
CEILING_S = 900.0
PR_SET_PDEATHSIG = 1                            # from linux/prctl.h

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"^\s*no such vector", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"\bis not available or has zero length", re.IGNORECASE),
]
REQUIRED_LINES = {
    ".option klu": re.compile(r"^[ \t]*\.options?\b.*\bklu\b", re.IGNORECASE | re.MULTILINE),
    ".temp": re.compile(r"^[ \t]*\.temp[ \t]+\S", re.IGNORECASE | re.MULTILINE),
}
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
PLACEHOLDER = re.compile(r"@([a-z_][a-z0-9_]*)@")


class SpiceError(RuntimeError):
    """An ngspice run that did not give every value it was asked for."""

    def __init__(self, deck_path, reason):
        super().__init__(f"{deck_path}: {reason}")
        self.deck_path = Path(deck_path)
        self.reason = reason

    def __reduce__(self):
        return (SpiceError, (str(self.deck_path), self.reason))


class Interrupted(KeyboardInterrupt):
    """SIGINT stopped a batch; the decks that finished before it are in the cache."""

    def __init__(self, cached, not_run):
        super().__init__(f"{cached} decks cached, {not_run} not run")
        self.cached = cached
        self.not_run = not_run


@contextlib.contextmanager
def interrupts_ignored():
    """SIGINT is dropped inside the block, which must be short.

    Off the main thread the block changes nothing, since only the main thread sets handlers.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


@dataclass
class Deck:
    name: str                                   # relative path of the rendered deck, no suffix
    text: str
    includes: tuple = ()
    measures: tuple = ()
    vectors: tuple = ()                         # files written by wrdata, without suffix
    transients: int = 0
    path: Path = field(default=None, repr=False)

    def as_job(self):
        return {"name": self.name, "text": self.text, "includes": [str(p) for p in self.includes],
                "measures": list(self.measures), "vectors": list(self.vectors),
                "path": str(self.path)}


# TEMPLATES
def render(template, **values):
    """Fill @name@ placeholders of a template in decks/; every one must be given and used."""
    path = Path(template)
    if not path.is_absolute():
        path = DECKS / template
    text = path.read_text()
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise ValueError(f"{path}: placeholders missing {sorted(missing)}, unused {sorted(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def spice_number(value):
    return f"{value:.6g}"


def max_step(slew_s):
    """Largest time step: 1 ps or a fifth of the input slew, whichever is smaller.

    The step is set 0.1% under that bound. With KLU and a step of exactly 1 ps, the DFFHQNx1 row
    at 10 ps slew stopped with "timestep too small" at a clock corner on every load, and the
    sparse solver or a step of 0.999 ps ran it through.
    """
    return 0.999 * min(1e-12, slew_s / 5.0)


# COST
TRAN_LINE = re.compile(r"^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                         re.IGNORECASE)


def spice_value(word):
    match = SPICE_VALUE.match(word)
    if match is None:
        raise ValueError(f"not a SPICE number: {word}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def deck_cost(text):
    """Time points the deck's transients take at their step; the pool submits the largest first."""
    points = 0.0
    for match in TRAN_LINE.finditer(text):
        try:
            points += spice_value(match.group(2)) / spice_value(match.group(1))
        except (ValueError, ZeroDivisionError):
            continue
    return points


# KEYS
_version_cache = {}


def _binary_digest(path):
    """Digest of the ngspice binary, taken once per file state rather than once per deck."""
    state = path.stat()
    token = (str(path), state.st_size, state.st_mtime_ns)
    if token not in _version_cache:
        _version_cache[token] = sha256_file(path)[:16]
    return _version_cache[token]


def ngspice_version(cache=None):
    """The ngspice release and a digest of its binary.

    With a cache folder the release is looked up by the binary's digest, so a run whose decks
    are all cached starts no ngspice process.
    """
    binary = shutil.which("ngspice")
    if binary is None:
        raise SpiceError("ngspice", "not on PATH")
    binary_digest = _binary_digest(Path(binary).resolve())
    stored = Path(cache) / f"ngspice-{binary_digest}.version" if cache else None
    release = _version_cache.get(binary_digest)
    if release is None and stored is not None and stored.is_file():
        release = stored.read_text().strip()
    if release is None:
        result = subprocess.run([binary, "-v"], capture_output=True, text=True, timeout=60)
        match = re.search(r"ngspice-(\S+)", result.stdout)
        if not match:
            raise SpiceError("ngspice", f"no version in 'ngspice -v': {result.stdout[:200]!r}")
        release = match.group(1)
        _version_cache["probes"] = _version_cache.get("probes", 0) + 1
    _version_cache[binary_digest] = release
    if stored is not None and not stored.is_file():
        stored.parent.mkdir(parents=True, exist_ok=True)
        write_through_scratch(stored, release + "\n")
    return f"{release} binary {binary_digest}"


def version_probes():
    """How many times this process started ngspice to read its version."""
    return _version_cache.get("probes", 0)


def digests(includes, osdi):
    """Digests of the included files in deck order, then of the OSDI model."""
    found = {}
    for path in list(includes) + [osdi]:
        if not Path(path).is_file():
            raise SpiceError(path, "included file is missing")
        found[str(path)] = sha256_file(path)
    return found


def deck_key(text, file_digests, version):
    """Key of a deck's values.

    Each file path in the text is replaced by its position in file_digests, and the digests are
    keyed by position, so a deck rendered for another build folder gets the same key. Longer
    paths are replaced first so that no path is cut inside another.
    """
    paths = list(file_digests)
    for position in sorted(range(len(paths)), key=lambda index: -len(paths[index])):
        text = text.replace(paths[position], f"<file {position}>")
    digest = hashlib.sha256()
    digest.update(text.encode())
    for position, path in enumerate(paths):
        digest.update(f"\nfile {position}={file_digests[path]}".encode())
    digest.update(f"\nngspice={version}".encode())
    return digest.hexdigest()


def values_digest(measures, vectors):
    """SHA-256 of the values in canonical JSON, so that an edited cache entry is found."""
    text = json.dumps({"measures": measures, "vectors": vectors}, sort_keys=True,
                      separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


# WORKER
_libc = ctypes.CDLL(None, use_errno=True)


def die_with_parent(parent_pid):
    """Have the kernel send SIGKILL to this process when its parent ends.

    A parent that ended before the request was made is found by the parent pid, which is
    then no longer parent_pid.
    """
    if _libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl(PR_SET_PDEATHSIG): {os.strerror(number)}")
    if os.getppid() != parent_pid:
        os.kill(os.getpid(), signal.SIGKILL)


def start_worker(client_pid):
    """Pool initializer: the worker leads its own process group, which its ngspice joins, and
    ends with its client.

    The terminal's SIGINT then reaches only the client, and the client ends a worker and its
    ngspice together with one killpg. A client killed with SIGKILL gets no chance to do that,
    and its workers would otherwise go on taking decks from a queue nobody reads.
    """
    os.setpgrp()
    die_with_parent(client_pid)


def run_job(job, run_root, osdi, ceiling_s=CEILING_S):
    """Run one deck in this worker's own folder with one thread; return its values.

    The folder is removed after a good deck. After a failed one it is kept under failed/ with
    the deck's name, since the worker's next deck would empty it. The client removes that copy
    once the deck has values.
    """
    deck_path = job["path"]
    run_root = Path(run_root)
    folder = run_root / f"worker-{os.getpid()}"
    kept = run_root / "failed" / job["name"]
    if folder.exists():
        shutil.rmtree(folder)
    try:
        result = _run_in(folder, job, osdi, ceiling_s)
    except (SpiceError, OSError) as error:
        if isinstance(error, OSError):
            reason = _os_reason(error)
        elif str(error.deck_path) != str(deck_path):
            reason = f"{error.deck_path}: {error.reason}"
        else:
            reason = error.reason
        if folder.is_dir():
            try:
                if kept.exists():
                    shutil.rmtree(kept)
                kept.parent.mkdir(parents=True, exist_ok=True)
                folder.rename(kept)
                reason += f" (run folder {kept})"
            except OSError as keeping:
                reason += f" (run folder {folder}, not moved: {_os_reason(keeping)})"
        raise SpiceError(deck_path, reason) from None
    shutil.rmtree(folder)
    return result


def _os_reason(error):
    return f"{error.filename}: {error.strerror}" if error.filename else str(error)


def _run_in(folder, job, osdi, ceiling_s):
    deck_path = job["path"]
    version = ngspice_version()
    file_digests = digests(job["includes"], osdi)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(job["text"])

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=ceiling_s, env=environment,
                                 preexec_fn=functools.partial(die_with_parent, os.getpid()))
    except subprocess.TimeoutExpired:
        raise SpiceError(deck_path, f"still running after the {ceiling_s:g} s ceiling")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = process.stdout + "\n" + process.stderr
    (folder / "deck.log").write_text(output)

    if process.returncode != 0:
        raise SpiceError(deck_path, f"ngspice exited with {process.returncode}: {_tail(output)}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SpiceError(deck_path, f"error line: {line.strip()}")

    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in job["measures"]:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(deck_path, f"value of {match.group(1)} is not a number: {line}")
    for name in job["measures"]:
        if name not in values:
            raise SpiceError(deck_path, f"measurement {name} is missing")
        if not math.isfinite(values[name]):
            raise SpiceError(deck_path, f"measurement {name} is {values[name]}")

    vectors = {}
    for name in job["vectors"]:
        data = folder / f"{name}.dat"
        if not data.is_file():
            raise SpiceError(deck_path, f"vector file {name}.dat is missing")
        rows = []
        for line in data.read_text().splitlines():
            if not line.strip():
                continue
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                raise SpiceError(deck_path, f"unparsed line in {name}.dat: {line[:80]}")
            if not all(math.isfinite(value) for value in row):
                raise SpiceError(deck_path, f"non-finite value in {name}.dat: {line[:80]}")
            rows.append(row)
        if not rows:
            raise SpiceError(deck_path, f"vector file {name}.dat is empty")
        vectors[name] = rows
    return {"measures": values, "vectors": vectors, "digests": file_digests, "version": version,
            "seconds": cpu_s}


def _tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


# RUN ID
def run_id(kit, cache):
    """UTC time, a short hash of the kit files, the decks, the package source and ngspice, and
    a random suffix.

    The suffix keeps apart two runs started in the same second. It is drawn from os.urandom
    rather than taken from the process id, because runs in fresh containers often get the same
    process id.
    """
    digest = hashlib.sha256()
    files = [kit.header_file, kit.spice_netlist, kit.cdl_netlist, kit.lef_file, kit.osdi,
             kit.model_file("tt")]
    files += sorted(DECKS.glob("*.sp")) + sorted(PACKAGE.glob("*.py"))
    for path in files:
        digest.update(f"{path.name}={sha256_file(path)}\n".encode())
    digest.update(ngspice_version(cache).encode())
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{stamp}-{digest.hexdigest()[:8]}-{os.urandom(4).hex()}"


# CLIENT
class Runner:
    """Runs decks through a process pool and caches their values by deck key.

    Runners in other build folders and other processes can share one cache folder.
    """

    def __init__(self, build, osdi, jobs=None, ceiling_s=CEILING_S, progress=True, cache=None):
        self.build = Path(build).resolve()
        self.cache = Path(cache).resolve() if cache is not None else self.build / "cache"
        self.run_root = self.build / "runs"
        self.deck_root = self.build / "decks"
        self.osdi = Path(osdi)
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.ceiling_s = ceiling_s
        self.progress = progress
        self.ran = 0
        self.hits = 0
        self.transients = 0
        self.seconds = 0.0

    def key(self, deck):
        return deck_key(deck.text, digests(deck.includes, self.osdi), ngspice_version(self.cache))

    def _cached(self, key, deck):
        """The deck's cache entry, or None; an entry that does not check out is dropped."""
        path = self.cache / f"{key}.json"
        try:
            handle = open(path, "rb")
        except FileNotFoundError:
            return None
        with handle:
            try:
                entry = json.loads(handle.read())
                if entry["key"] != key:
                    raise ValueError("key mismatch")
                if not isinstance(entry["measures"], dict) or not isinstance(entry["vectors"],
                                                                             dict):
                    raise ValueError("measures or vectors are not tables")
                for name in deck.measures:
                    if not math.isfinite(entry["measures"][name]):
                        raise ValueError(f"measurement {name} is not finite")
                for name in deck.vectors:
                    if not entry["vectors"][name]:
                        raise ValueError(f"vector {name} is empty")
                if entry["values_digest"] != values_digest(entry["measures"], entry["vectors"]):
                    raise ValueError("values differ from their digest")
            except (ValueError, KeyError, TypeError, AttributeError):
                # Only the file read is unlinked, not one another run has renamed into its
                # place since. The open handle keeps its inode number from being reused.
                with contextlib.suppress(FileNotFoundError):
                    if path.stat().st_ino == os.fstat(handle.fileno()).st_ino:
                        path.unlink()
                return None
        return entry

    def _store(self, key, entry):
        self.cache.mkdir(parents=True, exist_ok=True)
        entry = dict(entry, values_digest=values_digest(entry["measures"], entry["vectors"]))
        write_through_scratch(self.cache / f"{key}.json", json.dumps(entry))
        return entry

    def _write_deck(self, deck):
        """Write the rendered deck, leaving a file that already holds its text untouched."""
        deck.path = self.deck_root / f"{deck.name}.sp"
        deck.path.parent.mkdir(parents=True, exist_ok=True)
        write_if_changed(deck.path, deck.text)

    def _clear_failed(self, name):
        """Remove the run folder kept for a deck that now has values, and the folders it
        leaves empty up to failed/ itself."""
        failed = self.run_root / "failed"
        kept = failed / name
        if not kept.exists():
            return
        shutil.rmtree(kept)
        folder = kept.parent
        while folder != self.run_root:
            try:
                folder.rmdir()
            except OSError:
                break
            folder = folder.parent

    def run(self, decks, label="decks"):
        """Values of every deck, from the cache or from ngspice.

        SIGINT ends the running ngspice processes and raises Interrupted; the decks finished by
        then stay cached.
        """
        results = [None] * len(decks)
        try:
            self._run(decks, results, label)
        except Interrupted:
            raise
        except KeyboardInterrupt:
            raise Interrupted(self.ran, sum(result is None for result in results)) from None
        return results

    def _run(self, decks, results, label):
        # A cache hit runs no worker, so the client clears failed/, and only once the pool is
        # down, because a worker moving a failed deck there needs the folders it has made.
        try:
            pending = []
            for index, deck in enumerate(decks):
                self._write_deck(deck)
                for line, pattern in REQUIRED_LINES.items():
                    if not pattern.search(deck.text):
                        raise SpiceError(deck.path, f"the deck has no {line} line")
                key = self.key(deck)
                entry = self._cached(key, deck)
                if entry is None:
                    pending.append((index, deck, key))
                else:
                    self.hits += 1
                    results[index] = entry
            if pending:
                self._run_pending(pending, results, label)
        finally:
            for deck, result in zip(decks, results):
                if result is not None:
                    self._clear_failed(deck.name)

    def _run_pending(self, pending, results, label):
        failures = []
        bar = tqdm(total=len(pending), desc=label, unit="deck", disable=not self.progress)
        # The pool forks every worker from this thread at its first submit, and a worker's
        # death signal follows this thread, not the whole client.
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=min(self.jobs, len(pending)),
                                                      initializer=start_worker,
                                                      initargs=(os.getpid(),))
        # Longest first, so that no long deck starts last while the other workers stand idle
        pending = sorted(pending, key=lambda item: -deck_cost(item[1].text))
        try:
            futures = {pool.submit(run_job, deck.as_job(), str(self.run_root), str(self.osdi),
                                   self.ceiling_s): (index, deck, key)
                       for index, deck, key in pending}
            for future in concurrent.futures.as_completed(futures):
                index, deck, key = futures[future]
                bar.set_postfix_str(deck.name, refresh=False)
                bar.update(1)
                try:
                    result = future.result()
                except SpiceError as error:
                    failures.append(error)
                    continue
                except concurrent.futures.BrokenExecutor:
                    failures.append(SpiceError(deck.path, "its worker ended without a result"))
                    continue
                worker_key = deck_key(deck.text, result["digests"], result["version"])
                if worker_key != key:
                    failures.append(SpiceError(deck.path, "the worker's digests or ngspice "
                                               "version differ from the client's"))
                    continue
                entry = self._store(key, {"key": key, "deck": deck.name, **result})
                self.ran += 1
                self.transients += deck.transients
                self.seconds += result["seconds"]
                results[index] = entry
        except BaseException:
            # SIGINT or a failure here: the workers' decks would be lost anyway, and the pool
            # would otherwise hold the exit until they end
            with interrupts_ignored():
                self._stop(pool)
            raise
        finally:
            bar.close()
        pool.shutdown()
        if len(failures) > 1:
            others = ", ".join(str(error.deck_path) for error in failures[1:])
            raise SpiceError(failures[0].deck_path, f"{failures[0].reason} (and {len(failures) - 1} "
                             f"more decks failed: {others})")
        if failures:
            raise failures[0]

    def _stop(self, pool):
        """End every worker and its ngspice at once, drop the queued decks and the workers'
        folders."""
        # ProcessPoolExecutor lists its workers only in this private table
        workers = list((pool._processes or {}).values())
        for worker in workers:
            try:
                os.killpg(worker.pid, signal.SIGKILL)
            except ProcessLookupError:
                worker.kill()
        pool.shutdown(wait=True, cancel_futures=True)
        for worker in workers:
            worker.join()
        for worker in workers:
            shutil.rmtree(self.run_root / f"worker-{worker.pid}", ignore_errors=True)
