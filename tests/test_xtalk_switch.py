import numpy as np
import pytest
from scipy import linalg

from tocsin import xtalk
from tocsin.nets import Layer, Point
from tocsin.xtalk_switch import (SwitchError, input_line, last_crossing, levels,
                                 predict_switch, ramp)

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

    net = xtalk.network(POINT, LAYERS, 0.5e-15, cout - cgd)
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
