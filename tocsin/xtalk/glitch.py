import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from tocsin.kit import stored_nets, subckt_ports, trace_output_stage
from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.xtalk import nets
from tocsin.xtalk.nets import route

HELD = ("low", "high")
HOLDERS = {"low": "nmos", "high": "pmos"}          # the device that holds each level
TABLE_KEYS = {"nmos": ("vds_V", "id_A"), "pmos": ("vsd_V", "isd_A")}

# inputs that keep the stored level, by cell and held output level
HOLD_PINS = {
    "DFFHQNx1_ASAP7_75t_R": {"low": {"CLK": 0, "D": 0}, "high": {"CLK": 0, "D": 0}},
    "DFFHQNx3_ASAP7_75t_R": {"low": {"CLK": 0, "D": 0}, "high": {"CLK": 0, "D": 0}},
    "DFFLQx4_ASAP7_75t_R": {"low": {"CLK": 1, "D": 0}, "high": {"CLK": 1, "D": 0}},
    "DHLx2_ASAP7_75t_R": {"low": {"CLK": 0, "D": 0}, "high": {"CLK": 0, "D": 0}},
    "SDFHx2_ASAP7_75t_R": {"low": {"CLK": 0, "D": 0, "SE": 0, "SI": 0}},
    "ICGx1_ASAP7_75t_R": {"low": {"CLK": 0, "ENA": 0, "SE": 0}},
}
UNHELD = {
    "SDFHx2_ASAP7_75t_R": "with its slave node stored low by .ic, the operating point stops on a "
                          "singular matrix at the gate net N_M5_g",
    "ICGx1_ASAP7_75t_R": "GCLK is high only while CLK is high, and the enable latch's node that "
                         "holds it is not traced",
}

FAR_CELL = "DFFHQNx1_ASAP7_75t_R"  # its D pin loads each far end
FAR_PIN = "D"
LEAD_S = 10e-12                    # the held state alone, before the aggressor moves
RAIL_FRACTION = 0.01               # of VDD: the far end at t = 0
SETTLED_FRACTION = 0.1             # of the peak: the far end at the end of the window
WINDOW_TAUS = 5
MIN_WINDOW_S = 100e-12
AC_HZ = (1e8, 1e9)
AC_AMPLITUDE_V = 5e-3
AC_DELAY_S = 10e-12
AC_SETTLE_CYCLES = 1
AC_CYCLES = 2
AC_STEPS_PER_CYCLE = 1000
AC_AGREEMENT = 0.02
IDLE_CURRENT_A = 1e-6              # mean through the source that holds the output
SAMPLES_PER_PS = 20
RTOL = 1e-6
ATOL_V = 1e-7
PEAK_LIMIT_PCT_VDD = 3.0
WIDTH_FRACTION = 0.05
WIDTH_FLOOR_PS = 2.0


class XtalkError(RuntimeError):
    """A crosstalk point that cannot be simulated or predicted."""


# HELD STATE
def hold_pins(cell, held):
    if held not in HELD:
        raise XtalkError(f"held level {held!r} is not low or high")
    states = HOLD_PINS.get(cell)
    if states is None or held not in states:
        raise XtalkError(f"{cell}: no input state is known that holds its output {held}")
    return states[held]


def held_cell(kit, netlist, cell, held, vdd, keyword=".ic"):
    """Source lines for the inputs, the cell's port list, its output, and the line that stores
    the level."""
    pins = hold_pins(cell, held)
    ports = subckt_ports(netlist, cell)
    output = trace_output_stage(kit.cdl_netlist, cell).output
    sources = []
    for port in ports:
        if port in ("VDD", "VSS") or port == output:
            continue
        if port not in pins:
            raise XtalkError(f"{cell}: input {port} has no held level")
        sources.append(f"v{port.lower()} {port.lower()} 0 {spice_number(pins[port] * vdd)}")
    nets, same = stored_nets(netlist, cell, output)
    level = (held == "high") == same
    stored = keyword + " " + " ".join(f"v(xdut.{net.lower()})={spice_number(level * vdd)}"
                                      for net in nets)
    return "\n".join(sources), " ".join(port.lower() for port in ports), output.lower(), stored


# ROUTES
def route_lines(elements, output):
    """Victim from the cell's output to vic<N>, aggressor from agg0 to agg<N>, as SPICE."""
    count = elements["nodes"]
    victim = [output] + [f"vic{index}" for index in range(1, count)]
    aggressor = [f"agg{index}" for index in range(count)]
    lines = []
    for index in range(count - 1):
        lines += [f"rv{index} {victim[index]} {victim[index + 1]} {{rseg}}",
                  f"ra{index} {aggressor[index]} {aggressor[index + 1]} {{rseg}}"]
    for index in range(count):
        weight = 0.5 if index in (0, count - 1) else 1.0
        lines += [f"cgv{index} {victim[index]} 0 {{{weight:g}*cg}}",
                  f"cga{index} {aggressor[index]} 0 {{{weight:g}*cg}}",
                  f"cc{index} {victim[index]} {aggressor[index]} {{{weight:g}*cc}}"]
    lines += [f"cfv {victim[-1]} 0 {{cfar}}", f"cfa {aggressor[-1]} 0 {{cfar}}"]
    return "\n".join(lines), victim[-1]


def segment_values(point, layers, far_load_f):
    elements = route(point, layers, 0.0)
    segments = elements["nodes"] - 1
    layer = layers[point.layer]
    total = layer.farad_per_um * point.length_um
    return {"rseg": elements["resistance"], "cg": (1 - point.share) * total / segments,
            "cc": point.share * total / segments, "cfar": far_load_f,
            "rdrv": point.driver_ohm, "tr": point.slew_ps * 1e-12}


# WINDOW
def window_resistance(model, held):
    """RON of the device that holds the level, which sizes the window and nothing else."""
    return model["ron"]["simulated"]["ron_n_ohm" if held == "low" else "ron_p_ohm"]


def window(point, layers, far_load_f, resistance):
    """Simulated time of a point: the aggressor's ramp and WINDOW_TAUS of the slower of the
    victim's and the aggressor's time constants."""
    elements = route(point, layers, far_load_f)
    line_r = elements["resistance"] * (elements["nodes"] - 1)
    line_c = sum(elements["ground"]) + sum(elements["coupling"])
    victim = (resistance + line_r) * line_c
    aggressor = (point.driver_ohm + line_r) * line_c
    settle = max(WINDOW_TAUS * max(victim, aggressor), MIN_WINDOW_S)
    return LEAD_S + point.slew_ps * 1e-12 + settle


# REFERENCE
def glitch_deck(kit, corner, cell, netlist, held, form, points, layers, far_load_f,
                resistance, models=None):
    """One deck for every point of one route form, the cell holding its output at held."""
    points = [point for point in points if point.form == form]
    if not points:
        raise XtalkError(f"no {form} point to simulate")
    vdd = corner.vdd
    pins, ports, output, stored = held_cell(kit, netlist, cell, held, vdd)
    elements = route(points[0], layers, far_load_f)
    lines, far = route_lines(elements, output)
    rail = 0.0 if held == "low" else vdd
    start, end = (0.0, vdd) if held == "low" else (vdd, 0.0)
    extreme, into, back = ("max", "rise", "fall") if held == "low" else ("min", "fall", "rise")
    control = []
    measures = []
    first = segment_values(points[0], layers, far_load_f)
    for index, point in enumerate(points):
        values = segment_values(point, layers, far_load_f)
        stop = window(point, layers, far_load_f, resistance)
        step = spice_number(max_step(point.slew_ps * 1e-12))
        control += [f"alterparam {name}={spice_number(value)}" for name, value in values.items()]
        control += ["reset", f"tran {step} {spice_number(stop)} 0 {step}",
                    f"meas tran far0_{index} find v({far}) at=0",
                    f"meas tran peak_{index} {extreme} v({far}) from=0 to={spice_number(stop)}",
                    f"let half_{index} = (peak_{index} + {spice_number(rail)}) / 2",
                    f"meas tran up_{index} when v({far})=half_{index} {into}=1",
                    f"meas tran down_{index} when v({far})=half_{index} {back}=last",
                    f"meas tran end_{index} find v({far}) at={spice_number(stop - 2 * float(step))}",
                    "destroy all"]
        measures += [f"{name}_{index}" for name in ("far0", "peak", "up", "down", "end")]

    text = render("xtalk_glitch.sp", cell=cell, held=held, form=form,
                  direction="rising" if held == "low" else "falling", corner=corner.name,
                  models=models or corner.models, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=spice_number(vdd), pins=pins, ports=ports, route=lines,
                  **{name: spice_number(value) for name, value in first.items()},
                  lead=spice_number(LEAD_S), stored=stored,
                  control="\n".join(control), **{"from": spice_number(start),
                                                  "to": spice_number(end)})
    return Deck(f"{corner.name}/xtalk_glitch/{cell}/{held}_{form}", text,
                includes=(models or corner.models, netlist), measures=tuple(measures),
                transients=len(points)), points


def measured(values, names, index, where):
    """The finite values of one transient's measures, in the order of names."""
    found = [values.get(f"{name}_{index}", math.nan) for name in names]
    missing = [f"{name}_{index}" for name, value in zip(names, found) if not math.isfinite(value)]
    if missing:
        raise XtalkError(f"{where}: no value of {', '.join(missing)}")
    return found


def read_glitches(result, deck_path, points, held, vdd):
    """Peak in % of VDD (signed: up when held low) and width at half the peak in ps."""
    values = result["measures"]
    rail = 0.0 if held == "low" else vdd
    sign = 1 if held == "low" else -1
    found = []
    for index, point in enumerate(points):
        far0, peak, up, down, end = measured(values, ("far0", "peak", "up", "down", "end"),
                                             index, f"{deck_path}: {point.label}")
        if abs(far0 - rail) > RAIL_FRACTION * vdd:
            raise XtalkError(f"{deck_path}: {point.label}: far end at {far0:.4f} V at t = 0, "
                             f"off its {rail:g} V rail")
        excursion = sign * (peak - rail)
        if excursion <= 0:
            raise XtalkError(f"{deck_path}: {point.label}: no glitch away from the rail")
        if abs(end - rail) > SETTLED_FRACTION * excursion:
            raise XtalkError(f"{deck_path}: {point.label}: far end at {end:.4f} V at the end of "
                             "the window, still away from its rail")
        if not down > up:
            raise XtalkError(f"{deck_path}: {point.label}: half-peak crossings out of order")
        found.append({"peak_pct_vdd": sign * excursion / vdd * 100,
                      "width_ps": (down - up) * 1e12})
    return found


# COUT_HOLD
def cout_hold_deck(kit, corner, cell, netlist, held, models=None):
    """The held output driven by a small sine about its level, at each of AC_HZ.

    An .ac run would need the operating point of the stored state, which .ic does not set for
    it, and the op of a latch left to itself falls either way, so the figure is taken in
    transients from the operating point that .ic sets.
    """
    vdd = corner.vdd
    pins, ports, output, stored = held_cell(kit, netlist, cell, held, vdd)
    control = []
    for index, frequency in enumerate(AC_HZ):
        period = 1.0 / frequency
        start = AC_DELAY_S + AC_SETTLE_CYCLES * period
        stop = start + AC_CYCLES * period
        step = spice_number(period / AC_STEPS_PER_CYCLE)
        control += [f"alterparam freq={spice_number(frequency)}", "reset",
                    f"tran {step} {spice_number(stop)} 0 {step}",
                    f"let quadrature = -i(vout) * cos(2 * pi * {spice_number(frequency)} * "
                    f"(time - {spice_number(AC_DELAY_S)}))",
                    f"meas tran charge_{index} integ quadrature from={spice_number(start)} "
                    f"to={spice_number(stop)}",
                    f"meas tran idc_{index} avg i(vout) from={spice_number(start)} "
                    f"to={spice_number(stop)}",
                    "destroy all"]
    text = render("cout_hold.sp", cell=cell, held=held, corner=corner.name,
                  models=models or corner.models, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=spice_number(vdd), first_hz=spice_number(AC_HZ[0]), pins=pins, ports=ports,
                  output=output, level=spice_number(0.0 if held == "low" else vdd),
                  amplitude=spice_number(AC_AMPLITUDE_V), delay=spice_number(AC_DELAY_S),
                  stored=stored, control="\n".join(control))
    measures = tuple(f"{name}_{index}" for index in range(len(AC_HZ))
                     for name in ("charge", "idc"))
    return Deck(f"{corner.name}/cout_hold/{cell}/{held}", text,
                includes=(models or corner.models, netlist), measures=measures,
                transients=len(AC_HZ))


def read_cout_hold(result, deck_path):
    """The held output's capacitance in F, from the quadrature current at each frequency.

    Over whole cycles of v = A sin(wt), C dv/dt gives C A w cos(wt), whose product with cos(wt)
    integrates to C A w T/2, and the conductance's current integrates to zero.
    """
    values = result["measures"]
    figures = []
    for index, frequency in enumerate(AC_HZ):
        for name in (f"charge_{index}", f"idc_{index}"):
            if not math.isfinite(values.get(name, math.nan)):
                raise XtalkError(f"{deck_path}: no value of {name}")
        if abs(values[f"idc_{index}"]) > IDLE_CURRENT_A:
            raise XtalkError(f"{deck_path}: {values[f'idc_{index}']:.3g} A through the holding "
                             "source; the cell does not hold that level")
        omega = 2 * math.pi * frequency
        duration = AC_CYCLES / frequency
        figures.append(2 * values[f"charge_{index}"] / (AC_AMPLITUDE_V * omega * duration))
    low, high = figures
    if not low > 0 or abs(high - low) > AC_AGREEMENT * low:
        raise XtalkError(f"{deck_path}: capacitance {low:.4g} F at {AC_HZ[0]:g} Hz and "
                         f"{high:.4g} F at {AC_HZ[1]:g} Hz")
    return low


# PREDICTION
def holding_current(model, held, vdd, device=None):
    """Current into the victim's near end from the holding device's Id(Vds) table.

    The table is read at the voltage across the device from its rail; a voltage outside it is an
    error, never an extrapolation.
    """
    device = device or HOLDERS[held]
    across_key, current_key = TABLE_KEYS[device]
    table = model["holding"][device]
    across = np.asarray(table[across_key], dtype=float)
    current = np.asarray(table[current_key], dtype=float)
    sign = -1.0 if held == "low" else 1.0

    def hold(victim):
        value = victim if held == "low" else vdd - victim
        if not across[0] <= value <= across[-1]:
            raise XtalkError(f"{device} holding table spans {across[0]:g} V to {across[-1]:g} V, "
                             f"the victim needs {value:.4f} V")
        return sign * float(np.interp(value, across, current))

    def slope(victim):
        value = victim if held == "low" else vdd - victim
        index = int(np.clip(np.searchsorted(across, value) - 1, 0, len(across) - 2))
        return -(current[index + 1] - current[index]) / (across[index + 1] - across[index])

    hold.slope = slope
    return hold


def linear_current(resistance, held, vdd):
    rail = 0.0 if held == "low" else vdd

    def hold(victim):
        return (rail - victim) / resistance

    hold.slope = lambda victim: -1.0 / resistance
    return hold


@dataclass
class Network:
    capacitance: np.ndarray
    conductance: np.ndarray
    drive: np.ndarray
    count: int


def network(point, layers, far_load_f, cout_hold_f):
    elements = route(point, layers, far_load_f)
    count = elements["nodes"]
    size = 2 * count
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    for line in (0, count):
        for index in range(count):
            capacitance[line + index, line + index] += elements["ground"][index]
        for index in range(count - 1):
            a, b = line + index, line + index + 1
            g = 1.0 / elements["resistance"]
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
    for index in range(count):
        c = elements["coupling"][index]
        v, a = index, count + index
        capacitance[v, v] += c
        capacitance[a, a] += c
        capacitance[v, a] -= c
        capacitance[a, v] -= c
    capacitance[0, 0] += cout_hold_f
    drive = np.zeros(size)
    drive[count] = 1.0 / point.driver_ohm
    conductance[count, count] += drive[count]
    return Network(capacitance, conductance, drive, count)


def predict(point, layers, far_load_f, cout_hold_f, hold, held, vdd, stop_s):
    """Far-end waveform of the network with the holding current at the victim's near end."""
    net = network(point, layers, far_load_f, cout_hold_f)
    inverse = np.linalg.inv(net.capacitance)
    start, end = (0.0, vdd) if held == "low" else (vdd, 0.0)
    ramp_s = point.slew_ps * 1e-12
    rail = 0.0 if held == "low" else vdd

    def source(time):
        if time <= LEAD_S:
            return start
        if time >= LEAD_S + ramp_s:
            return end
        return start + (end - start) * (time - LEAD_S) / ramp_s

    def derivative(time, voltages):
        currents = -net.conductance @ voltages + net.drive * source(time)
        currents[0] += hold(voltages[0])
        return inverse @ currents

    def jacobian(time, voltages):
        matrix = -net.conductance.copy()
        matrix[0, 0] += hold.slope(voltages[0])
        return inverse @ matrix

    state = np.concatenate([np.full(net.count, rail), np.full(net.count, start)])
    times = []
    voltages = []
    step = max_step(ramp_s)
    # The step is held to the deck's maximum only along the ramp; after it the solver's own
    # error control and its dense output are used, which keeps a 2 ns tail to some 100 steps
    segments = ((0.0, LEAD_S, np.inf), (LEAD_S, LEAD_S + ramp_s, step),
                (LEAD_S + ramp_s, stop_s, np.inf))
    for low, high, largest in segments:
        solution = integrate.solve_ivp(derivative, (low, high), state, method="Radau",
                                       jac=jacobian, rtol=RTOL, atol=ATOL_V, max_step=largest,
                                       dense_output=True)
        if not solution.success:
            raise XtalkError(f"{point.label}: the network solve stopped: {solution.message}")
        grid = np.linspace(low, high, max(2, int((high - low) * 1e12 * SAMPLES_PER_PS)))
        times.append(grid)
        voltages.append(solution.sol(grid)[net.count - 1])
        state = solution.y[:, -1]
    return np.concatenate(times), np.concatenate(voltages)


def glitch_figures(time, far, held, vdd, where):
    """Peak in % of VDD (signed: up when held low) and width at half the peak in ps, from a
    sampled far-end waveform; the crossings are found by interpolating between samples."""
    rail = 0.0 if held == "low" else vdd
    sign = 1 if held == "low" else -1
    excursion = sign * (np.asarray(far) - rail)
    peak_index = int(np.argmax(excursion))
    peak = excursion[peak_index]
    if peak <= 0:
        raise XtalkError(f"{where}: no glitch away from the rail")
    half = peak / 2
    above = excursion >= half
    first = int(np.argmax(above))
    last = len(above) - 1 - int(np.argmax(above[::-1]))
    if first == 0 or last == len(above) - 1:
        raise XtalkError(f"{where}: the glitch is not inside the window")

    def crossing(index):
        t0, t1 = time[index - 1], time[index]
        e0, e1 = excursion[index - 1], excursion[index]
        return t0 + (half - e0) * (t1 - t0) / (e1 - e0)

    up = crossing(first)
    down = crossing(last + 1)
    return {"peak_pct_vdd": sign * peak / vdd * 100, "width_ps": (down - up) * 1e12}


def predicted_glitch(point, layers, far_load_f, cout_hold_f, hold, held, vdd, stop_s):
    time, far = predict(point, layers, far_load_f, cout_hold_f, hold, held, vdd, stop_s)
    return glitch_figures(time, far, held, vdd, point.label)


# FIGURES
def width_bound_ps(reference_ps):
    """The width gate: max(5% of the reference's width, 2 ps)."""
    return max(WIDTH_FRACTION * reference_ps, WIDTH_FLOOR_PS)


def compare(points, references, predictions, held):
    """Rows of the held-out comparison, with the peak error in % of VDD and the width ratio."""
    if not len(points) == len(references) == len(predictions):
        raise XtalkError(f"{len(points)} points, {len(references)} simulated and "
                         f"{len(predictions)} predicted figures")
    rows = []
    for point, reference, predicted in zip(points, references, predictions):
        width_error = predicted["width_ps"] - reference["width_ps"]
        rows.append({"point": point, "held": held, "reference": reference,
                     "predicted": predicted,
                     "peak_error_pct_vdd": predicted["peak_pct_vdd"] - reference["peak_pct_vdd"],
                     "width_error_ps": width_error,
                     "width_ratio": abs(width_error) / width_bound_ps(reference["width_ps"])})
    return rows


def worst(rows, key):
    """The row with the largest magnitude of key; an empty list is an error."""
    if not rows:
        raise XtalkError(f"no point to take the worst {key} of")
    return max(rows, key=lambda row: abs(row[key]))


# REPORT
def report_text(corner, figures, run):
    """reports/xtalk.<corner>.md: each cell's worst errors on both lists, table and linear RON."""
    lines = [f"# Crosstalk at {corner.name}", "",
             f"Written by `tocsin run` (tocsin/cli.py), run `{run}`.", "", "## Quiet victim", "",
             "Each cell holds a victim line from its output while a parallel aggressor switches. "
             "The reference is ngspice on the kit's extracted cell, and the prediction solves the "
             "same lines with the output held by the holding device's Id(Vds) table (table) or by "
             "its simulated RON (linear). Peak errors are in % of VDD. Width errors are over "
             f"max({WIDTH_FRACTION:.0%}, {WIDTH_FLOOR_PS:g} ps) of the reference's width, so 1 is "
             f"the bound. The peak bound is {PEAK_LIMIT_PCT_VDD:g}% of VDD.", "",
             "| cell | held | list | model | points | worst peak error | at | worst width ratio "
             "| at |", "|---|---|---|---|---|---|---|---|---|"]
    for cell, found in figures.items():
        for kind in ("table", "linear"):
            for name, listed in (("training", nets.TRAINING), ("held-out", nets.HELD_OUT)):
                rows = [row for row in found["rows"][kind] if row["point"] in listed]
                if not rows:
                    continue
                helds = "/".join(found["helds"])
                peak = worst(rows, "peak_error_pct_vdd")
                width = worst(rows, "width_ratio")
                lines.append(f"| {cell} | {helds} | {name} | {kind} | {len(rows)} | "
                             f"{peak['peak_error_pct_vdd']:+.2f} | held {peak['held']}, "
                             f"{peak['point'].label} | {width['width_ratio']:.2f} | held "
                             f"{width['held']}, {width['point'].label} |")
    missing = [cell for cell, found in figures.items() if len(found["helds"]) < len(HELD)]
    if missing:
        lines += ["", "Held high is not simulated for these cells:", ""]
        lines += [f"- {cell}: {UNHELD.get(cell, 'no input state is known that holds it')}."
                  for cell in missing]
    return "\n".join(lines) + "\n"
