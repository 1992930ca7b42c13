import contextlib
import functools
import math
import os
import signal
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from tocsin.spice import die_with_parent, max_step
from tocsin.stage import device_table
from tocsin.xtalk import delay, glitch, nets

EDGES = ("rise", "fall")
AGGRESSORS = ("quiet", "against", "with")
# Against 1e-6 and 1e-7 V these moved far-end arrivals by at most 0.0015 ps and took 28% less
# time on six held-out points
RTOL = 1e-5
ATOL_V = 1e-6
SAMPLES_PER_PS = 20


class SwitchError(glitch.XtalkError):
    """A switching-victim case that cannot be predicted."""


def levels(edge, aggressor, vdd):
    """Victim, stage input and aggressor, each as (start, end) in V."""
    if edge not in EDGES or aggressor not in AGGRESSORS:
        raise SwitchError(f"edge {edge!r} or aggressor {aggressor!r} unknown")
    victim = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    stage_input = (victim[1], victim[0])
    if aggressor == "quiet":
        other = (victim[0], victim[0])
    elif aggressor == "with":
        other = victim
    else:
        other = (victim[1], victim[0])
    return victim, stage_input, other


def ramp(time, start_s, length_s, low, high):
    if time <= start_s:
        return low
    if time >= start_s + length_s:
        return high
    return low + (high - low) * (time - start_s) / length_s


def outside(tables, gate, output, vdd):
    """The first sample whose NMOS or PMOS voltages lie outside its table, or None."""
    for device, gates, drains in (("nmos", gate, output), ("pmos", vdd - gate, vdd - output)):
        table = tables[device]
        _, gate_key, drain_key, _ = device_table.DEVICES[device]
        low_gate, high_gate = table[gate_key][0], table[gate_key][-1]
        low_drain, high_drain = table[drain_key][0], table[drain_key][-1]
        bad = np.nonzero((gates < low_gate) | (gates > high_gate) | (drains < low_drain)
                         | (drains > high_drain))[0]
        if len(bad):
            return device, float(gates[bad[0]]), float(drains[bad[0]])
    return None


def predict_switch(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage, edge,
                   aggressor, offset_s, vdd, stop_s, linear=None):
    """Sample times, pin and far end of a switching victim driven by its stage's device tables.

    stage holds the input's straight ramp (start_s, length_s) and the resistance (ohm) and
    capacitance (gate_f) through which it drives the stage's input node. That node carries Cgd
    to the output, so the output's kick reaches it, and the output carries cout_hold less Cgd to
    ground, so Cgd is counted once. The aggressor's ramp is centred on offset_s.

    With linear, {rout_ohm, cout_f}, the tables give way to the macromodel of (17) to (19): the
    output is pulled towards VDD less the input node through Rout and carries Cout to ground.
    """
    if not 0 < cgd_f < cout_hold_f:
        raise SwitchError(f"Cgd {cgd_f:.4g} F must lie between 0 and cout_hold {cout_hold_f:.4g} F")
    if not (stage["ohm"] > 0 and stage["gate_f"] > 0 and stage["length_s"] > 0):
        raise SwitchError(f"stage input {stage} needs a positive resistance, capacitance and "
                          "ramp")
    if linear is not None and not (linear["rout_ohm"] > 0 and linear["cout_f"] > 0):
        raise SwitchError(f"linear stage {linear} needs a positive Rout and Cout")
    ground_f = cout_hold_f - cgd_f if linear is None else linear["cout_f"]
    net = glitch.network(point, layers, far_load_f, ground_f)
    count = net.count
    size = 2 * count + 1
    node = size - 1                                  # the stage's input
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    drive = np.zeros(size)
    capacitance[:-1, :-1] = net.capacitance
    conductance[:-1, :-1] = net.conductance
    drive[:-1] = net.drive
    capacitance[0, 0] += cgd_f
    capacitance[node, node] += cgd_f + stage["gate_f"]
    capacitance[0, node] -= cgd_f
    capacitance[node, 0] -= cgd_f
    conductance[node, node] += 1.0 / stage["ohm"]
    inverse = np.linalg.inv(capacitance)

    victim, stage_input, other = levels(edge, aggressor, vdd)
    slew_s = point.slew_ps * 1e-12
    start_s, length_s = stage["start_s"], stage["length_s"]
    aggressor_start = stop_s if aggressor == "quiet" else offset_s - slew_s / 2

    def currents_at(gate, output):
        if linear is not None:
            conductance_out = 1.0 / linear["rout_ohm"]
            return (vdd - gate - output) * conductance_out, -conductance_out, -conductance_out
        current_n, gate_n, drain_n = device_table.lookup(tables, "nmos", gate, output)
        current_p, gate_p, drain_p = device_table.lookup(tables, "pmos", vdd - gate, vdd - output)
        return current_p - current_n, -drain_p - drain_n, -gate_p - gate_n

    # A lookup outside the tables inside the solver's Newton step is a trial point, so the
    # step is refused and shortened; the accepted samples are checked against the tables after
    def derivative(time, voltages):
        currents = -conductance @ voltages + drive * ramp(time, aggressor_start, slew_s, *other)
        currents[node] += ramp(time, start_s, length_s, *stage_input) / stage["ohm"]
        try:
            into, _, _ = currents_at(voltages[node], voltages[0])
        except device_table.DeviceTableError:
            return np.full_like(voltages, np.nan)
        currents[0] += into
        return inverse @ currents

    def jacobian(time, voltages):
        matrix = -conductance.copy()
        try:
            _, by_output, by_gate = currents_at(voltages[node], voltages[0])
        except device_table.DeviceTableError:
            return np.full((size, size), np.nan)
        matrix[0, 0] += by_output
        matrix[0, node] += by_gate
        return inverse @ matrix

    breaks = sorted({0.0, start_s, start_s + length_s, aggressor_start, aggressor_start + slew_s,
                     stop_s})
    breaks = [time for time in breaks if 0.0 <= time <= stop_s]
    state = np.concatenate([np.full(count, victim[0]), np.full(count, other[0]),
                            [stage_input[0]]])
    step = max_step(min(slew_s, length_s))
    times, gates, pins, fars = [], [], [], []
    for low, high in zip(breaks, breaks[1:]):
        if high <= low:
            continue
        moving = start_s <= low < start_s + length_s or aggressor_start <= low < aggressor_start + slew_s
        solution = integrate.solve_ivp(derivative, (low, high), state, method="Radau",
                                       jac=jacobian, rtol=RTOL, atol=ATOL_V,
                                       max_step=step if moving else np.inf, dense_output=True)
        if not solution.success:
            raise SwitchError(f"{point.label}: the network solve stopped: {solution.message}")
        grid = np.linspace(low, high, max(2, int((high - low) * 1e12 * SAMPLES_PER_PS)))
        values = solution.sol(grid)
        times.append(grid)
        gates.append(values[node])
        pins.append(values[0])
        fars.append(values[count - 1])
        state = solution.y[:, -1]
    gate, pin = np.concatenate(gates), np.concatenate(pins)
    found = None if linear is not None else outside(tables, gate, pin, vdd)
    if found is not None:
        raise SwitchError(f"{point.label}: the {found[0]} needs {found[1]:.4f} V and "
                          f"{found[2]:.4f} V, outside its table")
    return np.concatenate(times), pin, np.concatenate(fars)


def last_crossing(time, wave, level, edge, where):
    """Time of the last crossing of level in the victim's own direction, interpolated."""
    wave = np.asarray(wave)
    past = wave >= level if edge == "rise" else wave <= level
    if not past[-1]:
        raise SwitchError(f"{where}: the victim ends short of {level:g} V")
    before = np.nonzero(~past)[0]
    if len(before) == 0:
        raise SwitchError(f"{where}: the victim starts past {level:g} V")
    index = before[-1] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def predicted_arrivals(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage, edge,
                       aggressor, offset_s, vdd, stop_s, linear=None):
    """Pin and far-end last 50% crossings in s from t = 0."""
    time, pin, far = predict_switch(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage,
                                    edge, aggressor, offset_s, vdd, stop_s, linear)
    half = vdd / 2
    return (last_crossing(time, pin, half, edge, f"{point.label} pin"),
            last_crossing(time, far, half, edge, f"{point.label} far end"))


# STAGE INPUT
def input_line(high_s, low_s, edge):
    """Start and 0 to 100% length of the straight line through the input's crossings of the
    reference's INPUT_LEVELS; the input falls when the output rises."""
    high_share, low_share = delay.INPUT_LEVELS
    first, second = (high_s, low_s) if edge == "rise" else (low_s, high_s)
    if not second > first:
        raise SwitchError(f"input crossings out of order: {first:.4g} s then {second:.4g} s")
    length = (second - first) / (high_share - low_share)
    # the line leaves VDD for a falling input and 0 V for a rising one
    return first - ((1 - high_share) if edge == "rise" else low_share) * length, length


# VICTIM
@dataclass(frozen=True)
class Victim:
    """Everything of one cell, edge and route set that a prediction reads, apart from the
    stage input."""
    layers: dict
    far_load_f: float
    cout_hold_f: float
    cgd_f: float
    tables: dict
    edge: str
    vdd: float
    window_ohm: float              # sizes the window only
    linear: dict = None            # {rout_ohm, cout_f}: the macromodel of (17) to (19)


def edge_victim(model, tables, edge, layers, far_load_f, vdd, linear=False):
    """The victim of a cell's output edge, from its model: cout_hold at the level it switches
    to, Cgd of (19), and the RON of the device that then holds it for the window."""
    if edge not in EDGES:
        raise SwitchError(f"edge {edge!r} is not rise or fall")
    held = "high" if edge == "rise" else "low"
    try:
        cout_hold_f = model["cout_hold"][f"{held}_fF"] * 1e-15
        fitted = model["waveform"][edge]
        cgd_f = fitted["cgd_fF"] * 1e-15
        macromodel = {"rout_ohm": fitted["printed"]["rout_ohm"],
                      "cout_f": fitted["printed"]["cout_fF"] * 1e-15}
        window_ohm = glitch.window_resistance(model, held)
    except (KeyError, TypeError) as error:
        raise SwitchError(f"the cell's model lacks {error}") from None
    checked_tables(tables)
    return Victim(layers, far_load_f, cout_hold_f, cgd_f, tables, edge, vdd, window_ohm,
                  macromodel if linear else None)


def checked_tables(tables):
    """Refuse device tables whose axes or rows the lookup would misread."""
    for device, (_, gate_name, drain_name, current_name) in device_table.DEVICES.items():
        entry = tables.get(device) if isinstance(tables, dict) else None
        names = (gate_name, drain_name, current_name)
        if not isinstance(entry, dict) or any(name not in entry for name in names):
            raise SwitchError(f"{device} device table lacks {', '.join(names)}")
        try:
            gates, drains, currents = (np.asarray(entry[name], dtype=float) for name in names)
        except (TypeError, ValueError):
            gates = drains = currents = np.array([])
        if (gates.ndim != 1 or drains.ndim != 1 or len(gates) < 2 or len(drains) < 2
                or currents.shape != (len(gates), len(drains))
                or not all(np.all(np.isfinite(values)) for values in (gates, drains, currents))
                or not np.all(np.diff(gates) > 0) or not np.all(np.diff(drains) > 0)):
            raise SwitchError(f"{device} device table is not rising {gate_name} and "
                              f"{drain_name} with one finite {current_name} for each pair")


def far_arrival(task):
    """Far-end last 50% crossing in s from t = 0 of (victim, stage, point, aggressor,
    offset_s), or the SwitchError that stopped it."""
    victim, stage, point, aggressor, offset_s = task
    ramp_start = (offset_s if offset_s is not None else 0.0) - point.slew_ps * 0.5e-12
    stop = delay.case_stop(point, victim.layers, victim.far_load_f, victim.window_ohm,
                                 ramp_start)
    try:
        return predicted_arrivals(point, victim.layers, victim.far_load_f, victim.cout_hold_f,
                                  victim.cgd_f, victim.tables, stage, victim.edge, aggressor,
                                  offset_s, victim.vdd, stop, victim.linear)[1]
    except (SwitchError, glitch.XtalkError) as error:
        return SwitchError(f"{delay.case_label(point, aggressor, offset_s)}: {error}")


def arrivals(tasks, mapper=map):
    """Far-end arrivals of tasks; the first error stops them."""
    found = list(mapper(far_arrival, tasks))
    for value in found:
        if isinstance(value, Exception):
            raise value
    return found


def _prediction_worker(parent_pid):
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    die_with_parent(parent_pid)


@contextlib.contextmanager
def prediction_pool(jobs):
    """A map over worker processes, which leave SIGINT to the parent and end with it."""
    if jobs <= 1:
        yield map
        return
    executor = ProcessPoolExecutor(max_workers=jobs, initializer=_prediction_worker,
                                   initargs=(os.getpid(),))
    try:
        yield functools.partial(executor.map, chunksize=1)
    finally:
        executor.shutdown(cancel_futures=True)


# STAGE INPUT FIT
# The input resistance is searched on a log grid and then between the best point's
# neighbours by a bounded search limited by count
FIT_GRID_OHM = (1.25e3, 2.5e3, 5e3, 10e3, 20e3, 40e3, 80e3)
FIT_STEPS = 6
SHIFT_ROUNDS = 2


def mean_input_line(rows, edge):
    """Start and length of the stage input's straight line, each the mean over rows of the
    reference's quiet runs."""
    if not rows:
        raise SwitchError("no quiet run to read the stage input from")
    lines = [input_line(row["input_high_s"], row["input_low_s"], edge) for row in rows]
    return (float(np.mean([start for start, _ in lines])),
            float(np.mean([length for _, length in lines])))


def shifted(victim, stage, quiet, mapper=map):
    """The stage whose ramp start is moved so that the predicted quiet far-end arrivals meet
    the reference's on their mean; quiet maps each point to its reference arrival in s."""
    points = list(quiet)
    for _ in range(SHIFT_ROUNDS):
        found = arrivals([(victim, stage, point, "quiet", None) for point in points], mapper)
        shift = float(np.mean([quiet[point] - arrival for point, arrival in zip(points, found)]))
        stage = dict(stage, start_s=stage["start_s"] + shift)
    return stage


def change_errors(victim, stage, references, mapper=map):
    """Predicted less simulated push-out and speed-up in s, each predicted at the reference's
    kept offset from its own quiet arrival."""
    points = list(references)
    quiet = arrivals([(victim, stage, point, "quiet", None) for point in points], mapper)
    tasks, wanted = [], []
    for point, own in zip(points, quiet):
        reference = references[point]
        for kind in delay.KINDS:
            kept = reference[kind]
            offset = own + kept["offset_s"] - reference["quiet"]["far_s_abs"]
            tasks.append((victim, stage, point, kind, offset))
            wanted.append((own, kept["far_s"] - reference["quiet"]["far_s_abs"]))
    found = arrivals(tasks, mapper)
    return [arrival - own - change for arrival, (own, change) in zip(found, wanted)]


def fit_input(victim, line, gate_f, references, mapper=map):
    """The stage input of one cell and edge fitted on the training list's reference cases.

    references maps each training point to its quiet row and its kept push-out and speed-up.
    The ramp is line, (start, length), its start moved by shifted; the resistance is the one
    whose push-out and speed-up errors at the reference's kept offsets have the least root mean
    square. Returns the stage and the error in s of each resistance tried.
    """
    quiet = {point: reference["quiet"]["far_s_abs"] for point, reference in references.items()}
    tried = {}
    stages = {}

    # A resistance under which a training case cannot be predicted costs infinity
    def cost(log_ohm):
        ohm = math.exp(log_ohm)
        base = {"start_s": line[0], "length_s": line[1], "ohm": ohm, "gate_f": gate_f}
        try:
            stages[ohm] = shifted(victim, base, quiet, mapper)
            errors = change_errors(victim, stages[ohm], references, mapper)
        except SwitchError:
            tried[ohm] = math.inf
            return tried[ohm]
        tried[ohm] = float(np.sqrt(np.mean(np.square(errors))))
        return tried[ohm]

    grid = [math.log(ohm) for ohm in FIT_GRID_OHM]
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise SwitchError("no resistance of the grid predicts every training case")
    if best in (0, len(grid) - 1):
        raise SwitchError(f"the stage input's resistance fits best at its search bound, "
                          f"{FIT_GRID_OHM[best]:g} ohm")
    optimize.minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options={"maxiter": FIT_STEPS, "xatol": 1e-3})
    ohm = min(tried, key=tried.get)
    return stages[ohm], {key: value for key, value in tried.items() if math.isfinite(value)}


# PREDICTED CASES
def predicted_cases(victim, stage, points, mapper=map, kinds=tuple(delay.KINDS),
                    strict=False):
    """Quiet arrival and the kept push-out and speed-up (those of kinds) of each point by the
    reference's own search rule, or the error that stopped the point.

    Not strict, a search keeps an offset at the end of its sweep, so that a prediction whose
    change never peaks is compared as a value.
    """
    quiet = list(mapper(far_arrival, [(victim, stage, point, "quiet", None) for point in points]))
    cases = {}
    searches = {}
    for point, arrival in zip(points, quiet):
        if isinstance(arrival, Exception):
            cases[point] = {"error": str(arrival)}
            continue
        cases[point] = {"quiet": {"far_s_abs": arrival}}
        for kind in kinds:
            steps = delay.search_steps(kind, arrival, where=point.label, strict=strict)
            searches[(point, kind)] = delay.guarded(steps)

    def simulate_all(requests):
        keys = list(requests)
        tasks = [(victim, stage, key[0], key[1], offset) for key in keys for offset in requests[key]]
        values = list(mapper(far_arrival, tasks))
        answers = {}
        for key in keys:
            part, values = values[:len(requests[key])], values[len(requests[key]):]
            errors = [value for value in part if isinstance(value, Exception)]
            answers[key] = errors[0] if errors else part
        return answers

    for (point, kind), found in delay.drive(searches, simulate_all).items():
        if "error" in found:
            cases[point] = {"error": found["error"]}
        elif "error" not in cases[point]:
            cases[point][kind] = found
    return cases


# FIGURES
DELAY_FRACTION = 0.05
DELAY_FLOOR_PS = 2.0


def bound_ps(reference_ps):
    """The delay gates' bound: max(5% of the reference, 2 ps)."""
    return max(DELAY_FRACTION * abs(reference_ps), DELAY_FLOOR_PS)


def compare_cases(points, edge, references, predictions):
    """Rows of quiet delay, push-out and speed-up, simulated against predicted, one a point.

    Delays are far-end arrivals from CLK 50% in ps; a change is the kept arrival less the
    quiet one, and its offset the kept aggressor's 50% time from the quiet arrival. A change
    goes in the row only where both sides searched it. A point that either side could not give
    is a row with its error.
    """
    rows = []
    for point in points:
        reference, predicted = references[point], predictions[point]
        row = {"point": point, "edge": edge}
        errors = [case["error"] for case in (reference, predicted) if "error" in case]
        if errors:
            rows.append(dict(row, error="; ".join(errors)))
            continue
        simulated = reference["quiet"]["far_ps"]
        modelled = (predicted["quiet"]["far_s_abs"] - delay.CLOCK_HALF_S) * 1e12
        row.update(delay_simulated_ps=simulated, delay_predicted_ps=modelled,
                   delay_error_ps=modelled - simulated,
                   delay_ratio=abs(modelled - simulated) / bound_ps(simulated))
        for kind in delay.KINDS:
            if kind not in reference or kind not in predicted:
                continue
            sides = {}
            for side, case in (("simulated", reference), ("predicted", predicted)):
                quiet = case["quiet"]["far_s_abs"]
                sides[f"{side}_ps"] = (case[kind]["far_s"] - quiet) * 1e12
                sides[f"{side}_offset_ps"] = (case[kind]["offset_s"] - quiet) * 1e12
            error = sides["predicted_ps"] - sides["simulated_ps"]
            row[kind] = dict(sides, error_ps=error,
                             ratio=abs(error) / bound_ps(sides["simulated_ps"]))
        rows.append(row)
    return rows


def figures(rows):
    """The bench's figures of a set of rows; a row with an error has none, so it fails."""
    if not rows:
        raise SwitchError("no switching case to take figures of")
    failed = [row for row in rows if "error" in row]
    if failed:
        row = failed[0]
        raise SwitchError(f"{row['edge']} {row['point'].label}: {row['error']}")
    pushes = [row["against"] for row in rows if "against" in row]
    speeds = [row["with"] for row in rows if "with" in row]
    if not pushes or not speeds:
        raise SwitchError("no push-out or no speed-up among the switching rows")
    return {"delay_err_ratio": max(row["delay_ratio"] for row in rows),
            "delta_err_ratio": max(change["ratio"] for change in pushes + speeds),
            "pushout_least_ps": min(change["predicted_ps"] for change in pushes),
            "speedup_least_ps": min(-change["predicted_ps"] for change in speeds)}


def passes_gates(found):
    """The spec rows xtalk_delay, xtalk_delta, pushout_sign and speedup_sign."""
    return (found["delay_err_ratio"] <= 1 and found["delta_err_ratio"] <= 1
            and found["pushout_least_ps"] >= 0 and found["speedup_least_ps"] >= 0)


def worst_row(rows, kind=None):
    """The row with the largest delay ratio, or of kind's ratio."""
    rows = [row for row in rows if "error" not in row]
    if not rows:
        raise SwitchError("no switching row to take the worst of")
    if kind is None:
        return max(rows, key=lambda row: row["delay_ratio"])
    rows = [row for row in rows if kind in row]
    if not rows:
        raise SwitchError(f"no {delay.KINDS[kind]} row to take the worst of")
    return max(rows, key=lambda row: row[kind]["ratio"])


# MODEL
SIGNIFICANT = 6                    # digits of each current the model file keeps


def stored_tables(tables):
    """The device tables as the model file keeps them, each current to SIGNIFICANT digits."""
    stored = {}
    for device, (_, gate_name, drain_name, current_name) in device_table.DEVICES.items():
        table = tables[device]
        stored[device] = {gate_name: [float(value) for value in table[gate_name]],
                          drain_name: [float(value) for value in table[drain_name]],
                          current_name: [[float(f"{value:.{SIGNIFICANT}g}") for value in row]
                                         for row in table[current_name]]}
    return stored


def edge_figures(model, tables, edge, layers, far_load_f, vdd, references, mapper=map,
                 predict=True):
    """The stage input of one edge fitted on the training list, and the rows of every point of
    references.

    references maps each point to its simulated case, and must hold the whole training list.
    Returns the model's entry for the edge and the rows, each with the table model's figures
    and the linear macromodel's beside them; with predict false the rows are left empty.
    """
    victim = edge_victim(model, tables, edge, layers, far_load_f, vdd)
    missing = [point.label for point in nets.TRAINING if point not in references]
    if missing:
        raise SwitchError(f"no simulated case of training point {missing[0]}")
    training = {point: references[point] for point in nets.TRAINING}
    failed = [f"{point.label}: {case['error']}" for point, case in training.items()
              if "error" in case]
    points = list(references)
    if failed:
        error = f"the stage input cannot be fitted: {failed[0]}"
        return {"error": error}, [{"point": point, "edge": edge, "error": error}
                                  for point in points]
    line = mean_input_line([case["quiet"] for case in training.values()], edge)
    gate_f = model["cin"][f"gate_charge_{edge}_fF"] * 1e-15
    try:
        stage, tried = fit_input(victim, line, gate_f, training, mapper)
    except SwitchError as error:
        error = f"the stage input cannot be fitted: {error}"
        return {"error": error}, [{"point": point, "edge": edge, "error": error}
                                  for point in points]

    entry = {"input_start_ps": (stage["start_s"] - delay.CLOCK_HALF_S) * 1e12,
             "input_length_ps": stage["length_s"] * 1e12, "input_ohm": stage["ohm"],
             "gate_fF": gate_f * 1e15,
             "fit_rms_ps": {f"{ohm:.6g}": error * 1e12 for ohm, error in sorted(tried.items())}}
    if not predict:
        return entry, []

    table_cases = predicted_cases(victim, stage, points, mapper)
    linear_victim = edge_victim(model, tables, edge, layers, far_load_f, vdd, linear=True)
    linear_cases = predicted_cases(linear_victim, stage, points, mapper)
    rows = compare_cases(points, edge, references, table_cases)
    for row, linear in zip(rows, compare_cases(points, edge, references, linear_cases)):
        row["linear"] = linear
    return entry, rows


def model_stage(model, edge):
    """The stage input of a model file's edge, in s from t = 0 of the switching decks."""
    try:
        entry = model["switching"][edge]
        return {"start_s": delay.CLOCK_HALF_S + entry["input_start_ps"] * 1e-12,
                "length_s": entry["input_length_ps"] * 1e-12, "ohm": entry["input_ohm"],
                "gate_f": entry["gate_fF"] * 1e-15}
    except (KeyError, TypeError) as error:
        raise SwitchError(f"the model has no fitted switching stage input ({error})") from None


# REPORT
def report_text(cells, rows):
    """The switching section of reports/xtalk.<corner>.md."""
    lines = ["", "## Switching victim", "",
             "The cell's output switches from a settled route while the aggressor is quiet, "
             "switches against it (push-out) or with it (speed-up). The aggressor's offset is "
             "searched on both sides, the latest far-end arrival kept for push-out and the "
             "earliest for speed-up. The prediction drives the output from both device tables, "
             "its input a straight ramp through a resistance fitted on the training list, and "
             "the linear macromodel of (17) to (19) is solved on the same stage input beside it. "
             f"Ratios are errors over max({DELAY_FRACTION:.0%}, {DELAY_FLOOR_PS:g} ps) of the "
             "reference, so 1 is the bound. A held-out row of the table model passes when "
             "every point has figures, every ratio is at most 1, and the least push-out and "
             "speed-up are positive.", "",
             "| cell | edge | list | model | points | quiet delay ratio | push-out ratio | "
             "speed-up ratio | least push-out | least speed-up | passes |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    undecided = []
    for (cell, edge), found in rows.items():
        for name, listed in (("training", nets.TRAINING), ("held-out", nets.HELD_OUT)):
            chosen = [row for row in found if row["point"] in listed]
            for model, picked in (("table", chosen),
                                  ("linear", [row.get("linear", row) for row in chosen])):
                decided = [row for row in picked if "error" not in row]
                undecided += [(cell, edge, model, row) for row in picked if "error" in row]
                count = f"{len(decided)} of {len(picked)}"
                gated = model == "table" and name == "held-out"
                if not decided:
                    lines.append(f"| {cell} | {edge} | {name} | {model} | {count} | | | | | | "
                                 f"{'no' if gated else ''} |")
                    continue
                found_figures = figures(decided)
                passes = ""
                if gated:
                    passes = "yes" if (len(decided) == len(picked) and passes_gates(found_figures)) \
                        else "no"
                lines.append(f"| {cell} | {edge} | {name} | {model} | {count} | "
                             f"{found_figures['delay_err_ratio']:.2f} | "
                             f"{worst_row(decided, 'against')['against']['ratio']:.2f} | "
                             f"{worst_row(decided, 'with')['with']['ratio']:.2f} | "
                             f"{found_figures['pushout_least_ps']:+.2f} ps | "
                             f"{found_figures['speedup_least_ps']:+.2f} ps | {passes} |")
    misses = [(cell, edge, row, kind) for (cell, edge), found in rows.items() for row in found
              if row["point"] in nets.HELD_OUT and "error" not in row
              for kind in delay.KINDS if kind in row and row[kind]["ratio"] > 1]
    misses += [(cell, edge, row, None) for (cell, edge), found in rows.items() for row in found
               if row["point"] in nets.HELD_OUT and "error" not in row and row["delay_ratio"] > 1]
    if misses:
        lines += ["", "Held-out points where the table model misses its bound:", ""]
        for cell, edge, row, kind in misses:
            if kind is None:
                lines.append(f"- {cell} {edge}, {row['point'].label}: quiet delay simulated "
                             f"{row['delay_simulated_ps']:.2f} ps, predicted "
                             f"{row['delay_predicted_ps']:.2f} ps, ratio {row['delay_ratio']:.2f}")
                continue
            change = row[kind]
            lines.append(f"- {cell} {edge}, {row['point'].label}: {delay.KINDS[kind]} "
                         f"simulated {change['simulated_ps']:+.2f} ps at "
                         f"{change['simulated_offset_ps']:+.1f} ps, predicted "
                         f"{change['predicted_ps']:+.2f} ps at "
                         f"{change['predicted_offset_ps']:+.1f} ps, ratio {change['ratio']:.2f}")
    if undecided:
        lines += ["", "These points have no figures, for the reason given:", ""]
        reasons = {}
        for cell, edge, model, row in undecided:
            reasons.setdefault((cell, edge, model, row["error"]), []).append(row["point"])
        for (cell, edge, model, error), points in reasons.items():
            where = points[0].label if len(points) == 1 else f"{len(points)} points"
            lines.append(f"- {cell} {edge}, {model} model, {where}: {error}")
    built = {cell for cell, _ in rows}
    missing = [cell for cell in cells if cell not in built]
    if missing:
        lines += ["", "The switching victim is not simulated for these cells, whose clock and "
                      "data set-up for an output edge is not written yet:", ""]
        lines += [f"- {cell}" for cell in missing]
    return "\n".join(lines) + "\n"
