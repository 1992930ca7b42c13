import numpy as np
from scipy import integrate

from tocsin import device_table, xtalk
from tocsin.spice import max_step

EDGES = ("rise", "fall")
AGGRESSORS = ("quiet", "against", "with")
RTOL = 1e-6
ATOL_V = 1e-7
SAMPLES_PER_PS = 20
CALIBRATION_LEVELS = (0.8, 0.2)    # of VDD, the input's straight line runs through both


class SwitchError(RuntimeError):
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
        gate_key, drain_key = [key for key in table if key.endswith("_V")]
        low_gate, high_gate = table[gate_key][0], table[gate_key][-1]
        low_drain, high_drain = table[drain_key][0], table[drain_key][-1]
        bad = np.nonzero((gates < low_gate) | (gates > high_gate) | (drains < low_drain)
                         | (drains > high_drain))[0]
        if len(bad):
            return device, float(gates[bad[0]]), float(drains[bad[0]])
    return None


def predict_switch(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage, edge,
                   aggressor, offset_s, vdd, stop_s):
    """Sample times, pin and far end of a switching victim driven by its stage's device tables.

    stage holds the input's straight ramp (start_s, length_s) and the resistance (ohm) and
    capacitance (gate_f) through which it drives the stage's input node. That node carries Cgd
    to the output, so the output's kick reaches it, and the output carries cout_hold less Cgd to
    ground, so Cgd is counted once. The aggressor's ramp is centred on offset_s.
    """
    if not 0 < cgd_f < cout_hold_f:
        raise SwitchError(f"Cgd {cgd_f:.4g} F must lie between 0 and cout_hold {cout_hold_f:.4g} F")
    if not (stage["ohm"] > 0 and stage["gate_f"] > 0 and stage["length_s"] > 0):
        raise SwitchError(f"stage input {stage} needs a positive resistance, capacitance and "
                          "ramp")
    net = xtalk.network(point, layers, far_load_f, cout_hold_f - cgd_f)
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
    found = outside(tables, gate, pin, vdd)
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
                       aggressor, offset_s, vdd, stop_s):
    """Pin and far-end last 50% crossings in s from t = 0."""
    time, pin, far = predict_switch(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage,
                                    edge, aggressor, offset_s, vdd, stop_s)
    half = vdd / 2
    return (last_crossing(time, pin, half, edge, f"{point.label} pin"),
            last_crossing(time, far, half, edge, f"{point.label} far end"))


# STAGE INPUT
def input_line(high_s, low_s, edge):
    """Start and 0 to 100% length of the straight line through the input's crossings of
    CALIBRATION_LEVELS; the input falls when the output rises."""
    high_share, low_share = CALIBRATION_LEVELS
    first, second = (high_s, low_s) if edge == "rise" else (low_s, high_s)
    if not second > first:
        raise SwitchError(f"input crossings out of order: {first:.4g} s then {second:.4g} s")
    length = (second - first) / (high_share - low_share)
    return first - (1 - high_share) * length, length
