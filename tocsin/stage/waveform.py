import math

import numpy as np
from scipy.optimize import minimize_scalar

from tocsin.spice import Deck, render, spice_number
from tocsin.stage import buffer, triode

# CGD DECK
CGD_RAMPS_PS = (10, 20)                     # two gate ramp lengths for the zero-ramp intercept
CGD_DELAY_S = 10e-12
CGD_RAMP_SAMPLES = 200                      # time steps per gate ramp, at least
CGD_AC_FREQUENCY_HZ = 1e9
CGD_AC_POINTS = 21                          # gate biases from 0 to VDD for the .ac mean
# Drain level and the gate's first level, each in VDD. The gate moves as the input does for the
# output edge that starts from that drain level, and the device on before the ramp has no Vds,
# so no conduction current flows before the ramp starts.
CGD_CLAMPS = {"low": (0.0, 1.0), "high": (1.0, 0.0)}

# STEP DECK
EDGE_S = buffer.STEP_EDGE_S                 # the input's whole 0 to VDD time
STEP_DELAY_S = 10e-12
STEP_WINDOW_S = 30e-12                      # simulated after the edge
STEP_STEP_S = 0.02e-12
RAIL_FRACTION = 0.01                        # of VDD, the output's start and the input's end

# LOAD LISTS
# Cx of the derived form and Rout and Cout of (19) are fitted at the training loads only. The
# held-out loads are the Liberty grid's, which lie between and beyond them and which no fit sees.
TRAINING_LOADS_FF = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
HELD_OUT_LOADS_FF = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
REFERENCE_LOAD_FF = 2.88

# spec row overshoot_peak of signoff/tocsin.toml
OVERSHOOT_LIMIT_PCT_VDD = 3.0

# by output edge: the input edge, the rail the output starts from and the clamp whose Cgd it sees
EDGES = {"fall": ("rise", 1.0, "high"), "rise": ("fall", 0.0, "low")}
PULLS = {"fall": "nmos", "rise": "pmos"}    # the device that drives each output edge
HALF_SWING_TOLERANCE = 1e-6                 # of VDD, the holding table's last point below VDD

# FIT SEARCH
COUT_RANGE_F = (1e-18, 1e-13)
ROUT_RANGE_OHM = (10.0, 1e7)
GRID_POINTS = 241
CX_HIGH_F = 10e-15
CX_MARGIN = 1e-3                            # of Cgd + CL, kept above zero at the least Cx


class WaveformError(RuntimeError):
    """A Cgd or step deck that cannot give its figures, or a waveform model that cannot."""


# CGD
def cgd_points(vdd):
    """Clamp, ramp, drain level, first and last gate level of every Cgd transient, in order."""
    points = []
    for clamp, (drain, first) in CGD_CLAMPS.items():
        for ramp_ps in CGD_RAMPS_PS:
            points.append((clamp, ramp_ps * 1e-12, drain * vdd, first * vdd, (1 - first) * vdd))
    return points


def cgd_biases(vdd):
    return [vdd * index / (CGD_AC_POINTS - 1) for index in range(CGD_AC_POINTS)]


def cgd_deck(corner, stage, lines=None):
    """Charge drawn by the clamped drain over two gate ramps, and Im(I)/w over the gate's swing.

    lines replaces the two device lines, which a test uses to put a known capacitor in.
    """
    vdd = corner.vdd
    control = []
    measures = []
    for index, (clamp, ramp, drain, first, last) in enumerate(cgd_points(vdd)):
        step = spice_number(ramp / CGD_RAMP_SAMPLES)
        name = f"charge_{index}"
        control += [f"alterparam vd={spice_number(drain)}", f"alterparam g0={spice_number(first)}",
                    f"alterparam g1={spice_number(last)}", f"alterparam tr={spice_number(ramp)}",
                    "reset", f"tran {step} {spice_number(CGD_DELAY_S + ramp + 1e-12)} 0 {step}",
                    f"meas tran {name} integ i(vq) from={spice_number(CGD_DELAY_S)} "
                    f"to={spice_number(CGD_DELAY_S + ramp)}"]
        measures.append(name)
    frequency = spice_number(CGD_AC_FREQUENCY_HZ)
    for clamp, (drain, _) in CGD_CLAMPS.items():
        for index, bias in enumerate(cgd_biases(vdd)):
            name = f"ac_{clamp}_{index}"
            control += [f"alterparam vd={spice_number(drain * vdd)}",
                        f"alterparam g0={spice_number(bias)}", "reset",
                        f"ac lin 1 {frequency} {frequency}",
                        f"let {name} = imag(i(vq))", f"print {name}"]
            measures.append(name)
    text = render("device_cgd.sp", cell=stage.cell, corner=corner.name, models=corner.models,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), nfin_n=stage.nfin_n,
                  nfin_p=stage.nfin_p, first_ramp=spice_number(CGD_RAMPS_PS[0] * 1e-12),
                  delay=spice_number(CGD_DELAY_S),
                  stage=lines or buffer.stage_lines(stage, "out", "out"),
                  control="\n".join(control))
    return Deck(f"{corner.name}/device_cgd/{stage.cell}", text, includes=(corner.models,),
                measures=tuple(measures), transients=len(cgd_points(vdd)))


def intercept(ramps, charges):
    """Zero-ramp intercept of a straight line through two (ramp, charge) points."""
    if len(ramps) != 2 or len(charges) != 2:
        raise WaveformError(f"{len(ramps)} ramps and {len(charges)} charges, not two of each")
    (t1, q1), (t2, q2) = zip(ramps, charges)
    if not t2 > t1 > 0:
        raise WaveformError(f"ramps {t1:g} s and {t2:g} s are not two rising lengths")
    return (t2 * q1 - t1 * q2) / (t2 - t1)


def read_cgd(result, deck_path, vdd):
    """Cgd by clamp: the zero-ramp intercept of -dQ/dVg, and the .ac mean of -Im(I)/w."""
    values = result.get("measures", {})

    def value(name):
        found = values.get(name, math.nan)
        if not isinstance(found, (int, float)) or not math.isfinite(found):
            raise WaveformError(f"{deck_path}: no finite value of {name}")
        return float(found)

    found = {}
    points = cgd_points(vdd)
    for clamp in CGD_CLAMPS:
        rows = [(index, ramp, first, last) for index, (name, ramp, _, first, last)
                in enumerate(points) if name == clamp]
        swing = rows[0][3] - rows[0][2]
        charges = [value(f"charge_{index}") for index, _, _, _ in rows]
        ramps = [ramp for _, ramp, _, _ in rows]
        transient = -intercept(ramps, charges) / swing
        omega = 2 * math.pi * CGD_AC_FREQUENCY_HZ
        small_signal = [-value(f"ac_{clamp}_{index}") / omega
                        for index in range(CGD_AC_POINTS)]
        ac = buffer.trapezoid_average(np.asarray(cgd_biases(vdd)), np.asarray(small_signal))
        if not (transient > 0 and ac > 0):
            raise WaveformError(f"{deck_path}: Cgd at the {clamp} clamp is {transient:.4g} F "
                                f"from the ramps and {ac:.4g} F from .ac, not both positive")
        found[clamp] = {"charges_C": charges, "intercept_F": transient, "ac_F": ac}
    return found


# STEP DECK
def step_points():
    """Output edge and CL in F of every transient of the step deck, in deck order."""
    return [(edge, load * 1e-15) for edge in EDGES
            for load in TRAINING_LOADS_FF + HELD_OUT_LOADS_FF]


def step_deck(corner, stage, loads_ff=None, lines=None, models=None):
    """The bare stage driven by an EDGE_S input edge into each load, both output edges.

    loads_ff defaults to the training and held-out lists. models names the file the deck
    includes for the devices, the corner's model file unless given.
    """
    vdd = corner.vdd
    loads_ff = tuple(loads_ff or TRAINING_LOADS_FF + HELD_OUT_LOADS_FF)
    step = spice_number(STEP_STEP_S)
    stop = spice_number(STEP_DELAY_S + EDGE_S + STEP_WINDOW_S)
    control = []
    vectors = []
    for edge, (edge_in, start, _) in EDGES.items():
        first, last = (0.0, vdd) if edge_in == "rise" else (vdd, 0.0)
        for load in loads_ff:
            name = f"step_{len(vectors)}"
            control += [f"alterparam v0={spice_number(first)}", f"alterparam v1={spice_number(last)}",
                        f"alterparam cl={spice_number(load * 1e-15)}", "reset",
                        f"tran {step} {stop} 0 {step}", f"wrdata {name}.dat v(in) v(out)"]
            vectors.append(name)
    models = models or corner.models
    text = render("buffer_step.sp", cell=stage.cell, corner=corner.name, models=models,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), nfin_n=stage.nfin_n,
                  nfin_p=stage.nfin_p, edge_ps=f"{EDGE_S * 1e12:g}",
                  first_load=spice_number(loads_ff[0] * 1e-15), delay=spice_number(STEP_DELAY_S),
                  edge=spice_number(EDGE_S), stage=lines or buffer.stage_lines(stage, "out", "out"),
                  control="\n".join(control))
    return Deck(f"{corner.name}/buffer_step/{stage.cell}", text, includes=(models,),
                vectors=tuple(vectors), transients=len(vectors))


def step_table(rows, where):
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{where}: not a table of numbers ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3:
        raise WaveformError(f"{where}: not at least two rows of time, v(in) and v(out)")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{where}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{where}: time does not rise")
    return table.T


def read_step(result, deck_path, loads_ff=None):
    """Waveforms by (output edge, CL in fF): time from the model's zero, v(in) and v(out)."""
    loads_ff = tuple(loads_ff or TRAINING_LOADS_FF + HELD_OUT_LOADS_FF)
    vectors = result.get("vectors", {})
    found = {}
    index = 0
    for edge in EDGES:
        for load in loads_ff:
            name = f"step_{index}"
            where = f"{deck_path} {name} ({edge} output, CL {load:g} fF)"
            if name not in vectors:
                raise WaveformError(f"{where}: waveform is missing")
            time, vin, vout = step_table(vectors[name], where)
            found[edge, load] = (time - model_zero(), vin, vout, where)
            index += 1
    return found


def model_zero():
    """The time (17) and (18) count from: the end of the input edge, where the step is whole."""
    return STEP_DELAY_S + EDGE_S


def measured_excursion(time, vin, vout, edge, vdd, where):
    """Largest excursion of the output beyond the rail it starts from, in VDD, and its time.

    time counts from the model's zero. The output must start within 1% of VDD of its rail and
    the input must end within 1% of VDD of its own.
    """
    edge_in, start, _ = EDGES[edge]
    before = time < -EDGE_S
    if not np.any(before):
        raise WaveformError(f"{where}: no sample before the input edge")
    if np.max(np.abs(vout[before] - start * vdd)) > RAIL_FRACTION * vdd:
        raise WaveformError(f"{where}: output is not at {start * vdd:g} V before the edge")
    final_in = vdd if edge_in == "rise" else 0.0
    if abs(vin[-1] - final_in) > RAIL_FRACTION * vdd:
        raise WaveformError(f"{where}: input ends at {vin[-1]:.4g} V, not {final_in:g} V")
    after = ~before
    beyond = (vout[after] - start * vdd) * (1 if start else -1)
    where_most = int(np.argmax(beyond))
    return float(beyond[where_most] / vdd), float(time[after][where_most])


# (17) TO (22)
def coefficients(rout, cout, cgd, load):
    """a, b and k of (19), as printed."""
    for name, value in (("Rout", rout), ("Cout", cout), ("Cgd", cgd), ("CL", load)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise WaveformError(f"(19) needs a positive {name}, not {value!r}")
    a = (1 + cout / cgd) / (rout * cgd)
    b = 1 / (rout / 2 * (cout + load))
    k = cout / (cout + load + cgd)
    return a, b, k


def derived_coefficients(resistance, cx, cgd, load):
    """a, b and k of a step through Cgd into the output's Cgd + Cx + CL, a at its limit.

    The edge shares its charge between Cgd and the whole output node, so the output jumps by
    k = Cgd / (Cgd + Cx + CL) before either device moves it, and then relaxes through the stage
    at b = 1 / (R (Cgd + Cx + CL)). Cx may come out negative, but the sum may not.
    """
    for name, value in (("R", resistance), ("Cgd", cgd), ("CL", load)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise WaveformError(f"the derived form needs a positive {name}, not {value!r}")
    if not (isinstance(cx, (int, float)) and math.isfinite(cx)):
        raise WaveformError(f"the derived form needs a finite Cx, not {cx!r}")
    total = cgd + cx + load
    if not total > 0:
        raise WaveformError(f"Cgd + Cx + CL is {total:.4g} F, not positive")
    return math.inf, 1 / (resistance * total), cgd / total


def zero_term(time, a):
    """exp(-a t); with a at its limit, 1 at t = 0 and 0 after."""
    if math.isinf(a):
        return np.where(time > 0, 0.0, 1.0)
    return np.exp(-a * time)


def output(time, a, b, k, edge):
    """(17) for the rising output and (18) for the falling one, in VDD, from t = 0."""
    time = np.clip(np.asarray(time, dtype=float), 0, None)
    if edge == "rise":
        return 1 + k * zero_term(time, a) - (k + 1) * np.exp(-b * time)
    if edge == "fall":
        return -k * zero_term(time, a) + (k + 1) * np.exp(-b * time)
    raise WaveformError(f"no output edge {edge!r}")


def has_extremum(a, b, k):
    """(17) and (18) leave their starting rail only where the zero's term starts them faster."""
    return a * k > b * (k + 1)


def extremum_time(a, b, k):
    """(20); 0 where the output moves straight to its final rail, or where a is at its limit."""
    if not has_extremum(a, b, k) or math.isinf(a):
        return 0.0
    return math.log(a * k / (b * (k + 1))) / (a - b)


def overshoot_level(a, b, k):
    """(21): the extremum of the rising output (17), in VDD."""
    if math.isinf(a):
        return -k
    ratio = math.log(a * k / (b * (k + 1)))
    return 1 + k * math.exp(a / (b - a) * ratio) - (k + 1) * math.exp(b / (b - a) * ratio)


def undershoot_level(a, b, k):
    """(22): the extremum of the falling output (18), in VDD."""
    if math.isinf(a):
        return 1 + k
    ratio = math.log(a * k / (b * (k + 1)))
    return -k * math.exp(a / (b - a) * ratio) + (k + 1) * math.exp(b / (b - a) * ratio)


def model_excursion(a, b, k, edge):
    """Excursion beyond the starting rail in VDD by (21) or (22), and its time by (20)."""
    if edge not in EDGES:
        raise WaveformError(f"no output edge {edge!r}")
    if not has_extremum(a, b, k):
        return 0.0, 0.0
    if edge == "rise":
        return -overshoot_level(a, b, k), extremum_time(a, b, k)
    return undershoot_level(a, b, k) - 1, extremum_time(a, b, k)


# HALF-SWING RESISTANCE
def half_swing_resistance(holding, edge, vdd):
    """R of the derived form: the resistance whose exponential from the starting rail crosses
    VDD/2 when the driving device's own discharge of a fixed capacitance does.

    That time is C times the integral of dV/Id from VDD/2 to VDD, read from the device's
    holding table at full gate, so R is that integral over ln 2.
    """
    device = PULLS[edge]
    _, across_key, current_key = triode.DEVICES[device]
    try:
        across, current = triode.stored_holding(holding[device][across_key],
                                                holding[device][current_key], across_key,
                                                current_key)
    except (KeyError, TypeError) as error:
        raise WaveformError(f"no {device} holding table to take R from ({error!r})") from None
    except triode.TriodeError as error:
        raise WaveformError(f"the {device} holding table is {error}") from None
    if across[0] > vdd / 2 or across[-1] < vdd * (1 - HALF_SWING_TOLERANCE):
        raise WaveformError(f"the {device} holding table spans {across[0]:g} V to "
                            f"{across[-1]:g} V, not VDD/2 to VDD")
    inside = (across > vdd / 2) & (across < vdd)
    volts = np.concatenate([[vdd / 2], across[inside], [vdd]])
    amps = np.interp(volts, across, current)
    if not np.all(amps > 0):
        raise WaveformError(f"the {device} holding table draws no current somewhere between "
                            "VDD/2 and VDD")
    return float(np.trapezoid(1 / amps, volts)) / math.log(2)


# FIT
def _grid_search(cost, low, high, name, log=True):
    """Least cost over a grid, refined by a bounded search between its neighbours.

    The grid is logarithmic unless log is false. A least cost at either end of the grid is an
    error, because the true one may lie beyond it.
    """
    grid = np.linspace(math.log(low), math.log(high), GRID_POINTS) if log \
        else np.linspace(low, high, GRID_POINTS)
    value_of = math.exp if log else float
    costs = [cost(value) for value in grid]
    if not all(math.isfinite(value) for value in costs):
        raise WaveformError(f"{name}: the fit's cost is not finite")
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise WaveformError(f"{name} fits best at its search bound, {value_of(grid[best]):.4g}")
    left, right = grid[best - 1], grid[best + 1]
    tolerance = 1e-6 if log else 1e-6 * (high - low) / GRID_POINTS
    found = minimize_scalar(cost, bounds=(left, right), method="bounded",
                            options={"xatol": tolerance})
    if found.fun <= costs[best]:
        return value_of(found.x)
    return value_of(grid[best])


def fit_cout(peaks, cgd, edge):
    """Cout of (19) whose (21) or (22) best meets the simulated excursions, by least squares.

    peaks maps CL in F to the simulated excursion in VDD. The excursion of (21) and (22) does not
    depend on Rout, which scales a and b alike.
    """
    if len(peaks) < 2:
        raise WaveformError("Cout of (19) needs at least two loads")

    def cost(log_cout):
        cout = math.exp(log_cout)
        return sum((model_excursion(*coefficients(1.0, cout, cgd, load), edge)[0] - peak) ** 2
                   for load, peak in peaks.items())

    return _grid_search(cost, *COUT_RANGE_F, "Cout of (19)")


def fit_rout(waves, cout, cgd, edge):
    """Rout of (19) whose (17) or (18) best meets the simulated outputs, by least squares.

    waves maps CL in F to (time from the model's zero, output in VDD).
    """
    if not waves:
        raise WaveformError("Rout of (19) needs at least one load")

    def cost(log_rout):
        rout = math.exp(log_rout)
        total = 0.0
        for load, (time, level) in waves.items():
            after = time >= 0
            model = output(time[after], *coefficients(rout, cout, cgd, load), edge)
            total += float(np.sum((model - level[after]) ** 2))
        return total

    return _grid_search(cost, *ROUT_RANGE_OHM, "Rout of (19)")


def fit_cx(peaks, cgd, edge):
    """Cx whose derived peak best meets the simulated excursions, by least squares.

    peaks maps CL in F to the simulated excursion in VDD. The least Cx searched keeps
    Cgd + Cx + CL positive at the smallest load given. R does not move the peak.
    """
    if len(peaks) < 2:
        raise WaveformError("Cx of the derived form needs at least two loads")

    def cost(cx):
        return sum((model_excursion(*derived_coefficients(1.0, cx, cgd, load), edge)[0]
                    - peak) ** 2 for load, peak in peaks.items())

    low = -(cgd + min(peaks)) * (1 - CX_MARGIN)
    return _grid_search(cost, low, CX_HIGH_F, "Cx of the derived form", log=False)


def edge_cgd(cgd, edge):
    return cgd[EDGES[edge][2]]["intercept_F"]


def training_peaks(steps, edge, vdd):
    """Simulated excursions in VDD by CL in F, and the outputs in VDD, at the training loads."""
    peaks = {}
    waves = {}
    for load in TRAINING_LOADS_FF:
        time, vin, vout, where = steps[edge, load]
        peaks[load * 1e-15], _ = measured_excursion(time, vin, vout, edge, vdd, where)
        waves[load * 1e-15] = (time, vout / vdd)
    return peaks, waves


def fit_waveform(steps, cgd, vdd):
    """Rout and Cout of (19) as printed for each output edge, from the training loads alone."""
    fitted = {}
    for edge in EDGES:
        peaks, waves = training_peaks(steps, edge, vdd)
        coupling = edge_cgd(cgd, edge)
        cout = fit_cout(peaks, coupling, edge)
        fitted[edge] = {"cout_F": cout, "rout_ohm": fit_rout(waves, cout, coupling, edge),
                        "cgd_F": coupling}
    return fitted


def fit_derived(steps, cgd, holding, vdd):
    """Cx of the derived form for each output edge from the training loads alone, with R from
    the holding table."""
    fitted = {}
    for edge in EDGES:
        peaks, _ = training_peaks(steps, edge, vdd)
        coupling = edge_cgd(cgd, edge)
        fitted[edge] = {"cx_F": fit_cx(peaks, coupling, edge), "cgd_F": coupling,
                        "r_ohm": half_swing_resistance(holding, edge, vdd)}
    return fitted


def printed_rates(fitted):
    """a, b and k of (19) as printed at a load in F, from a stored edge."""
    return lambda load: coefficients(fitted["rout_ohm"], fitted["cout_F"], fitted["cgd_F"], load)


def derived_rates(fitted):
    """a, b and k of the derived form at a load in F, from a stored edge."""
    return lambda load: derived_coefficients(fitted["r_ohm"], fitted["cx_F"], fitted["cgd_F"],
                                             load)


def load_errors(rates, steps, edge, loads_ff, vdd):
    """Model against simulation at each load: excursions in % of VDD and times in ps.

    rates gives a, b and k at a load in F.
    """
    rows = []
    for load in loads_ff:
        time, vin, vout, where = steps[edge, load]
        simulated, simulated_time = measured_excursion(time, vin, vout, edge, vdd, where)
        model, model_time = model_excursion(*rates(load * 1e-15), edge)
        rows.append({"load_fF": load, "simulated_pct_vdd": simulated * 100,
                     "model_pct_vdd": model * 100, "error_pct_vdd": (model - simulated) * 100,
                     "simulated_time_ps": simulated_time * 1e12, "model_time_ps": model_time * 1e12,
                     "time_error_ps": (model_time - simulated_time) * 1e12})
    return rows


def worst(rows, key):
    """The row whose key is largest in size; the first such row on a tie."""
    if not rows:
        raise WaveformError("no rows to pick the worst of")
    sizes = [abs(row[key]) for row in rows]
    if not all(math.isfinite(size) for size in sizes):
        raise WaveformError(f"a {key} is not finite")
    return rows[int(np.argmax(sizes))]


def worst_entry(rows):
    """Load, peak error and time error of the worst rows, each picked by its own size."""
    peak = worst(rows, "error_pct_vdd")
    return {"load_fF": peak["load_fF"], "error_pct_vdd": peak["error_pct_vdd"],
            "time_error_ps": worst(rows, "time_error_ps")["time_error_ps"]}


def stored(value):
    return float(f"{value:.6g}")


def as_stored(fitted):
    """An edge's figures as a model file keeps them: six digits, in ohm and fF."""
    kept = {}
    for name, value in fitted.items():
        kept[name] = stored(value * 1e15) * 1e-15 if name.endswith("_F") else stored(value)
    return kept


def waveform_model(cgd, steps, holding, vdd):
    """The model file's cgd and waveform entries from the Cgd and step decks and the holding
    tables.

    Each edge holds the derived form and, under printed, (19) as printed. The errors are those
    of the values the file keeps, so that a bench reading the file finds the same figures.
    """
    derived = {edge: as_stored(values)
               for edge, values in fit_derived(steps, cgd, holding, vdd).items()}
    printed = {edge: as_stored(values) for edge, values in fit_waveform(steps, cgd, vdd).items()}
    femto = 1e15
    reference = REFERENCE_LOAD_FF * 1e-15
    entry = {"edge_ps": EDGE_S * 1e12, "training_loads_fF": list(TRAINING_LOADS_FF),
             "held_out_loads_fF": list(HELD_OUT_LOADS_FF), "reference_load_fF": REFERENCE_LOAD_FF,
             "limit_pct_vdd": OVERSHOOT_LIMIT_PCT_VDD}
    held_out = []
    for edge in EDGES:
        ours, paper = derived[edge], printed[edge]
        _, b, k = derived_rates(ours)(reference)
        checked = load_errors(derived_rates(ours), steps, edge, HELD_OUT_LOADS_FF, vdd)
        held_out += [{"edge": edge, **row} for row in checked]
        a_printed, b_printed, k_printed = printed_rates(paper)(reference)
        paper_checked = load_errors(printed_rates(paper), steps, edge, HELD_OUT_LOADS_FF, vdd)
        entry[edge] = {
            "cgd_fF": ours["cgd_F"] * femto, "cx_fF": ours["cx_F"] * femto,
            "r_ohm": ours["r_ohm"], "b_per_ps": b * 1e-12, "k": k,
            "training": load_errors(derived_rates(ours), steps, edge, TRAINING_LOADS_FF, vdd),
            "held_out": checked, "held_out_worst": worst_entry(checked),
            "printed": {"rout_ohm": paper["rout_ohm"], "cout_fF": paper["cout_F"] * femto,
                        "a_per_ps": a_printed * 1e-12, "b_per_ps": b_printed * 1e-12,
                        "k": k_printed,
                        "training": load_errors(printed_rates(paper), steps, edge,
                                                TRAINING_LOADS_FF, vdd),
                        "held_out": paper_checked, "held_out_worst": worst_entry(paper_checked)}}
    largest = worst(held_out, "error_pct_vdd")
    entry["held_out_worst"] = {"edge": largest["edge"], **worst_entry(held_out)}
    cgd_entry = {"ramps_ps": list(CGD_RAMPS_PS), "ac_frequency_Hz": CGD_AC_FREQUENCY_HZ,
                 "ac_points": CGD_AC_POINTS}
    for clamp, values in cgd.items():
        cgd_entry[clamp] = {"intercept_fF": values["intercept_F"] * femto,
                            "ac_fF": values["ac_F"] * femto,
                            "charges_fC": [charge * femto for charge in values["charges_C"]]}
    return cgd_entry, entry
