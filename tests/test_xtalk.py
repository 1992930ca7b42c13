import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from tocsin.kit import read_header, write_cell_netlist
from tocsin.spice import Runner
from tocsin.xtalk import glitch
from tocsin.xtalk.glitch import XtalkError
from tocsin.xtalk.nets import HELD_OUT, Layer, Point, read_layers

ROOT = Path(__file__).resolve().parent.parent
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
FAR_F = 0.5119e-15                 # D pin of DFFHQNx1 in our tt Liberty
COUT_LOW_F = 0.2949e-15            # cout_hold deck of DFFHQNx1 held low at tt


def close(value, rel=1e-9):
    # no absolute floor, which would pass any two values in fF
    return pytest.approx(value, rel=rel, abs=0)


# HELD STATE
# Gate nets of the node that x_PM_<cell>%10 joins in the kit's extracted netlist. On DFFHQNx1
# that node drives N11 and N23, the QN stage. On DFFLQx4 it drives N11, N12, N28 and N29, the
# QN inverter in front of the Q stage.
DFFHQN_STORED = {"N_M10_g", "N_M11_g", "N_M22_g", "N_M23_g"}
DFFLQ_STORED = {"N_M10_g", "N_M11_g", "N_M12_g", "N_M27_g", "N_M28_g", "N_M29_g"}
IC = re.compile(r"v\(xdut\.(\S+)\)=(\S+)")


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("xtalk_netlist")
    return {cell: write_cell_netlist(kit, cell, folder)
            for cell in (DFF, "DFFLQx4_ASAP7_75t_R")}


def stored_levels(line):
    assert line.startswith(".ic ")
    found = dict(IC.findall(line))
    assert len(found) == len(line.split()) - 1, line
    return found


def test_hold_pins():
    assert glitch.hold_pins(DFF, "low") == {"CLK": 0, "D": 0}
    assert glitch.hold_pins("ICGx1_ASAP7_75t_R", "low") == {"CLK": 0, "ENA": 0, "SE": 0}


@pytest.mark.parametrize("cell, held, message", [
    ("ICGx1_ASAP7_75t_R", "high", "ICGx1_ASAP7_75t_R: no input state .* holds its output high"),
    ("nokit_cell", "low", "nokit_cell: no input state"),
    (DFF, "middle", "held level 'middle'"),
])
def test_hold_pins_unknown(cell, held, message):
    with pytest.raises(XtalkError, match=message):
        glitch.hold_pins(cell, held)


@pytest.mark.parametrize("held, level", [("low", "0.7"), ("high", "0")])
def test_held_cell_dffhqn(kit, netlists, held, level):
    pins, ports, output, stored = glitch.held_cell(kit, netlists[DFF], DFF, held, VDD)

    assert pins.splitlines() == ["vclk clk 0 0", "vd d 0 0"]
    assert ports == "vss vdd clk d qn"
    assert output == "qn"
    found = stored_levels(stored)
    assert set(found) == {net.lower() for net in DFFHQN_STORED}
    assert set(found.values()) == {level}


@pytest.mark.parametrize("held, level", [("low", "0"), ("high", "0.7")])
def test_held_cell_dfflq(kit, netlists, held, level):
    cell = "DFFLQx4_ASAP7_75t_R"
    pins, ports, output, stored = glitch.held_cell(kit, netlists[cell], cell, held, VDD)

    assert pins.splitlines() == ["vclk clk 0 0.7", "vd d 0 0"]
    assert output == "q"
    found = stored_levels(stored)
    assert set(found) == {net.lower() for net in DFFLQ_STORED}
    assert set(found.values()) == {level}


def test_held_cell_no_state(kit, netlists):
    with pytest.raises(XtalkError, match="no input state"):
        glitch.held_cell(kit, netlists[DFF], "ICGx1_ASAP7_75t_R", "high", VDD)


# GLITCH READER
POINTS = (Point("rc", "M2", 20, 0.75, 10, 200), Point("rc", "M2", 70, 0.4, 30, 600))


def glitch_values(held):
    # the second point is 12% of VDD at 27.5 ps wide, the first 5.9% at 60 ps
    if held == "low":
        values = {"far0": (-0.002, 0.001), "peak": (0.0413, 0.084), "end": (0.001, 0.002)}
    else:
        values = {"far0": (0.698, 0.699), "peak": (0.6587, 0.616), "end": (0.699, 0.698)}
    values.update({"up": (30e-12, 15e-12), "down": (90e-12, 42.5e-12)})
    return {f"{name}_{index}": pair[index] for name, pair in values.items() for index in (0, 1)}


def read(held, **changes):
    values = glitch_values(held)
    values.update(changes)
    return glitch.read_glitches({"measures": values}, "deck.sp", POINTS, held, VDD)


@pytest.mark.parametrize("held, sign", [("low", 1), ("high", -1)])
def test_read_glitches(held, sign):
    first, second = read(held)

    assert first["peak_pct_vdd"] == close(sign * 5.9)
    assert first["width_ps"] == close(60.0)
    assert second["peak_pct_vdd"] == close(sign * 12.0)
    assert second["width_ps"] == close(27.5)


# 1% of 0.7 V is 7 mV; 10% of the second point's 84 mV is 8.4 mV
@pytest.mark.parametrize("held, rail", [("low", 0.0), ("high", VDD)])
@pytest.mark.parametrize("offset", [0.00699, -0.00699])
def test_read_glitches_far_end_inside(held, rail, offset):
    read(held, far0_1=rail + offset)


@pytest.mark.parametrize("held, rail", [("low", 0.0), ("high", VDD)])
@pytest.mark.parametrize("offset", [0.00701, -0.00701])
def test_read_glitches_far_end_off_rail(held, rail, offset):
    label = re.escape(POINTS[1].label)
    with pytest.raises(XtalkError, match=f"deck.sp: {label}: far end at .* at t = 0, off its"):
        read(held, far0_1=rail + offset)


@pytest.mark.parametrize("held, rail", [("low", 0.0), ("high", VDD)])
@pytest.mark.parametrize("offset", [0.00839, -0.00839])
def test_read_glitches_settled(held, rail, offset):
    read(held, end_1=rail + offset)


@pytest.mark.parametrize("held, rail", [("low", 0.0), ("high", VDD)])
@pytest.mark.parametrize("offset", [0.00841, -0.00841])
def test_read_glitches_unsettled(held, rail, offset):
    label = re.escape(POINTS[1].label)
    with pytest.raises(XtalkError, match=f"{label}: far end at .* end of the window"):
        read(held, end_1=rail + offset)


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("name", ["far0_0", "peak_0", "up_1", "down_1", "end_1"])
def test_read_glitches_missing(held, name):
    values = glitch_values(held)
    del values[name]
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        glitch.read_glitches({"measures": values}, "deck.sp", POINTS, held, VDD)
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        read(held, **{name: math.nan})


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("down", [15e-12, 14.9e-12])
def test_read_glitches_crossings_out_of_order(held, down):
    with pytest.raises(XtalkError, match="crossings out of order"):
        read(held, down_1=down)


@pytest.mark.parametrize("held, peak", [("low", 0.0), ("low", -0.01), ("high", VDD),
                                        ("high", 0.71)])
def test_read_glitches_no_excursion(held, peak):
    with pytest.raises(XtalkError, match="no glitch away from the rail"):
        read(held, peak_1=peak)


# COUT_HOLD READER
# 0.3 fF under a 5 mV sine over two cycles: C A w T / 2 = 0.3 fF * 5 mV * 4 pi / 2
CHARGE_C = 0.3e-15 * 5e-3 * 2 * math.pi


def cout_values(**changes):
    values = {"charge_0": CHARGE_C, "idc_0": 3e-9, "charge_1": CHARGE_C, "idc_1": -3e-9}
    values.update(changes)
    return {"measures": values}


def test_cout_hold_constants():
    assert glitch.AC_AMPLITUDE_V == 5e-3
    assert glitch.AC_CYCLES == 2


def test_read_cout_hold():
    assert glitch.read_cout_hold(cout_values(), "deck.sp") == close(0.3e-15)
    assert CHARGE_C == close(9.424778e-18, rel=1e-6)


@pytest.mark.parametrize("name", ["idc_0", "idc_1"])
@pytest.mark.parametrize("current", [0.99e-6, -0.99e-6])
def test_read_cout_hold_idle_inside(name, current):
    glitch.read_cout_hold(cout_values(**{name: current}), "deck.sp")


@pytest.mark.parametrize("name", ["idc_0", "idc_1"])
@pytest.mark.parametrize("current", [1.01e-6, -1.01e-6])
def test_read_cout_hold_idle_current(name, current):
    with pytest.raises(XtalkError, match="does not hold that level"):
        glitch.read_cout_hold(cout_values(**{name: current}), "deck.sp")


@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_read_cout_hold_frequencies_agree(ratio):
    found = glitch.read_cout_hold(cout_values(charge_1=CHARGE_C * ratio), "deck.sp")
    assert found == close(0.3e-15)


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_read_cout_hold_frequencies_disagree(ratio):
    with pytest.raises(XtalkError, match="capacitance .* at 1e\\+08 Hz and .* at 1e\\+09 Hz"):
        glitch.read_cout_hold(cout_values(charge_1=CHARGE_C * ratio), "deck.sp")


@pytest.mark.parametrize("charge", [0.0, -CHARGE_C])
def test_read_cout_hold_not_positive(charge):
    with pytest.raises(XtalkError, match="capacitance"):
        glitch.read_cout_hold(cout_values(charge_0=charge, charge_1=charge), "deck.sp")


@pytest.mark.parametrize("name", ["charge_0", "idc_0", "charge_1", "idc_1"])
def test_read_cout_hold_missing(name):
    values = cout_values()
    del values["measures"][name]
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        glitch.read_cout_hold(values, "deck.sp")
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        glitch.read_cout_hold(cout_values(**{name: math.nan}), "deck.sp")


# HOLDING TABLE
TABLE_VDD = 0.75                   # so that VDD - v lands exactly on the PMOS table ends
TABLES = {"holding": {
    "nmos": {"vds_V": [-0.1, 0.0, 0.2, 0.5], "id_A": [-4e-6, 1e-6, 31e-6, 49e-6]},
    "pmos": {"vsd_V": [-0.125, 0.0, 0.25, 0.625], "isd_A": [-3e-6, 2e-6, 22e-6, 43e-6]},
}}


@pytest.mark.parametrize("victim, current", [
    (0.05, -8.5e-6),               # 1 + 30 / 4 uA
    (0.35, -40e-6),                # 31 + 18 / 2 uA, last interval
    (0.0, -1e-6),
    (-0.1, 4e-6),
    (0.5, -49e-6),
])
def test_holding_current_low(victim, current):
    hold = glitch.holding_current(TABLES, "low", TABLE_VDD)
    assert hold(victim) == close(current)


@pytest.mark.parametrize("victim, current", [
    (0.65, 10e-6),                 # vsd 0.1 V: 2 + 20 * 0.4 uA
    (0.3, 33.2e-6),                # vsd 0.45 V: 22 + 21 * 0.2 / 0.375 uA, last interval
    (0.75, 2e-6),
    (0.875, -3e-6),
    (0.125, 43e-6),
])
def test_holding_current_high(victim, current):
    hold = glitch.holding_current(TABLES, "high", TABLE_VDD)
    assert hold(victim) == close(current)


def test_holding_current_other_device():
    hold = glitch.holding_current(TABLES, "low", TABLE_VDD, device="pmos")
    assert hold(0.1) == close(-10e-6)


@pytest.mark.parametrize("held, victim, device, across", [
    ("low", 0.5001, "nmos", "0.5001"),
    ("low", -0.1001, "nmos", "-0.1001"),
    ("high", 0.1249, "pmos", "0.6251"),
    ("high", 0.8751, "pmos", "-0.1251"),
])
def test_holding_current_outside(held, victim, device, across):
    hold = glitch.holding_current(TABLES, held, TABLE_VDD)
    with pytest.raises(XtalkError, match=f"{device} holding table .* needs {across} V"):
        hold(victim)


@pytest.mark.parametrize("held, victim, slope", [
    ("low", 0.05, -30e-6 / 0.2),
    ("low", 0.35, -18e-6 / 0.3),
    ("low", -0.05, -5e-6 / 0.1),
    ("high", 0.65, -20e-6 / 0.25),
    ("high", 0.3, -21e-6 / 0.375),
])
def test_holding_slope(held, victim, slope):
    hold = glitch.holding_current(TABLES, held, TABLE_VDD)
    assert hold.slope(victim) == close(slope)


def test_linear_current():
    low = glitch.linear_current(2000.0, "low", VDD)
    high = glitch.linear_current(2000.0, "high", VDD)
    assert low(0.1) == close(-50e-6)
    assert high(0.6) == close(50e-6)
    assert low.slope(0.1) == high.slope(0.6) == close(-5e-4)


# GLITCH FIGURES
STEP_S = 4e-12


def triangle(time, start=20e-12, top=40e-12, stop=100e-12, height=0.07):
    rising = (time - start) / (top - start)
    falling = (stop - time) / (stop - top)
    return height * np.clip(np.minimum(rising, falling), 0.0, None)


def sampled(first_s=0.0, last_s=200e-12):
    return np.arange(round((last_s - first_s) / STEP_S) + 1) * STEP_S + first_s


def figures(time, excursion, held):
    far = excursion if held == "low" else VDD - excursion
    return glitch.glitch_figures(time, far, held, VDD, "pulse")


@pytest.mark.parametrize("held, sign", [("low", 1), ("high", -1)])
def test_glitch_figures_triangle(held, sign):
    time = sampled()
    found = figures(time, triangle(time), held)

    # 70 mV, half of it at 30 ps on the way up and 70 ps on the way down
    assert found["peak_pct_vdd"] == close(sign * 10.0)
    assert found["width_ps"] == close(40.0)


@pytest.mark.parametrize("held, sign", [("low", 1), ("high", -1)])
def test_glitch_figures_samples(held, sign):
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * 1e-12
    excursion = np.array([0, 10, 60, 100, 80, 20, 0]) * 1e-3
    found = figures(time, excursion, held)

    # 50 mV is crossed at 10 + 10 * 40 / 50 = 18 ps and at 40 + 10 * 30 / 60 = 45 ps
    assert found["peak_pct_vdd"] == close(sign * 0.1 / VDD * 100)
    assert found["width_ps"] == close(27.0)


@pytest.mark.parametrize("held, sign", [("low", 1), ("high", -1)])
def test_glitch_figures_smooth(held, sign):
    time = np.arange(4001) * 0.05e-12
    found = figures(time, 0.1 * np.exp(-((time - 60e-12) / 10e-12) ** 2), held)

    # exp(-x^2) is half at x = sqrt(ln 2)
    assert found["peak_pct_vdd"] == close(sign * 0.1 / VDD * 100)
    assert found["width_ps"] == pytest.approx(2 * 10 * math.sqrt(math.log(2)), abs=1e-3)


@pytest.mark.parametrize("held, sign", [("low", 1), ("high", -1)])
@pytest.mark.parametrize("small_first", [True, False])
def test_glitch_figures_largest(held, sign, small_first):
    # a 30 mV bump, under half of the 70 mV one, 100 ps before or after it
    time = sampled(last_s=300e-12)
    small_s, large_s = (0.0, 100e-12) if small_first else (100e-12, 0.0)
    large = triangle(time, 20e-12 + large_s, 40e-12 + large_s, 100e-12 + large_s)
    small = triangle(time, 20e-12 + small_s, 40e-12 + small_s, 100e-12 + small_s, height=0.03)
    found = figures(time, large + small, held)

    assert found["peak_pct_vdd"] == close(sign * 10.0)
    assert found["width_ps"] == close(40.0)


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("first_s, last_s", [(28e-12, 200e-12), (0.0, 72e-12)])
def test_glitch_figures_half_just_inside(held, first_s, last_s):
    # 28 mV at 28 ps and 32.7 mV at 72 ps, both under the 35 mV half
    time = sampled(first_s, last_s)
    assert figures(time, triangle(time), held)["width_ps"] == close(40.0)


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("first_s, last_s", [(32e-12, 200e-12), (0.0, 68e-12)])
def test_glitch_figures_half_outside(held, first_s, last_s):
    # 42 mV at 32 ps and 37.3 mV at 68 ps, both over the 35 mV half
    time = sampled(first_s, last_s)
    with pytest.raises(XtalkError, match="pulse: the glitch is not inside the window"):
        figures(time, triangle(time), held)


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("height", [0.0, -0.07])
def test_glitch_figures_no_excursion(held, height):
    time = sampled()
    with pytest.raises(XtalkError, match="pulse: no glitch away from the rail"):
        figures(time, triangle(time, height=height), held)


# NETWORK
# 70 um of pi route on a 50 ohm/um, 0.2 fF/um layer at share 0.6: 3500 ohm, 5.6 fF to ground
# and 8.4 fF coupled, half of each at either end
LAYERS = {"M2": Layer("M2", 50.0, 0.2e-15), "M3": Layer("M3", 40.0, 0.15e-15)}
PI_POINT = Point("pi", "M2", 70, 0.6, 30, 200)
LOAD_F = 0.5e-15
COUT_F = 0.3e-15
HOLD_OHM = 2000.0

# nodes v0, v1, a0, a1
HAND_CAPACITANCE = np.array([
    [2.8 + 4.2 + 0.3, 0.0, -4.2, 0.0],
    [0.0, 2.8 + 0.5 + 4.2, 0.0, -4.2],
    [-4.2, 0.0, 2.8 + 4.2, 0.0],
    [0.0, -4.2, 0.0, 2.8 + 0.5 + 4.2],
]) * 1e-15
HAND_CONDUCTANCE = np.array([
    [1 / 3500, -1 / 3500, 0.0, 0.0],
    [-1 / 3500, 1 / 3500, 0.0, 0.0],
    [0.0, 0.0, 1 / 3500 + 1 / 200, -1 / 3500],
    [0.0, 0.0, -1 / 3500, 1 / 3500],
])


def test_network_pi():
    net = glitch.network(PI_POINT, LAYERS, LOAD_F, COUT_F)

    assert net.count == 2
    assert np.allclose(net.capacitance, HAND_CAPACITANCE, rtol=1e-12, atol=1e-30)
    assert np.allclose(net.conductance, HAND_CONDUCTANCE, rtol=1e-12, atol=1e-15)
    assert np.allclose(net.drive, [0.0, 0.0, 1 / 200, 0.0], rtol=1e-12, atol=0)


def exact_far(times, held):
    """Far end of the pi network with a linear holding resistor, from the matrix exponential of
    the state joined by the source, its slope and a constant."""
    rail = 0.0 if held == "low" else VDD
    start, end = (0.0, VDD) if held == "low" else (VDD, 0.0)
    lead_s, ramp_s = 10e-12, 30e-12
    conductance = HAND_CONDUCTANCE.copy()
    conductance[0, 0] += 1 / HOLD_OHM
    inverse = np.linalg.inv(HAND_CAPACITANCE)

    # state: v0, v1, a0, a1, source, source slope, 1
    system = np.zeros((7, 7))
    system[:4, :4] = -inverse @ conductance
    system[:4, 4] = inverse @ [0.0, 0.0, 1 / 200, 0.0]
    system[:4, 6] = inverse @ [rail / HOLD_OHM, 0.0, 0.0, 0.0]
    system[4, 5] = 1.0
    state = np.array([rail, rail, start, start, start, 0.0, 1.0])

    phases = [(0.0, 0.0), (lead_s, (end - start) / ramp_s), (lead_s + ramp_s, 0.0)]
    found = []
    for time in times:
        current = state.copy()
        for index, (begin, slope) in enumerate(phases):
            if time <= begin:
                break
            finish = phases[index + 1][0] if index + 1 < len(phases) else math.inf
            current[5] = slope
            current = expm(system * (min(time, finish) - begin)) @ current
        found.append(current[1])
    return np.array(found)


@pytest.mark.parametrize("held", ["low", "high"])
def test_predict_linear_pi(held):
    hold = glitch.linear_current(HOLD_OHM, held, VDD)
    time, far = glitch.predict(PI_POINT, LAYERS, LOAD_F, COUT_F, hold, held, VDD, 300e-12)

    chosen = np.linspace(0, len(time) - 1, 61).astype(int)
    exact = exact_far(time[chosen], held)
    error = np.abs(far[chosen] - exact)
    print(f"held {held}: largest error {error.max() * 1e3:.2e} mV, far end swing "
          f"{np.ptp(exact) * 1e3:.1f} mV")
    assert np.ptp(exact) > 0.05 * VDD
    assert error.max() < 1e-4 * VDD


# COMPARISON
@pytest.mark.parametrize("reference_ps, bound_ps", [(39.0, 2.0), (40.0, 2.0), (41.0, 2.05),
                                                    (100.0, 5.0)])
def test_width_bound(reference_ps, bound_ps):
    assert glitch.width_bound_ps(reference_ps) == close(bound_ps)


def test_compare():
    references = [{"peak_pct_vdd": 12.0, "width_ps": 27.5},
                  {"peak_pct_vdd": 5.9, "width_ps": 60.0}]
    predictions = [{"peak_pct_vdd": 12.4, "width_ps": 26.5},
                   {"peak_pct_vdd": 5.0, "width_ps": 63.3}]
    first, second = glitch.compare(POINTS, references, predictions, "low")

    # width bounds 2 ps and 3 ps
    assert first["point"] == POINTS[0] and second["point"] == POINTS[1]
    assert first["held"] == second["held"] == "low"
    assert first["peak_error_pct_vdd"] == close(0.4)
    assert second["peak_error_pct_vdd"] == close(-0.9)
    assert first["width_error_ps"] == close(-1.0)
    assert second["width_error_ps"] == close(3.3)
    assert first["width_ratio"] == close(0.5)
    assert second["width_ratio"] == close(1.1)


@pytest.mark.parametrize("values", [(0.4, -0.9, 0.2), (-0.9, 0.4, 0.2), (0.2, 0.4, -0.9)])
def test_worst_takes_largest_magnitude(values):
    rows = [{"name": index, "error": value} for index, value in enumerate(values)]
    assert glitch.worst(rows, "error")["error"] == -0.9


def test_worst_of_nothing():
    with pytest.raises(XtalkError, match="no point to take the worst error of"):
        glitch.worst([], "error")


# FINDING T4
def test_nmos_and_pmos_tables_part(kit):
    """At 20 um of M2, share 0.75 and 10 ps, held low, the PMOS table in place of the NMOS one
    moves the peak by over 3% of VDD."""
    layers = read_layers(kit.setrc_file, read_header(kit.header_file))
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    point = Point("rc", "M2", 20, 0.75, 10, 200)
    assert point in HELD_OUT
    stop = glitch.window(point, layers, FAR_F, glitch.window_resistance(model, "low"))

    found = {}
    for device in ("nmos", "pmos"):
        hold = glitch.holding_current(model, "low", VDD, device=device)
        found[device] = glitch.predicted_glitch(point, layers, FAR_F, COUT_LOW_F, hold, "low",
                                               VDD, stop)
        print(f"{device} table: peak {found[device]['peak_pct_vdd']:+.2f}% of VDD, width "
              f"{found[device]['width_ps']:.2f} ps")
    assert abs(found["pmos"]["peak_pct_vdd"] - found["nmos"]["peak_pct_vdd"]) > 3.0


# REFERENCE
PEAK_BOUND_PCT_VDD = 3.0
REFERENCE_POINTS = [Point("rc", "M2", 20, 0.75, 10, 200), Point("rc", "M2", 70, 0.4, 30, 600)]
AFTER_IC = re.compile(r"^(let half_|meas tran (up|down|end)_)")


@pytest.fixture(scope="module")
def reference(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    scratch = tmp_path_factory.mktemp("xtalk_reference")
    netlist = write_cell_netlist(kit, DFF, scratch / "netlist")
    layers = read_layers(kit.setrc_file, read_header(kit.header_file))
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    resistance = glitch.window_resistance(model, "low")

    def reference_deck():
        return glitch.glitch_deck(kit, tt_corner, DFF, netlist, "low", "rc", REFERENCE_POINTS,
                                 layers, FAR_F, resistance)

    cout = glitch.cout_hold_deck(kit, tt_corner, DFF, netlist, "low")
    stored, points = reference_deck()
    assert points == REFERENCE_POINTS

    # Without .ic the half-peak measures of the untouched deck fail in ngspice, so this copy
    # keeps only the far end at t = 0 and the peak.
    loose, _ = reference_deck()
    text, count = re.subn(r"^\.ic ", "* .ic ", loose.text, flags=re.MULTILINE)
    assert count == 1
    lines = text.splitlines()
    kept = [line for line in lines if not AFTER_IC.match(line)]
    assert len(lines) - len(kept) == 4 * len(points)
    loose.text = "\n".join(kept) + "\n"
    loose.measures = tuple(name for name in loose.measures if name.startswith(("far0", "peak")))
    loose.name += "_no_ic"

    runner = Runner(scratch / "build", kit.osdi, jobs=min(3, spice_share), progress=False,
                    cache=deck_cache)
    decks = [cout, stored, loose]
    results = runner.run(decks, label="xtalk reference")
    return {"layers": layers, "model": model, "resistance": resistance,
            **{name: (deck, result) for name, deck, result
               in zip(("cout", "stored", "loose"), decks, results)}}


@pytest.mark.xdist_group("xtalk_reference")
@pytest.mark.spice
def test_cout_hold_low(reference):
    deck, result = reference["cout"]
    found = glitch.read_cout_hold(result, deck.path)
    print(f"cout_hold held low: {found * 1e15:.4f} fF")
    assert 0.25e-15 < found < 0.35e-15


@pytest.mark.xdist_group("xtalk_reference")
@pytest.mark.spice
def test_reference_against_prediction(reference, tt_corner):
    deck, result = reference["cout"]
    cout = glitch.read_cout_hold(result, deck.path)
    deck, result = reference["stored"]
    found = glitch.read_glitches(result, deck.path, REFERENCE_POINTS, "low", tt_corner.vdd)
    hold = glitch.holding_current(reference["model"], "low", tt_corner.vdd)

    misses = []
    for point, simulated in zip(REFERENCE_POINTS, found):
        stop = glitch.window(point, reference["layers"], FAR_F, reference["resistance"])
        predicted = glitch.predicted_glitch(point, reference["layers"], FAR_F, cout, hold, "low",
                                           tt_corner.vdd, stop)
        width_bound = max(0.05 * simulated["width_ps"], 2.0)
        print(f"{point.label}: ngspice {simulated['peak_pct_vdd']:+.2f}% "
              f"{simulated['width_ps']:.2f} ps, predicted {predicted['peak_pct_vdd']:+.2f}% "
              f"{predicted['width_ps']:.2f} ps")
        assert simulated["peak_pct_vdd"] > 1.0
        if abs(predicted["peak_pct_vdd"] - simulated["peak_pct_vdd"]) > PEAK_BOUND_PCT_VDD:
            misses.append(f"{point.label}: peak {predicted['peak_pct_vdd']:+.2f}% against "
                          f"{simulated['peak_pct_vdd']:+.2f}%")
        if abs(predicted["width_ps"] - simulated["width_ps"]) > width_bound:
            misses.append(f"{point.label}: width {predicted['width_ps']:.2f} ps against "
                          f"{simulated['width_ps']:.2f} ps")
    assert not misses


@pytest.mark.xdist_group("xtalk_reference")
@pytest.mark.spice
def test_stored_state_comes_from_ic(reference, tt_corner):
    vdd = tt_corner.vdd
    _, stored = reference["stored"]
    _, loose = reference["loose"]

    for index, point in enumerate(REFERENCE_POINTS):
        with_ic = stored["measures"][f"far0_{index}"]
        without = loose["measures"][f"far0_{index}"]
        print(f"{point.label}: far end at t = 0 {with_ic:.4f} V with .ic, {without:.4f} V "
              "without")
        assert abs(with_ic) <= 0.01 * vdd
        assert abs(without) > 0.01 * vdd
