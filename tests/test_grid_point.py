import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tocsin.cell import timing
from tocsin.cell.timing import Window, clock_to_q_row, read_row
from tocsin.kit import read_header, write_cell_netlist
from tocsin.spice import Runner, max_step

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults"
DFF = "DFFHQNx1_ASAP7_75t_R"
SLEW_S = 5e-12
LOAD_F = 0.72e-15
FINE_STEP_S = 0.2e-12
AGREEMENT_PS = 0.1
STEP_SHIFT_PS = 0.5
SETUP_LOADS_F = [0.72e-15, 46.08e-15]
RELAXED_SETUP_S = 700e-12
SETUP_SHIFT_PS = 0.05

# At 46.08 fF the output rises 240 ps after the clock and takes 413 ps between its slew levels,
# so its phase is held open 1.4 ns, over twice their sum, in place of the 200 ps of WINDOW
SETUP_WINDOW = Window(margin_s=1400e-12)

# The output at this point crosses its upper slew level 58 ps after the clock edge, so a 200 ps
# margin holds every edge and keeps the 0.2 ps run short. The margin only places the edges in
# time.
WINDOW = Window(margin_s=200e-12)
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def with_waveform(deck):
    # written before the transient's vectors are destroyed
    text, count = re.subn(r"^destroy all$", "set wr_singlescale\nwrdata grid_point.dat v(clk) "
                          "v(qn)\ndestroy all", deck.text, flags=re.MULTILINE)
    assert count == 1
    deck.text = text
    deck.vectors = ("grid_point",)
    return deck


def with_step(deck, step_s):
    step = f"{step_s:.6g}"
    text, count = TRAN.subn(lambda match: f"tran {step} {match.group(2)} 0 {step}", deck.text)
    assert count == 1
    deck.text = text
    return deck


@pytest.fixture(scope="module")
def runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    scratch = tmp_path_factory.mktemp("grid_point")
    netlist = write_cell_netlist(kit, DFF, scratch / "netlist")

    def row():
        return clock_to_q_row(kit, tt_corner, DFF, netlist, SLEW_S, [LOAD_F], WINDOW)

    decks = {"max_step": with_waveform(row()), "fine": with_step(row(), FINE_STEP_S)}
    for name, deck in decks.items():
        deck.name = f"tt/grid_point/{name}"
    runner = Runner(scratch / "build", kit.osdi, jobs=min(2, spice_share), progress=False,
                    cache=deck_cache)
    results = runner.run(list(decks.values()), label="grid point")
    return {name: (deck, result) for (name, deck), result in zip(decks.items(), results)}


# WAVEFORM
def crossings(time, wave, level, sense):
    """Every crossing of a level in one sense, linear between samples."""
    if sense == "rise":
        found = (wave[:-1] < level) & (wave[1:] >= level)
    else:
        found = (wave[:-1] > level) & (wave[1:] <= level)
    index = np.flatnonzero(found)
    return time[index] + ((level - wave[index]) * (time[index + 1] - time[index])
                          / (wave[index + 1] - wave[index]))


def first_after(time, wave, level, sense, after):
    later = [when for when in crossings(time, wave, level, sense) if when > after]
    assert later, f"no {sense} crossing of {level:.3f} V after {after * 1e12:.1f} ps"
    return later[0]


@pytest.mark.xdist_group("grid_point_runs")
@pytest.mark.spice
def test_measures_agree_with_the_waveform(kit, tt_corner, runs):
    header = read_header(kit.header_file)
    vdd = tt_corner.vdd
    deck, result = runs["max_step"]
    row = read_row(result, vdd, 1, deck.path)
    samples = np.array(result["vectors"]["grid_point"])
    assert samples.shape[1] == 3
    time, clock, output = samples.T
    assert np.all(np.diff(time) > 0)
    assert np.diff(time).max() <= max_step(SLEW_S) * (1 + 1e-6)

    # capturing edges in the order the deck drives them: rise, then fall
    capture = header.threshold("input_threshold_pct_rise") * vdd
    edges = crossings(time, clock, capture, "rise")
    assert len(edges) == 2

    misses = []
    for sense, edge in (("rise", edges[0]), ("fall", edges[1])):
        target = header.threshold(f"output_threshold_pct_{sense}") * vdd
        lower = header.threshold(f"slew_lower_threshold_pct_{sense}") * vdd
        upper = header.threshold(f"slew_upper_threshold_pct_{sense}") * vdd
        delay = first_after(time, output, target, sense, edge) - edge
        slew = abs(first_after(time, output, upper, sense, edge)
                   - first_after(time, output, lower, sense, edge))
        for kind, table, name, value in (("delay", f"cell_{sense}", f"cq_{sense}_0", delay),
                                         ("slew", f"{sense}_transition", f"tr_{sense}_0", slew)):
            print(f"{kind} {name}: deck {row[table][0]:.4f} ps, waveform {value * 1e12:.4f} ps")
            if not abs(row[table][0] - value * 1e12) <= AGREEMENT_PS:
                misses.append(f"{kind} {name}: deck {row[table][0]:.3f} ps, waveform "
                              f"{value * 1e12:.3f} ps")
    assert not misses, "; ".join(misses)


# STEP RULE
@pytest.mark.xdist_group("grid_point_runs")
@pytest.mark.spice
def test_step_rule_at_smallest_point(tt_corner, runs):
    steps = {name: [float(word) for word in TRAN.search(deck.text).group(1, 3)]
             for name, (deck, _) in runs.items()}
    assert steps["max_step"] == pytest.approx([max_step(SLEW_S)] * 2, rel=1e-5, abs=0)
    assert steps["fine"] == pytest.approx([FINE_STEP_S] * 2, rel=1e-9, abs=0)

    rows = {name: read_row(result, tt_corner.vdd, 1, deck.path)
            for name, (deck, result) in runs.items()}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        print(f"{table}: {rows['max_step'][table][0]:.3f} ps at a {max_step(SLEW_S) * 1e12:g} ps "
              f"step, {rows['fine'][table][0]:.3f} ps at {FINE_STEP_S * 1e12:g} ps")
    for table in ("rise_transition", "fall_transition"):
        shift = rows["max_step"][table][0] - rows["fine"][table][0]
        assert abs(shift) <= STEP_SHIFT_PS, f"{table} moved {shift:+.3f} ps with the step"


# SETUP ALLOWANCE
def second_edge_start(deck):
    """Start of the second capturing clock ramp, less the phase parameter high."""
    wave = re.search(r"^vclk clk 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()
    return float(re.fullmatch(r"\{(\S+)\+high\}", wave[-4]).group(1))


@pytest.mark.spice
def test_setup_allowance_relaxed(kit, tt_corner, tmp_path, monkeypatch, deck_cache, spice_share):
    netlist = write_cell_netlist(kit, DFF, tmp_path / "netlist")
    allowance = timing.setup_allowance(tt_corner.vdd)
    assert allowance < RELAXED_SETUP_S
    decks = {"product": clock_to_q_row(kit, tt_corner, DFF, netlist, SLEW_S, SETUP_LOADS_F,
                                       SETUP_WINDOW)}
    monkeypatch.setattr(timing, "setup_allowance", lambda vdd: RELAXED_SETUP_S)
    decks["relaxed"] = clock_to_q_row(kit, tt_corner, DFF, netlist, SLEW_S, SETUP_LOADS_F,
                                      SETUP_WINDOW)
    monkeypatch.undo()
    assert second_edge_start(decks["relaxed"]) - second_edge_start(decks["product"]) == \
        pytest.approx(RELAXED_SETUP_S - allowance, rel=1e-6, abs=0)

    for name, deck in decks.items():
        deck.name = f"tt/setup_allowance/{name}"
    runner = Runner(tmp_path / "build", kit.osdi, jobs=min(2, spice_share), progress=False,
                    cache=deck_cache)
    results = runner.run(list(decks.values()), label="setup allowance")
    rows = {name: read_row(result, tt_corner.vdd, len(SETUP_LOADS_F), deck.path)
            for (name, deck), result in zip(decks.items(), results)}

    misses = []
    for index, load in enumerate(SETUP_LOADS_F):
        for table in ("cell_fall", "fall_transition"):
            product, relaxed = rows["product"][table][index], rows["relaxed"][table][index]
            move = product - relaxed
            print(f"{table} at {load * 1e15:g} fF: {product:.4f} ps with "
                  f"{allowance * 1e12:.0f} ps, {relaxed:.4f} ps with "
                  f"{RELAXED_SETUP_S * 1e12:.0f} ps, move {move:+.4f} ps")
            if not abs(move) <= SETUP_SHIFT_PS:
                misses.append(f"{table} at {load * 1e15:g} fF moved {move:+.3f} ps")
    assert not misses, "; ".join(misses)


# PLANTED FAULTS
def run_with_fault(patch, tests, tmp_path):
    """Run tests against a copy of the package with a deliberate bug applied."""
    copy = tmp_path / "copy"
    for folder in ("tocsin", "decks", "tests"):
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply: {applied.stdout}{applied.stderr}"

    # The copy is imported ahead of the editable install because it is the working folder.
    # find_spec resolves the module as import does, without the seconds of loading scipy.
    where = "import importlib.util as u; print(u.find_spec('tocsin.cell.timing').origin)"
    origin = subprocess.run([sys.executable, "-c", where], cwd=copy, capture_output=True,
                            text=True)
    assert Path(origin.stdout.strip()) == copy / "tocsin" / "cell" / "timing.py", origin.stderr

    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "--basetemp", str(tmp_path / "basetemp"), *tests],
                         cwd=copy, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 1, output[-3000:]
    assert "SpiceError" not in output and "CharacterisationError" not in output, output[-3000:]
    failed = set(re.findall(r"^FAILED (\S+)", output, re.MULTILINE))
    return failed, output


@pytest.mark.spice
def test_delay_level_fault(tmp_path):
    waveform = "tests/test_grid_point.py::test_measures_agree_with_the_waveform"
    failed, output = run_with_fault("delay_level_40.patch", [waveform, "tests/test_decks.py"],
                                    tmp_path)
    assert failed == {waveform} | {f"tests/test_decks.py::test_clock_to_q_levels[{case}]"
                                   for case in ("shipped", "header_good", "skewed")}, output[-3000:]
    message = re.search(r"^E\s+AssertionError: (delay .*)$", output, re.MULTILINE)
    assert message, output[-3000:]
    assert re.fullmatch(r"delay cq_rise_0: deck \S+ ps, waveform \S+ ps; "
                        r"delay cq_fall_0: deck \S+ ps, waveform \S+ ps", message.group(1))


def test_slew_level_fault(tmp_path):
    failed, output = run_with_fault("slew_levels_20_80.patch", ["tests/test_decks.py"], tmp_path)
    assert failed == {f"tests/test_decks.py::test_clock_to_q_levels[{case}]"
                      for case in ("shipped", "header_good", "skewed")}, output[-3000:]
