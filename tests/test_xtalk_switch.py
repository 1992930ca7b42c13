import json
import re

import numpy as np
import pytest
from scipy import linalg

from tocsin.xtalk import delay, glitch
from tocsin.xtalk.nets import TRAINING, Layer, Point
from tocsin.xtalk.switch import (FIT_GRID_OHM, SwitchError, Victim, arrivals, bound_ps,
                                 checked_tables, compare_cases, edge_figures, edge_victim,
                                 far_arrival, figures, fit_input, input_line, last_crossing,
                                 levels, mean_input_line, model_stage, predict_switch,
                                 predicted_cases, prediction_pool, ramp, stored_tables, worst_row)

VDD = 0.7
LAYERS = {"M2": Layer("M2", 46.2311, 0.184542e-15), "M3": Layer("M3", 36.3251, 0.153955e-15)}
POINT = Point("pi", "M2", 20, 0.2, 20, 400)


def close(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# LEVELS AND RAMPS
@pytest.mark.parametrize("edge, aggressor, expected", [
    ("rise", "quiet", ((0.0, VDD), (VDD, 0.0), (0.0, 0.0))),
    ("rise", "against", ((0.0, VDD), (VDD, 0.0), (VDD, 0.0))),
    ("rise", "with", ((0.0, VDD), (VDD, 0.0), (0.0, VDD))),
    ("fall", "quiet", ((VDD, 0.0), (0.0, VDD), (VDD, VDD))),
    ("fall", "against", ((VDD, 0.0), (0.0, VDD), (0.0, VDD))),
    ("fall", "with", ((VDD, 0.0), (0.0, VDD), (VDD, 0.0))),
])
def test_levels(edge, aggressor, expected):
    assert levels(edge, aggressor, VDD) == expected


@pytest.mark.parametrize("edge, aggressor", [("middle", "quiet"), ("rise", "nokit")])
def test_levels_unknown(edge, aggressor):
    with pytest.raises(SwitchError, match="unknown"):
        levels(edge, aggressor, VDD)


def test_ramp():
    assert ramp(9e-12, 10e-12, 20e-12, 0.0, 0.7) == 0.0
    assert ramp(15e-12, 10e-12, 20e-12, 0.0, 0.7) == close(0.175)
    assert ramp(25e-12, 10e-12, 20e-12, 0.7, 0.0) == close(0.175)
    assert ramp(31e-12, 10e-12, 20e-12, 0.0, 0.7) == 0.7


# CROSSINGS
# The rising wave crosses 0.35 V at 1.5, back at 3.5 and last at 5.25 (from 0.3 at 5 to 0.5 at 6)
RISING = ([0, 1, 2, 3, 4, 5, 6, 7], [0.0, 0.2, 0.5, 0.4, 0.3, 0.3, 0.5, 0.7])


def test_last_crossing_rise():
    assert last_crossing(*RISING, 0.35, "rise", "case") == close(5.25)


def test_last_crossing_fall():
    time, wave = RISING
    falling = [VDD - value for value in wave]
    assert last_crossing(time, falling, 0.35, "fall", "case") == close(5.25)


def test_last_crossing_ends_short():
    with pytest.raises(SwitchError, match="case: the victim ends short of 0.35 V"):
        last_crossing([0, 1, 2], [0.0, 0.5, 0.3], 0.35, "rise", "case")


def test_last_crossing_starts_past():
    with pytest.raises(SwitchError, match="case: the victim starts past 0.35 V"):
        last_crossing([0, 1, 2], [0.4, 0.5, 0.6], 0.35, "rise", "case")


# STAGE INPUT LINE
# Output rising: the input crosses 0.8 VDD at 100 ps and 0.2 VDD at 130 ps, so the line is
# 30 / 0.6 = 50 ps long and starts 0.2 x 50 = 10 ps before the first crossing
def test_input_line_rise():
    start, length = input_line(100e-12, 130e-12, "rise")
    assert (start, length) == (close(90e-12), close(50e-12))


def test_input_line_fall():
    start, length = input_line(130e-12, 100e-12, "fall")
    assert (start, length) == (close(90e-12), close(50e-12))


def test_input_line_out_of_order():
    with pytest.raises(SwitchError, match="out of order"):
        input_line(130e-12, 100e-12, "rise")


# CLOSED FORM
# A made-up stage whose NMOS is a 5 kohm resistor at any gate voltage and whose PMOS carries
# nothing makes the network linear. The output starts at VDD and the input at 0 V, with the
# input's ramp after the end of the run, so the network decays from its start to the steady
# state, x(t) = x_ss + exp(A t) (x(0) - x_ss), which scipy's expm gives apart from the solver.
RESISTOR_OHM = 5000.0
AXIS = list(np.linspace(-0.3 * VDD, 1.3 * VDD, 17))


def linear_tables():
    nmos = [[drain / RESISTOR_OHM for drain in AXIS] for _ in AXIS]
    pmos = [[0.0 for _ in AXIS] for _ in AXIS]
    return {"nmos": {"vgs_V": AXIS, "vds_V": AXIS, "id_A": nmos},
            "pmos": {"vsg_V": AXIS, "vsd_V": AXIS, "isd_A": pmos}}


def test_linear_stage_against_expm():
    cout, cgd, gate_f, ohm = 0.3e-15, 0.1e-15, 0.3e-15, 20e3
    stage = {"start_s": 1e-9, "length_s": 50e-12, "ohm": ohm, "gate_f": gate_f}
    stop = 300e-12
    time, pin, far = predict_switch(POINT, LAYERS, 0.5e-15, cout, cgd, linear_tables(), stage,
                                    "fall", "quiet", None, VDD, stop)

    net = glitch.network(POINT, LAYERS, 0.5e-15, cout - cgd)
    size = 2 * net.count + 1
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    capacitance[:-1, :-1] = net.capacitance
    conductance[:-1, :-1] = net.conductance
    capacitance[0, 0] += cgd
    capacitance[-1, -1] += cgd + gate_f
    capacitance[0, -1] -= cgd
    capacitance[-1, 0] -= cgd
    conductance[-1, -1] += 1 / ohm
    conductance[0, 0] += 1 / RESISTOR_OHM
    # the quiet aggressor's source sits at VDD, the input's source at 0 V
    forcing = net.drive.tolist() + [0.0]
    forcing = np.array(forcing) * VDD
    matrix = -np.linalg.solve(capacitance, conductance)
    steady = np.linalg.solve(conductance, forcing)
    start = np.array([VDD] * net.count + [VDD] * net.count + [0.0])
    for sample in (10e-12, 40e-12, 120e-12):
        index = int(np.argmin(abs(time - sample)))
        exact = steady + linalg.expm(matrix * time[index]) @ (start - steady)
        assert abs(pin[index] - exact[0]) < 1e-4 * VDD
        assert abs(far[index] - exact[net.count - 1]) < 1e-4 * VDD
    # the pin has fallen well below its start by 120 ps, so the comparison is not of two rails
    assert pin[int(np.argmin(abs(time - 120e-12)))] < 0.5 * VDD


def test_outside_the_tables_fails():
    # A stage that pulls 50 mA at any voltage drives the output past the table's lower end.
    # The solver refuses every step that would read past it, so the run stops with an error
    # rather than reading a current the table does not hold.
    tables = linear_tables()
    tables["nmos"]["id_A"] = [[0.05 for _ in AXIS] for _ in AXIS]
    stage = {"start_s": 1e-9, "length_s": 50e-12, "ohm": 20e3, "gate_f": 0.3e-15}
    with pytest.raises(SwitchError, match="network solve stopped|outside its table"):
        predict_switch(POINT, LAYERS, 0.5e-15, 0.3e-15, 0.1e-15, tables, stage, "fall", "quiet",
                       None, VDD, 300e-12)


@pytest.mark.parametrize("cgd, stage, message", [
    (0.0, {"start_s": 0, "length_s": 5e-11, "ohm": 1e4, "gate_f": 3e-16}, "Cgd"),
    (0.3e-15, {"start_s": 0, "length_s": 5e-11, "ohm": 1e4, "gate_f": 3e-16}, "Cgd"),
    (0.1e-15, {"start_s": 0, "length_s": 5e-11, "ohm": 0.0, "gate_f": 3e-16}, "positive"),
    (0.1e-15, {"start_s": 0, "length_s": 0.0, "ohm": 1e4, "gate_f": 3e-16}, "positive"),
])
def test_bad_stage(cgd, stage, message):
    with pytest.raises(SwitchError, match=message):
        predict_switch(POINT, LAYERS, 0.5e-15, 0.3e-15, cgd, linear_tables(), stage, "fall",
                       "quiet", None, VDD, 300e-12)


# MADE-UP CELL
MODEL = {"cout_hold": {"high_fF": 0.31, "low_fF": 0.29},
         "waveform": {"rise": {"cgd_fF": 0.11, "printed": {"rout_ohm": 9600.0, "cout_fF": 0.32}},
                      "fall": {"cgd_fF": 0.09, "printed": {"rout_ohm": 7400.0, "cout_fF": 0.27}}},
         "ron": {"simulated": {"ron_n_ohm": 2100.0, "ron_p_ohm": 2660.0}},
         "cin": {"gate_charge_rise_fF": 0.5, "gate_charge_fall_fF": 0.45}}
OTHER = Point("rc", "M3", 40, 0.3, 10, 200)
STAGE = {"start_s": 230e-12, "length_s": 40e-12, "ohm": 27e3, "gate_f": 0.5e-15}
# Cgd as large as cout_hold, which no prediction accepts
BAD_VICTIM = Victim(LAYERS, 0.5e-15, 0.3e-15, 0.3e-15, {}, "fall", VDD, 3000.0)


# VICTIM OF AN EDGE
# A rising output is held high by the PMOS afterwards, so the window takes its RON
@pytest.mark.parametrize("edge, cout_hold, cgd, window, rout, cout", [
    ("rise", 0.31e-15, 0.11e-15, 2660.0, 9600.0, 0.32e-15),
    ("fall", 0.29e-15, 0.09e-15, 2100.0, 7400.0, 0.27e-15),
])
def test_edge_victim(edge, cout_hold, cgd, window, rout, cout):
    tables = linear_tables()
    victim = edge_victim(MODEL, tables, edge, LAYERS, 0.5e-15, VDD)
    assert (victim.cout_hold_f, victim.cgd_f) == (close(cout_hold), close(cgd))
    assert victim.window_ohm == window
    assert victim.linear is None
    assert victim.tables is tables
    assert (victim.edge, victim.vdd, victim.far_load_f) == (edge, VDD, 0.5e-15)

    linear = edge_victim(MODEL, tables, edge, LAYERS, 0.5e-15, VDD, linear=True)
    assert linear.linear == {"rout_ohm": rout, "cout_f": close(cout)}
    assert (linear.cout_hold_f, linear.cgd_f) == (close(cout_hold), close(cgd))


def without(model, *keys):
    """A copy of model with the entry at the end of keys removed."""
    copy = json.loads(json.dumps(model))
    entry = copy
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    return copy


@pytest.mark.parametrize("edge, keys", [
    ("rise", ("cout_hold", "high_fF")),
    ("fall", ("cout_hold", "low_fF")),
    ("fall", ("waveform", "fall")),
    ("rise", ("waveform", "rise", "cgd_fF")),
    ("rise", ("waveform", "rise", "printed", "rout_ohm")),
    ("fall", ("waveform", "fall", "printed", "cout_fF")),
    ("fall", ("waveform", "fall", "printed")),
    ("rise", ("ron", "simulated", "ron_p_ohm")),
    ("fall", ("ron", "simulated", "ron_n_ohm")),
    ("fall", ("ron",)),
])
def test_edge_victim_missing(edge, keys):
    with pytest.raises(SwitchError, match=f"^the cell's model lacks '{keys[-1]}'$"):
        edge_victim(without(MODEL, *keys), linear_tables(), edge, LAYERS, 0.5e-15, VDD)


# the other edge's entries are not read
@pytest.mark.parametrize("edge, keys", [
    ("rise", ("cout_hold", "low_fF")),
    ("rise", ("waveform", "fall")),
    ("fall", ("ron", "simulated", "ron_p_ohm")),
])
def test_edge_victim_other_edge_missing(edge, keys):
    edge_victim(without(MODEL, *keys), linear_tables(), edge, LAYERS, 0.5e-15, VDD)


def test_edge_victim_unknown_edge():
    with pytest.raises(SwitchError, match="^edge 'middle' is not rise or fall$"):
        edge_victim(MODEL, linear_tables(), "middle", LAYERS, 0.5e-15, VDD)


# ARRIVALS
def test_far_arrival_returns_its_error():
    found = far_arrival((BAD_VICTIM, STAGE, POINT, "against", 300e-12))
    assert isinstance(found, SwitchError)
    assert str(found).startswith(f"{POINT.label}, against aggressor at 300 ps: Cgd 3e-16 F ")


def test_arrivals_raise_the_first_error():
    tasks = [(BAD_VICTIM, STAGE, point, "quiet", None) for point in (POINT, OTHER)]
    with pytest.raises(SwitchError, match=f"^{re.escape(POINT.label)}, quiet aggressor: Cgd"):
        arrivals(tasks)


def test_prediction_pool():
    tasks = [(BAD_VICTIM, STAGE, point, "quiet", None) for point in (POINT, OTHER, POINT)]
    with prediction_pool(1) as mapper:
        assert mapper is map
    with prediction_pool(2) as mapper:
        found = list(mapper(far_arrival, tasks))
    assert [type(value) for value in found] == [SwitchError] * 3
    assert [str(value).split(", quiet aggressor: ")[0] for value in found] == [
        POINT.label, OTHER.label, POINT.label]


def test_predicted_cases_keep_each_error():
    cases = predicted_cases(BAD_VICTIM, STAGE, [POINT, OTHER])
    assert list(cases) == [POINT, OTHER]
    for point, case in cases.items():
        assert list(case) == ["error"]
        assert case["error"].startswith(f"{point.label}, quiet aggressor: Cgd")


# STAGE INPUT FIT
# Each device is a resistor of RON_OHM at a gate voltage of VDD, its conductance in proportion
# to the gate voltage. Their difference is (VDD - gate - output) / RON_OHM, which is the
# macromodel's current with Rout = RON_OHM, and bilinear lookup holds it exactly.
RON_OHM = 3000.0
FIT_OHM = 27e3                     # between the grid's 20 and 40 kohm
FIT_START_S = 230e-12
FIT_LINE = (227e-12, 40e-12)       # 3 ps early


def inverter_tables():
    current = [[gate * drain / (VDD * RON_OHM) for drain in AXIS] for gate in AXIS]
    return {"nmos": {"vgs_V": AXIS, "vds_V": AXIS, "id_A": current},
            "pmos": {"vsg_V": AXIS, "vsd_V": AXIS, "isd_A": current}}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_tables_match_the_macromodel(edge):
    arguments = (POINT, LAYERS, 0.5e-15, 0.6e-15, 0.15e-15, inverter_tables(), STAGE, edge,
                 "against", 300e-12, VDD, 600e-12)
    time, pin, far = predict_switch(*arguments)
    linear_time, linear_pin, linear_far = predict_switch(
        *arguments, linear={"rout_ohm": RON_OHM, "cout_f": 0.45e-15})

    assert np.array_equal(time, linear_time)
    assert np.max(abs(pin - linear_pin)) < 1e-6
    assert np.max(abs(far - linear_far)) < 1e-6
    # both have switched by the end, so the comparison is not of two resting rails
    end = VDD if edge == "rise" else 0.0
    assert abs(pin[0] - end) > 0.99 * VDD and abs(far[-1] - end) < 0.01 * VDD


def fit_victim():
    return Victim(LAYERS, 0.5e-15, 0.6e-15, 0.15e-15, inverter_tables(), "fall", VDD, RON_OHM)


def fit_references(ohm):
    """The quiet arrival of POINT and its push-out and speed-up with the aggressor's 50% point
    10 ps before it, predicted with the stage input at FIT_START_S through ohm."""
    victim = fit_victim()
    stage = dict(STAGE, start_s=FIT_START_S, ohm=ohm)
    quiet = far_arrival((victim, stage, POINT, "quiet", None))
    reference = {"quiet": {"far_s_abs": quiet}}
    for kind in delay.KINDS:
        offset = quiet - 10e-12
        reference[kind] = {"offset_s": offset,
                           "far_s": far_arrival((victim, stage, POINT, kind, offset))}
    return {POINT: reference}


def test_fit_input_recovers_the_stage():
    references = fit_references(FIT_OHM)
    # the kept changes are a few ps, so the fit has something to match
    quiet = references[POINT]["quiet"]["far_s_abs"]
    assert references[POINT]["against"]["far_s"] - quiet > 3e-12
    assert references[POINT]["with"]["far_s"] - quiet < -3e-12

    stage, tried = fit_input(fit_victim(), FIT_LINE, 0.5e-15, references)
    assert stage["ohm"] == pytest.approx(FIT_OHM, rel=0.03, abs=0)
    assert stage["start_s"] == pytest.approx(FIT_START_S, rel=0, abs=0.1e-12)
    assert (stage["length_s"], stage["gate_f"]) == (40e-12, 0.5e-15)
    assert stage["ohm"] == min(tried, key=tried.get)
    for ohm in FIT_GRID_OHM:
        assert min(abs(value / ohm - 1) for value in tried) < 1e-9


@pytest.mark.parametrize("ohm, bound", [(0.5e3, "1250"), (300e3, "80000")])
def test_fit_input_at_the_grid_end(ohm, bound):
    with pytest.raises(SwitchError, match=f"^the stage input's resistance fits best at its "
                                          f"search bound, {bound} ohm$"):
        fit_input(fit_victim(), FIT_LINE, 0.5e-15, fit_references(ohm))


# Output rising: 100 ps and 130 ps give a 50 ps line from 90 ps, 110 ps and 134 ps a 40 ps line
# from 102 ps, so the mean line starts at 96 ps and is 45 ps long. A falling output has the
# same crossings the other way round.
INPUT_ROWS = [{"input_high_s": 100e-12, "input_low_s": 130e-12},
              {"input_high_s": 110e-12, "input_low_s": 134e-12}]


def swapped(rows):
    return [{"input_high_s": row["input_low_s"], "input_low_s": row["input_high_s"]}
            for row in rows]


@pytest.mark.parametrize("edge, rows", [("rise", INPUT_ROWS), ("fall", swapped(INPUT_ROWS))])
def test_mean_input_line(edge, rows):
    assert mean_input_line(rows, edge) == (close(96e-12), close(45e-12))


@pytest.mark.parametrize("edge, rows", [("rise", [INPUT_ROWS[0]] + swapped(INPUT_ROWS[1:])),
                                        ("fall", INPUT_ROWS[:1])])
def test_mean_input_line_out_of_order(edge, rows):
    with pytest.raises(SwitchError, match="out of order"):
        mean_input_line(rows, edge)


def test_mean_input_line_empty():
    with pytest.raises(SwitchError, match="^no quiet run to read the stage input from$"):
        mean_input_line([], "rise")


# COMPARISON
# CLK crosses 50% at 200 ps plus half of its 25 ps ramp, 212.5 ps. The reference's quiet far end
# arrives 100 ps after it and the prediction's 103 ps, 3 ps over a bound of 5% of 100 ps.
#   push-out 30 ps simulated, 27 ps predicted, -3 ps over the 2 ps floor (5% is 1.5 ps)
#   speed-up -50 ps simulated, -46 ps predicted, 4 ps over 5% of 50 ps, 2.5 ps
# The offsets are -12 and -20 ps from the reference's quiet arrival, -9 and -25 ps from the
# prediction's.
REFERENCE = {"quiet": {"far_ps": 100.0, "far_s_abs": 312.5e-12},
             "against": {"offset_s": 300.5e-12, "far_s": 342.5e-12},
             "with": {"offset_s": 292.5e-12, "far_s": 262.5e-12}}
PREDICTED = {"quiet": {"far_s_abs": 315.5e-12},
             "against": {"offset_s": 306.5e-12, "far_s": 342.5e-12},
             "with": {"offset_s": 290.5e-12, "far_s": 269.5e-12}}


def test_compare_cases():
    (row,) = compare_cases([POINT], "fall", {POINT: REFERENCE}, {POINT: PREDICTED})
    assert (row["point"], row["edge"]) == (POINT, "fall")
    assert row["delay_simulated_ps"] == close(100.0)
    assert row["delay_predicted_ps"] == close(103.0)
    assert row["delay_error_ps"] == close(3.0)
    assert row["delay_ratio"] == close(0.6)
    assert row["against"] == close({"simulated_ps": 30.0, "simulated_offset_ps": -12.0,
                                    "predicted_ps": 27.0, "predicted_offset_ps": -9.0,
                                    "error_ps": -3.0, "ratio": 1.5})
    assert row["with"] == close({"simulated_ps": -50.0, "simulated_offset_ps": -20.0,
                                 "predicted_ps": -46.0, "predicted_offset_ps": -25.0,
                                 "error_ps": 4.0, "ratio": 1.6})


def case_at(quiet_ps, change_ps):
    """A case whose quiet far end arrives quiet_ps after CLK 50% and whose push-out and
    speed-up are both change_ps, their aggressors 10 ps before the quiet arrival."""
    quiet = (212.5 + quiet_ps) * 1e-12
    kept = {"offset_s": quiet - 10e-12, "far_s": quiet + change_ps * 1e-12}
    return {"quiet": {"far_ps": quiet_ps, "far_s_abs": quiet}, "against": kept, "with": kept}


# 5% of 40 ps is the 2 ps floor, so 39.8 ps is bounded by the floor and 40.2 ps by 2.01 ps
@pytest.mark.parametrize("simulated_ps, bound", [(39.8, 2.0), (-39.8, 2.0), (40.2, 2.01),
                                                 (-40.2, 2.01)])
@pytest.mark.parametrize("kind", ["against", "with"])
def test_compare_change_bound(simulated_ps, bound, kind):
    (row,) = compare_cases([POINT], "rise", {POINT: case_at(100.0, simulated_ps)},
                           {POINT: case_at(100.0, simulated_ps + 1.0)})
    assert bound_ps(simulated_ps) == close(bound)
    assert row[kind]["error_ps"] == close(1.0, rel=1e-6)
    assert row[kind]["ratio"] == close(1.0 / bound, rel=1e-6)


@pytest.mark.parametrize("simulated_ps, bound", [(39.8, 2.0), (40.2, 2.01)])
def test_compare_delay_bound(simulated_ps, bound):
    (row,) = compare_cases([POINT], "rise", {POINT: case_at(simulated_ps, 5.0)},
                           {POINT: case_at(simulated_ps - 1.0, 5.0)})
    assert row["delay_error_ps"] == close(-1.0, rel=1e-6)
    assert row["delay_ratio"] == close(1.0 / bound, rel=1e-6)


@pytest.mark.parametrize("reference, predicted, message", [
    ({"error": "deck.sp: no value of far_0"}, PREDICTED, "deck.sp: no value of far_0"),
    (REFERENCE, {"error": "the network solve stopped"}, "the network solve stopped"),
    ({"error": "deck.sp: no value of far_0"}, {"error": "the network solve stopped"},
     "deck.sp: no value of far_0; the network solve stopped"),
])
def test_compare_error_row(reference, predicted, message):
    rows = compare_cases([POINT, OTHER], "rise", {POINT: reference, OTHER: REFERENCE},
                         {POINT: predicted, OTHER: PREDICTED})
    assert rows[0] == {"point": POINT, "edge": "rise", "error": message}
    assert rows[1]["delay_ratio"] == close(0.6)


# A change that either side did not search is left out of the row
@pytest.mark.parametrize("side", ["reference", "predicted"])
def test_compare_one_sided_change(side):
    cases = {"reference": dict(REFERENCE), "predicted": dict(PREDICTED)}
    del cases[side]["with"]
    (row,) = compare_cases([POINT], "rise", {POINT: cases["reference"]},
                           {POINT: cases["predicted"]})
    assert "with" not in row
    assert row["against"]["ratio"] == close(1.5)


# FIGURES
def figure_row(delay_ratio, pushout_ratio, speedup_ratio, pushout_ps, speedup_ps):
    return {"point": POINT, "edge": "rise", "delay_ratio": delay_ratio,
            "against": {"ratio": pushout_ratio, "predicted_ps": pushout_ps},
            "with": {"ratio": speedup_ratio, "predicted_ps": speedup_ps}}


ROW_A = figure_row(0.4, 0.7, 0.2, 12.0, -8.0)
ROW_B = figure_row(0.9, 0.3, 0.5, 20.0, -3.0)
ROW_C = figure_row(0.3, 0.3, 1.1, 5.0, 1.5)        # speeds up the wrong way
ROW_D = figure_row(0.1, 0.1, 0.1, -0.5, -9.0)      # pushes out the wrong way
ERROR_ROW = {"point": OTHER, "edge": "fall", "error": "deck.sp: no value of far_3"}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rows, expected", [
    ([ROW_A, ROW_B], (0.9, 0.7, 12.0, 3.0)),       # worst change ratio a push-out
    ([ROW_A, ROW_C], (0.4, 1.1, 5.0, -1.5)),       # worst change ratio a speed-up
    ([ROW_A, ROW_D], (0.4, 0.7, -0.5, 8.0)),
])
def test_figures(rows, expected, order):
    names = ("delay_err_ratio", "delta_err_ratio", "pushout_least_ps", "speedup_least_ps")
    assert figures(rows[::order]) == dict(zip(names, expected))


def test_figures_error_row():
    label = re.escape(OTHER.label)
    with pytest.raises(SwitchError, match=f"^fall {label}: deck.sp: no value of far_3$"):
        figures([ROW_A, ERROR_ROW])


def test_figures_empty():
    with pytest.raises(SwitchError, match="no switching case"):
        figures([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row(order):
    rows = [ROW_A, ROW_B, ERROR_ROW, ROW_C][::order]
    assert worst_row(rows) is ROW_B
    assert worst_row(rows, "against") is ROW_A
    assert worst_row(rows, "with") is ROW_C


def test_worst_row_only_errors():
    with pytest.raises(SwitchError, match="no switching row"):
        worst_row([ERROR_ROW])


def one_sided(row, kind):
    return {key: value for key, value in row.items() if key != kind}


# Each figure is taken over the rows that carry its change
def test_figures_one_sided_rows():
    rows = [one_sided(ROW_B, "with"), one_sided(ROW_C, "against")]
    assert figures(rows) == {"delay_err_ratio": 0.9, "delta_err_ratio": 1.1,
                             "pushout_least_ps": 20.0, "speedup_least_ps": -1.5}
    assert worst_row(rows, "against") is rows[0]
    assert worst_row(rows, "with") is rows[1]


@pytest.mark.parametrize("kind, name", [("against", "push-out"), ("with", "speed-up")])
def test_figures_without_a_kind(kind, name):
    rows = [one_sided(ROW_A, kind), one_sided(ROW_B, kind)]
    with pytest.raises(SwitchError, match="no push-out or no speed-up"):
        figures(rows)
    with pytest.raises(SwitchError, match=f"^no {name} row to take the worst of$"):
        worst_row(rows, kind)


# MODEL FILE
def test_stored_tables():
    tables = {"nmos": {"vgs_V": [0.0, 0.123456789], "vds_V": [0.0, 0.35, 0.7],
                       "id_A": [[0.0, 1.23456789e-5, -2.5e-5], [9.9999996e-6, 4e-5, 1e-4]]},
              "pmos": {"vsg_V": [0.0, 0.7], "vsd_V": [-0.0123456789, 0.7],
                       "isd_A": [[-3.14159265e-6, 0.0], [2.0, 7.77777777e-9]]}}
    stored = stored_tables(tables)
    assert stored == {
        "nmos": {"vgs_V": [0.0, 0.123456789], "vds_V": [0.0, 0.35, 0.7],
                 "id_A": [[0.0, 1.23457e-5, -2.5e-5], [1e-5, 4e-5, 1e-4]]},
        "pmos": {"vsg_V": [0.0, 0.7], "vsd_V": [-0.0123456789, 0.7],
                 "isd_A": [[-3.14159e-6, 0.0], [2.0, 7.77778e-9]]}}
    assert json.loads(json.dumps(stored)) == stored


# Written as edge_figures writes it: 35 ps after CLK 50% at 212.5 ps
SWITCHING = {"rise": {"input_start_ps": 35.0, "input_length_ps": 42.0, "input_ohm": 27000.0,
                      "gate_fF": 0.5, "fit_rms_ps": {"20000": 0.8, "27000": 0.1}}}


def test_model_stage():
    model = json.loads(json.dumps({"switching": SWITCHING}))
    stage = model_stage(model, "rise")
    assert stage == {"start_s": close(247.5e-12), "length_s": close(42e-12), "ohm": 27000.0,
                     "gate_f": close(0.5e-15)}


@pytest.mark.parametrize("model, edge, missing", [
    ({}, "rise", "'switching'"),
    ({"switching": SWITCHING}, "fall", "'fall'"),
    ({"switching": None}, "rise", "'NoneType' object is not subscriptable"),
    ({"switching": {"rise": {"error": "the stage input cannot be fitted"}}}, "rise",
     "'input_start_ps'"),
] + [({"switching": without(SWITCHING, "rise", key)}, "rise", f"'{key}'")
     for key in ("input_start_ps", "input_length_ps", "input_ohm", "gate_fF")])
def test_model_stage_missing(model, edge, missing):
    with pytest.raises(SwitchError) as raised:
        model_stage(model, edge)
    assert str(raised.value) == f"the model has no fitted switching stage input ({missing})"


def test_edge_figures_without_training():
    references = {point: {"error": f"deck_{index}.sp: no value of far_0"} if index in (2, 4)
                  else {} for index, point in enumerate(TRAINING)}
    references[OTHER] = REFERENCE
    entry, rows = edge_figures(MODEL, linear_tables(), "rise", LAYERS, 0.5e-15, VDD, references)

    error = f"the stage input cannot be fitted: {TRAINING[2].label}: deck_2.sp: no value of far_0"
    assert entry == {"error": error}
    assert rows == [{"point": point, "edge": "rise", "error": error} for point in references]
    with pytest.raises(SwitchError, match="'input_start_ps'"):
        model_stage({"switching": {"rise": entry}}, "rise")


# BEYOND THE RAILS
# With an opposing 10 ps aggressor 30 ps before the quiet far-end arrival on 20 um of M2 at
# share 0.6, the pin is kicked past the rail it starts from (QN reached 0.710 V on a quiet
# 20 um route). The committed model's tables and stage input must carry that case with no
# lookup outside them.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opposing_kick_stays_inside_the_tables(edge):
    from pathlib import Path
    from tocsin.xtalk.switch import edge_victim, far_arrival, model_stage, predict_switch

    root = Path(__file__).resolve().parent.parent
    model = json.loads((root / "models" / "tt" / "DFFHQNx1_ASAP7_75t_R.json").read_text())
    point = Point("rc", "M2", 20, 0.6, 10, 200)
    victim = edge_victim(model, model["switching"]["tables"], edge, LAYERS, 0.5119e-15, VDD)
    stage = model_stage(model, edge)
    quiet = far_arrival((victim, stage, point, "quiet", None))
    assert not isinstance(quiet, Exception), quiet
    offset = quiet - 30e-12
    stop = delay.case_stop(point, LAYERS, 0.5119e-15, victim.window_ohm,
                                 offset - point.slew_ps * 0.5e-12)
    _, pin, _ = predict_switch(point, LAYERS, 0.5119e-15, victim.cout_hold_f, victim.cgd_f,
                               victim.tables, stage, edge, "against", offset, VDD, stop)
    beyond = pin.max() - VDD if edge == "fall" else -pin.min()
    print(f"{edge}: the pin goes {beyond * 1000:.1f} mV past its starting rail")
    assert beyond > 0.01 * VDD
    gates = model["switching"]["tables"]["nmos"]["vds_V"]
    assert gates[0] < pin.min() and pin.max() < gates[-1]


# DEVICE TABLES
def table_with(change):
    tables = json.loads(json.dumps(linear_tables()))
    change(tables)
    return tables


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("pmos"), "pmos device table lacks vsg_V, vsd_V, isd_A"),
    (lambda tables: tables["nmos"].pop("vds_V"), "nmos device table lacks vgs_V, vds_V, id_A"),
    (lambda tables: tables["nmos"]["id_A"][3].pop(), "nmos device table is not rising"),
    (lambda tables: tables["nmos"]["id_A"].pop(), "nmos device table is not rising"),
    (lambda tables: tables["pmos"]["isd_A"][2].__setitem__(5, float("nan")),
     "pmos device table is not rising"),
    (lambda tables: tables["pmos"]["isd_A"].__setitem__(2, None),
     "pmos device table is not rising"),
    (lambda tables: tables["pmos"]["vsd_V"].reverse(), "pmos device table is not rising"),
    (lambda tables: tables["nmos"]["vgs_V"].__setitem__(1, tables["nmos"]["vgs_V"][0]),
     "nmos device table is not rising"),
])
def test_checked_tables_refuses(change, message):
    with pytest.raises(SwitchError, match=f"^{re.escape(message)}"):
        checked_tables(table_with(change))


def test_checked_tables_takes_a_whole_table():
    assert checked_tables(linear_tables()) is None
    with pytest.raises(SwitchError, match="^nmos device table lacks"):
        checked_tables([])
