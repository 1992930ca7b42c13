import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_grid_point import run_with_fault
from tocsin.kit import CELLS, OutputStage, read_header
from tocsin.spice import Runner
from tocsin.stage import waveform
from tocsin.stage.waveform import EDGE_S, EDGES, RAIL_FRACTION, WaveformError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
STAGE_3_FINS = OutputStage(cell="DFFHQNx1_ASAP7_75t_R", output="QN", driver="", nfin_n=3,
                           nfin_p=3)
PAST, INSIDE = 1.01, 0.99


# (20) TO (22)
# a = 3/ps, b = 0.2/ps, k = 0.3: ak = 0.9/ps against b(k+1) = 0.26/ps, so both outputs leave
# their rail, the extremum at ln(0.9/0.26)/2.8 ps = 0.4435 ps
HAND_RATES = (3e12, 0.2e12, 0.3)
TIME_FRACTION = 1e-3
LEVEL_VDD = 1e-6
SAMPLES = 2_000_001

# a k = b (k + 1) exactly in binary: 3e12 x 0.25 = 6e11 x 1.25 = 7.5e11
BOUNDARY = (3e12, 6e11, 0.25)
BOUNDARY_STEP = 1e-3


def dense_extremum(a, b, k, edge, span_s):
    """Largest excursion of (17) or (18) beyond its starting rail over dense samples, and its
    time."""
    time = np.linspace(0.0, span_s, SAMPLES)
    level = waveform.output(time, a, b, k, edge)
    beyond = -level if edge == "rise" else level - 1
    most = int(np.argmax(beyond))
    return float(beyond[most]), float(time[most]), float(level[most])


@pytest.mark.parametrize("edge", list(EDGES))
def test_extremum_against_dense_samples(edge):
    a, b, k = HAND_RATES
    assert waveform.has_extremum(a, b, k)
    excursion, when, level = dense_extremum(a, b, k, edge, 5e-12)
    assert 0 < when < 5e-12 and excursion > 0.05
    assert waveform.extremum_time(a, b, k) == pytest.approx(when, rel=TIME_FRACTION, abs=0)
    formula = waveform.overshoot_level if edge == "rise" else waveform.undershoot_level
    assert formula(a, b, k) == pytest.approx(level, abs=LEVEL_VDD)
    found, found_time = waveform.model_excursion(a, b, k, edge)
    assert found == pytest.approx(excursion, abs=LEVEL_VDD)
    assert found_time == pytest.approx(when, rel=TIME_FRACTION, abs=0)


@pytest.mark.parametrize("edge", list(EDGES))
@pytest.mark.parametrize("scale", [1.0, 1 + BOUNDARY_STEP], ids=["at", "inside"])
def test_no_extremum_at_and_inside_the_boundary(edge, scale):
    """With ak <= b(k+1), (17) and (18) move straight to their final rail."""
    a, b, k = BOUNDARY
    b *= scale
    assert not waveform.has_extremum(a, b, k)
    assert waveform.extremum_time(a, b, k) == 0.0
    assert waveform.model_excursion(a, b, k, edge) == (0.0, 0.0)
    excursion, when, _ = dense_extremum(a, b, k, edge, 5e-12)
    assert excursion == pytest.approx(0.0, abs=1e-15) and when == 0.0


@pytest.mark.parametrize("edge", list(EDGES))
def test_extremum_just_past_the_boundary(edge):
    a, b, k = BOUNDARY
    b *= 1 - BOUNDARY_STEP
    assert waveform.has_extremum(a, b, k)
    found, found_time = waveform.model_excursion(a, b, k, edge)
    # t of (20) is about 1e-3 / (a - b) = 0.4 fs here
    excursion, when, _ = dense_extremum(a, b, k, edge, 4e-15)
    assert 0 < when and 0 < excursion < 1e-6
    assert found_time == pytest.approx(when, rel=TIME_FRACTION, abs=0)
    assert found == pytest.approx(excursion, rel=1e-3, abs=0)


def test_output_edge_unknown():
    with pytest.raises(WaveformError, match="no output edge 'up'"):
        waveform.output([0.0], *HAND_RATES, "up")
    with pytest.raises(WaveformError, match="no output edge 'up'"):
        waveform.model_excursion(*HAND_RATES, "up")


# DERIVED FORM
# Cgd 0.1 fF into Cx 0.05 fF and CL 0.85 fF: 1 fF in all, so the step jumps by k = 0.1 and
# relaxes at b = 1 / (5 kohm x 1 fF) = 2e11/s. Cx of -0.05 fF gives k = 0.1 / 0.9.
DERIVED_POINT = (5e3, 0.05e-15, 0.1e-15, 0.85e-15)
DERIVED_NEGATIVE = (5e3, -0.05e-15, 0.1e-15, 0.85e-15)


@pytest.mark.parametrize("edge", list(EDGES))
def test_derived_peak_hand_calculation(edge):
    a, b, k = waveform.derived_coefficients(*DERIVED_POINT)
    assert math.isinf(a)
    assert b == pytest.approx(2e11, rel=1e-12, abs=0)
    assert k == pytest.approx(0.1, rel=1e-12, abs=0)
    assert waveform.model_excursion(a, b, k, edge) == (pytest.approx(0.1, rel=1e-12, abs=0), 0.0)
    _, _, k = waveform.derived_coefficients(*DERIVED_NEGATIVE)
    assert waveform.model_excursion(math.inf, b, k, edge)[0] == pytest.approx(1 / 9, rel=1e-12,
                                                                               abs=0)


@pytest.mark.parametrize("edge", list(EDGES))
def test_derived_extremum_against_dense_samples(edge):
    """(20) to (22) with a at its limit against (17) and (18) sampled every 2.5 as."""
    a, b, k = waveform.derived_coefficients(*DERIVED_POINT)
    excursion, when, level = dense_extremum(a, b, k, edge, 5e-12)
    step = 5e-12 / (SAMPLES - 1)
    assert when == pytest.approx(step, rel=1e-9, abs=0)
    assert waveform.extremum_time(a, b, k) == pytest.approx(when, rel=0, abs=step)
    formula = waveform.overshoot_level if edge == "rise" else waveform.undershoot_level
    assert formula(a, b, k) == pytest.approx(level, abs=LEVEL_VDD)
    assert waveform.model_excursion(a, b, k, edge)[0] == pytest.approx(excursion, abs=LEVEL_VDD)


@pytest.mark.parametrize("edge", list(EDGES))
def test_finite_rates_approach_the_derived_peak(edge):
    """A finite a leaves the peak short of k: at a/b = 100 it is 8.44% of VDD where k is
    12.21%, so no finite a is a neutral choice."""
    k = 0.1221
    peaks = [waveform.model_excursion(ratio * 1e11, 1e11, k, edge)[0]
             for ratio in (1e2, 1e4, 1e6)]
    assert peaks[0] == pytest.approx(0.08441, abs=1e-5)
    assert peaks[0] < peaks[1] < peaks[2] < k
    assert peaks[2] == pytest.approx(k, rel=1e-3, abs=0)
    assert waveform.model_excursion(math.inf, 1e11, k, edge) == (pytest.approx(k, rel=1e-12), 0.0)


def test_derived_output_at_the_step():
    a, b, k = waveform.derived_coefficients(*DERIVED_POINT)
    time = np.array([0.0, 1e-18, 5e-12])
    rising = waveform.output(time, a, b, k, "rise")
    falling = waveform.output(time, a, b, k, "fall")
    assert rising[0] == 0.0 and falling[0] == 1.0
    assert rising[1] == pytest.approx(-k, abs=1e-6) and falling[1] == pytest.approx(1 + k, abs=1e-6)
    assert rising[2] == pytest.approx(1 - (k + 1) * math.exp(-1), rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [0.0, -1e3, math.nan, math.inf, "5k", None],
                         ids=["zero", "negative", "nan", "infinite", "text", "none"])
@pytest.mark.parametrize("position, name", [(0, "R"), (2, "Cgd"), (3, "CL")])
def test_derived_coefficients_bad_input(position, name, value):
    arguments = list(DERIVED_POINT)
    arguments[position] = value
    with pytest.raises(WaveformError, match=rf"^the derived form needs a positive {name}, not"):
        waveform.derived_coefficients(*arguments)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.1f", None])
def test_derived_coefficients_cx_not_finite(value):
    with pytest.raises(WaveformError, match="^the derived form needs a finite Cx, not"):
        waveform.derived_coefficients(5e3, value, 0.1e-15, 0.85e-15)


@pytest.mark.parametrize("scale, fails", [(1.0, True), (1 + 1e-9, True), (1 - 1e-9, False)],
                         ids=["zero_sum", "past", "inside"])
def test_derived_coefficients_sum_not_positive(scale, fails):
    cx = -(0.1e-15 + 0.85e-15) * scale
    if fails:
        with pytest.raises(WaveformError, match=r"^Cgd \+ Cx \+ CL is .* not positive$"):
            waveform.derived_coefficients(5e3, cx, 0.1e-15, 0.85e-15)
    else:
        assert waveform.derived_coefficients(5e3, cx, 0.1e-15, 0.85e-15)[2] > 1


# HALF-SWING RESISTANCE
TABLE_VOLTS = np.linspace(-0.35, 0.7, 1501)


def device_tables(nmos_current, pmos_current):
    return {"nmos": {"vds_V": TABLE_VOLTS.tolist(), "id_A": nmos_current(TABLE_VOLTS).tolist()},
            "pmos": {"vsd_V": TABLE_VOLTS.tolist(), "isd_A": pmos_current(TABLE_VOLTS).tolist()}}


def test_half_swing_resistance_hand_calculation():
    """A 4 kohm NMOS resistor gives R = 4 kohm, since its exponential is exact. A PMOS of
    constant 60 uA reaches VDD/2 after C x 0.35 V / 60 uA, so R = 0.35 / 60u / ln 2 = 8.416
    kohm."""
    holding = device_tables(lambda volts: volts / 4e3, lambda volts: np.full_like(volts, 60e-6))
    assert waveform.half_swing_resistance(holding, "fall", VDD) == pytest.approx(4e3, rel=1e-5,
                                                                                 abs=0)
    assert waveform.half_swing_resistance(holding, "rise", VDD) == pytest.approx(
        0.35 / 60e-6 / math.log(2), rel=1e-9, abs=0)


# Points at 0, 0.3, 0.5 and 0.7 V with 10, 40, 60 and 70 uA: VDD/2 lies off the grid, at 45 uA,
# and the last interval is used. The trapezoid of 1/Id over 0.35, 0.5 and 0.7 V is
# 0.15 (1/45u + 1/60u) / 2 + 0.2 (1/60u + 1/70u) / 2 = 6011.9 V/A, so R = 8673.3 ohm.
COARSE_VOLTS = [0.0, 0.3, 0.5, 0.7]
COARSE_AMPS = [10e-6, 40e-6, 60e-6, 70e-6]


@pytest.mark.parametrize("edge, device, keys", [("fall", "nmos", ("vds_V", "id_A")),
                                                ("rise", "pmos", ("vsd_V", "isd_A"))])
def test_half_swing_resistance_off_the_grid(edge, device, keys):
    holding = device_tables(lambda volts: volts / 4e3, lambda volts: volts / 4e3)
    holding[device] = dict(zip(keys, (COARSE_VOLTS, COARSE_AMPS)))
    assert waveform.half_swing_resistance(holding, edge, VDD) == pytest.approx(8673.3, rel=1e-5,
                                                                               abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda holding: holding.pop("nmos"), "no nmos holding table"),
    (lambda holding: holding["nmos"].pop("id_A"), "no nmos holding table"),
    (lambda holding: holding["nmos"]["id_A"].pop(), "not a rising list vds_V with one id_A"),
    (lambda holding: holding["nmos"]["vds_V"].reverse(), "not a rising list vds_V"),
    (lambda holding: holding["nmos"]["id_A"].__setitem__(7, "fast"), "not a rising list vds_V"),
    (lambda holding: holding["nmos"]["id_A"].__setitem__(7, math.nan), "not a rising list vds_V"),
    (lambda holding: holding["nmos"].update(vds_V=holding["nmos"]["vds_V"][:500],
                                            id_A=holding["nmos"]["id_A"][:500]),
     "spans -0.35 V to .* not VDD/2 to VDD"),
    (lambda holding: holding["nmos"]["id_A"].__setitem__(1300, 0.0), "draws no current"),
], ids=["no_device", "no_current", "ragged", "falling", "text", "nan", "short", "no_current_point"])
def test_half_swing_resistance_bad_table(change, message):
    holding = device_tables(lambda volts: volts / 4e3, lambda volts: volts / 5e3)
    change(holding)
    with pytest.raises(WaveformError, match=message):
        waveform.half_swing_resistance(holding, "fall", VDD)
    # the other device's table is not read
    assert waveform.half_swing_resistance(holding, "rise", VDD) == pytest.approx(5e3, rel=1e-5,
                                                                                 abs=0)


# PLANTED FAULT
EXTREMUM_TESTS = {f"tests/test_waveform.py::{name}[{edge}]" for edge in EDGES
                  for name in ("test_extremum_against_dense_samples",
                               "test_extremum_just_past_the_boundary")}
# The copy holds no models, lib or signoff folder, so only the tests of the formulas run in it
FAULT_SELECTION = ["-m", "not spice", "-k", "extremum or boundary",
                   "tests/test_waveform.py"]


def test_swapped_rates_fault_caught(tmp_path):
    failed, output = run_with_fault("waveform_ab_swapped.patch", FAULT_SELECTION, tmp_path)
    assert failed == EXTREMUM_TESTS, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(EXTREMUM_TESTS), output[-3000:]
    # the cases without an extremum do not reach (20) to (22) and still pass
    assert re.search(r"\b4 failed, 6 passed\b", output), output[-3000:]


DERIVED_TESTS = {f"tests/test_waveform.py::test_derived_peak_hand_calculation[{edge}]"
                 for edge in EDGES}


def test_printed_k_fault_caught(tmp_path):
    """k of the printed (19), the fitted capacitance above the line, fails the hand calculation
    on a value."""
    failed, output = run_with_fault("derived_k_printed.patch",
                                    ["-m", "not spice", "-k", "derived_peak_hand",
                                     "tests/test_waveform.py"], tmp_path)
    assert failed == DERIVED_TESTS, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(DERIVED_TESTS), output[-3000:]


# (19)
# Rout 5 kohm, Cout 0.3 fF, Cgd 0.1 fF, CL 2 fF: a = (1 + 3) / (5k x 0.1f) = 8e12/s,
# b = 1 / (2.5k x 2.3f) = 1.73913e11/s, k = 0.3 / 2.4 = 0.125. A factor 2 in b gives twice or
# half that; Cout and Cgd swapped in k gives 0.1 / 2.4 = 0.0417.
HAND_POINT = (5e3, 0.3e-15, 0.1e-15, 2e-15)
HAND_COEFFICIENTS = (8e12, 1 / 5.75e-12, 0.125)


def test_coefficients_hand_calculation():
    assert waveform.coefficients(*HAND_POINT) == pytest.approx(HAND_COEFFICIENTS, rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, "1e-15", None],
                         ids=["zero", "negative", "nan", "infinite", "text", "none"])
@pytest.mark.parametrize("position, name", list(enumerate(["Rout", "Cout", "Cgd", "CL"])))
def test_coefficients_bad_input(position, name, value):
    arguments = list(HAND_POINT)
    arguments[position] = value
    with pytest.raises(WaveformError, match=rf"^\(19\) needs a positive {name}, not"):
        waveform.coefficients(*arguments)


# CGD READER
# (10 ps, -0.1 fC - 2e-5 C/s x 10 ps) and (20 ps, -0.1 fC - 2e-5 C/s x 20 ps): the line meets
# zero ramp at -0.1 fC
def test_intercept_hand_calculation():
    charges = (-0.1e-15 - 2e-5 * 10e-12, -0.1e-15 - 2e-5 * 20e-12)
    assert waveform.intercept((10e-12, 20e-12), charges) == pytest.approx(-0.1e-15, rel=1e-9, abs=0)
    assert waveform.intercept((10e-12, 20e-12), (3e-16, 3e-16)) == pytest.approx(3e-16, rel=1e-12, abs=0)


@pytest.mark.parametrize("ramps", [(10e-12, 10e-12), (20e-12, 10e-12), (0.0, 10e-12),
                                   (-10e-12, 10e-12), (math.nan, 10e-12), (10e-12, math.nan)],
                         ids=["equal", "falling", "zero", "negative", "nan_first", "nan_second"])
def test_intercept_bad_ramps(ramps):
    with pytest.raises(WaveformError, match="are not two rising lengths"):
        waveform.intercept(ramps, (1e-16, 2e-16))


CAP_F = 0.2e-15
OMEGA = 2 * math.pi * waveform.CGD_AC_FREQUENCY_HZ


def capacitor_measures(capacitance=CAP_F):
    """What the Cgd deck reads on a lone capacitor from gate to drain."""
    measures = {}
    for index, (_, _, _, first, last) in enumerate(waveform.cgd_points(VDD)):
        measures[f"charge_{index}"] = -capacitance * (last - first)
    for clamp in waveform.CGD_CLAMPS:
        for index in range(waveform.CGD_AC_POINTS):
            measures[f"ac_{clamp}_{index}"] = -OMEGA * capacitance
    return {"measures": measures}


def test_read_cgd_of_a_capacitor():
    found = waveform.read_cgd(capacitor_measures(), "cgd.sp", VDD)
    assert set(found) == set(waveform.CGD_CLAMPS)
    for clamp, values in found.items():
        assert values["intercept_F"] == pytest.approx(CAP_F, rel=1e-9, abs=0), clamp
        assert values["ac_F"] == pytest.approx(CAP_F, rel=1e-9, abs=0), clamp


@pytest.mark.parametrize("name", ["charge_0", "charge_3", "ac_low_0", "ac_high_20"])
@pytest.mark.parametrize("damage", ["missing", "nan", "infinite", "text"])
def test_read_cgd_bad_measure(name, damage):
    result = capacitor_measures()
    if damage == "missing":
        del result["measures"][name]
    else:
        result["measures"][name] = {"nan": math.nan, "infinite": -math.inf, "text": "1e-16"}[damage]
    with pytest.raises(WaveformError, match=f"^cgd.sp: no finite value of {name}$"):
        waveform.read_cgd(result, "cgd.sp", VDD)


def test_read_cgd_without_measures():
    with pytest.raises(WaveformError, match="^cgd.sp: no finite value of charge_0$"):
        waveform.read_cgd({}, "cgd.sp", VDD)


@pytest.mark.parametrize("which", ["charge", "ac", "both"])
def test_read_cgd_not_positive(which):
    """A capacitor of -0.2 fF in the charges, the .ac points or both."""
    result = capacitor_measures()
    negative = capacitor_measures(-CAP_F)["measures"]
    for name in result["measures"]:
        if which == "both" or name.startswith(which):
            result["measures"][name] = negative[name]
    with pytest.raises(WaveformError, match="^cgd.sp: Cgd at the low clamp is .* not both "
                                            "positive$"):
        waveform.read_cgd(result, "cgd.sp", VDD)


def test_read_cgd_zero():
    with pytest.raises(WaveformError, match="not both positive"):
        waveform.read_cgd(capacitor_measures(0.0), "cgd.sp", VDD)


# NGSPICE
CAP_LINES = "cgd in out 0.2f"
# 0.35 V x 10 ps / 50 kohm = 0.07 fC of conduction against 0.14 fC of capacitor charge
LEAKY_LINES = "cgd in out 0.2f\nrgd in out 50k"
CGD_FRACTION = 0.005
SINGLE_RAMP_OFF = 0.1
CGD_RANGE_F = (0.08e-15, 0.16e-15)

# The output is held at its starting rail through 1 Mohm and kicked through Cg by the input
# edge. R (Cg + Cx + CL) is 1.7 ns or more against the 0.1 ps edge, so the kick is
# VDD Cg / (Cg + Cx + CL): 0.5 / 1.7 = 0.2941 at 1 fF and 0.5 / 4.7 = 0.1064 at 4 fF.
SHARE_CG_F = 0.5e-15
SHARE_CX_F = 0.2e-15
SHARE_LOADS_FF = (1.0, 4.0)
SHARE_HAND = {1.0: 0.29412, 4.0: 0.10638}
SHARE_FRACTION = 0.01
SHARE_RAILS = {"fall": "vdd", "rise": "0"}


def share_lines(rail):
    return f"cg in out {SHARE_CG_F:g}\ncx out 0 {SHARE_CX_F:g}\nrh out {rail} 1meg"


def renamed(deck, suffix):
    return dataclasses.replace(deck, name=deck.name + suffix)


@pytest.fixture(scope="module")
def spice_runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    decks = {"capacitor": renamed(waveform.cgd_deck(tt_corner, STAGE_3_FINS, CAP_LINES), "_cap"),
             "leaky": renamed(waveform.cgd_deck(tt_corner, STAGE_3_FINS, LEAKY_LINES), "_leaky"),
             "stage": waveform.cgd_deck(tt_corner, STAGE_3_FINS)}
    for edge, rail in SHARE_RAILS.items():
        decks[edge] = renamed(waveform.step_deck(tt_corner, STAGE_3_FINS, SHARE_LOADS_FF,
                                                 lines=share_lines(rail)), f"_share_{edge}")
    runner = Runner(tmp_path_factory.mktemp("waveform"), kit.osdi, jobs=min(2, spice_share),
                    progress=False, cache=deck_cache)
    results = runner.run(list(decks.values()), label="waveform")
    return {name: (deck, result) for (name, deck), result in zip(decks.items(), results)}


def spice_cgd(spice_runs, name):
    deck, result = spice_runs[name]
    return waveform.read_cgd(result, deck.path, VDD)


@pytest.mark.xdist_group("waveform_spice_runs")
@pytest.mark.spice
@pytest.mark.parametrize("name", ["capacitor", "leaky"])
def test_cgd_deck_known_capacitor(spice_runs, name):
    found = spice_cgd(spice_runs, name)
    for clamp, values in found.items():
        print(f"{name} {clamp}: intercept {values['intercept_F'] * 1e15:.5f} fF, "
              f".ac {values['ac_F'] * 1e15:.5f} fF")
        assert values["intercept_F"] == pytest.approx(CAP_F, rel=CGD_FRACTION, abs=0), clamp
        assert values["ac_F"] == pytest.approx(CAP_F, rel=CGD_FRACTION, abs=0), clamp


@pytest.mark.xdist_group("waveform_spice_runs")
@pytest.mark.spice
def test_cgd_intercept_removes_conduction(spice_runs):
    """The resistor's charge grows with the ramp: one ramp's charge over VDD misses Cgd."""
    for deck in ("capacitor", "leaky"):
        for clamp, values in spice_cgd(spice_runs, deck).items():
            single = abs(values["charges_C"][0]) / VDD
            print(f"{deck} {clamp}: 10 ps ramp alone {single * 1e15:.5f} fF")
            if deck == "capacitor":
                assert single == pytest.approx(CAP_F, rel=CGD_FRACTION, abs=0), clamp
            else:
                assert abs(single / CAP_F - 1) > SINGLE_RAMP_OFF, clamp


@pytest.mark.xdist_group("waveform_spice_runs")
@pytest.mark.spice
def test_cgd_of_the_3_fin_stage(spice_runs):
    for clamp, values in spice_cgd(spice_runs, "stage").items():
        print(f"{clamp}: intercept {values['intercept_F'] * 1e15:.5f} fF, "
              f".ac {values['ac_F'] * 1e15:.5f} fF")
        assert values["intercept_F"] == pytest.approx(values["ac_F"], rel=CGD_FRACTION, abs=0), clamp
        assert CGD_RANGE_F[0] <= values["intercept_F"] <= CGD_RANGE_F[1], clamp


@pytest.mark.xdist_group("waveform_spice_runs")
@pytest.mark.spice
@pytest.mark.parametrize("edge", list(EDGES))
def test_step_kick_through_a_coupling_capacitor(spice_runs, edge):
    deck, result = spice_runs[edge]
    steps = waveform.read_step(result, deck.path, SHARE_LOADS_FF)
    assert set(steps) == {(which, load) for which in EDGES for load in SHARE_LOADS_FF}
    for load in SHARE_LOADS_FF:
        time, vin, vout, where = steps[edge, load]
        kick, when = waveform.measured_excursion(time, vin, vout, edge, VDD, where)
        hand = SHARE_HAND[load]
        derived, derived_time = waveform.model_excursion(
            *waveform.derived_coefficients(1e6, SHARE_CX_F, SHARE_CG_F, load * 1e-15), edge)
        print(f"{edge} {load:g} fF: kick {kick:.5f} VDD at {when * 1e12:.3f} ps, derived "
              f"{derived:.5f}, hand {hand:.5f}")
        assert kick == pytest.approx(hand, rel=SHARE_FRACTION, abs=0)
        assert derived == pytest.approx(hand, rel=1e-4, abs=0)
        assert abs(when - derived_time) <= waveform.STEP_STEP_S


# STEP READERS
STEP_TIME = np.arange(-10e-12, 30e-12 + 1e-15, 0.02e-12)
BUMP_VDD = 0.05


def synthetic_step(edge, bump=BUMP_VDD):
    """Input edge over the 0.1 ps before the model's zero and an output that leaves its rail by
    bump VDD, peaking at 1 ps."""
    edge_in, start, _ = EDGES[edge]
    rising = np.clip(STEP_TIME / EDGE_S + 1, 0.0, 1.0)
    vin = (rising if edge_in == "rise" else 1 - rising) * VDD
    shape = np.where(STEP_TIME > 0, STEP_TIME / 1e-12 * np.exp(1 - STEP_TIME / 1e-12), 0.0)
    beyond = 1 if start else -1
    vout = (start + beyond * bump * shape) * VDD
    return STEP_TIME.copy(), vin, vout


@pytest.mark.parametrize("edge", list(EDGES))
def test_measured_excursion_sign(edge):
    found, when = waveform.measured_excursion(*synthetic_step(edge), edge, VDD, "synthetic")
    assert found == pytest.approx(BUMP_VDD, rel=1e-9, abs=0)
    assert when == pytest.approx(1e-12, abs=1e-16)
    # the same bump toward the far rail is no excursion: the largest is the rail at the edge
    found, when = waveform.measured_excursion(*synthetic_step(edge, -BUMP_VDD), edge, VDD,
                                              "synthetic")
    assert found == pytest.approx(0.0, abs=1e-12)
    assert when <= 0


@pytest.mark.parametrize("direction", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("edge", list(EDGES))
def test_measured_excursion_output_off_its_rail(edge, direction):
    for factor, fails in ((PAST, True), (INSIDE, False)):
        time, vin, vout = synthetic_step(edge)
        vout[time < -2e-12] += direction * factor * RAIL_FRACTION * VDD
        if fails:
            with pytest.raises(WaveformError, match="^synthetic: output is not at .* before"):
                waveform.measured_excursion(time, vin, vout, edge, VDD, "synthetic")
        else:
            found, _ = waveform.measured_excursion(time, vin, vout, edge, VDD, "synthetic")
            assert found == pytest.approx(BUMP_VDD, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", list(EDGES))
def test_measured_excursion_input_short_of_its_level(edge):
    toward_middle = -1 if EDGES[edge][0] == "rise" else 1
    for factor, fails in ((PAST, True), (INSIDE, False)):
        time, vin, vout = synthetic_step(edge)
        vin[-1] += toward_middle * factor * RAIL_FRACTION * VDD
        if fails:
            with pytest.raises(WaveformError, match="^synthetic: input ends at"):
                waveform.measured_excursion(time, vin, vout, edge, VDD, "synthetic")
        else:
            found, _ = waveform.measured_excursion(time, vin, vout, edge, VDD, "synthetic")
            assert found == pytest.approx(BUMP_VDD, rel=1e-9, abs=0)


def test_measured_excursion_without_samples_before_the_edge():
    time, vin, vout = synthetic_step("fall")
    later = time >= -EDGE_S
    with pytest.raises(WaveformError, match="no sample before the input edge"):
        waveform.measured_excursion(time[later], vin[later], vout[later], "fall", VDD, "synthetic")


def step_rows():
    time, vin, vout = synthetic_step("fall")
    return np.column_stack([time + waveform.model_zero(), vin, vout]).tolist()


def flat_time(rows):
    rows[11][0] = rows[10][0]
    return rows


def with_value(row, column, value):
    def change(rows):
        rows[row][column] = value
        return rows
    return change


TABLE_GARBLES = {
    "empty": (lambda rows: [], "not at least two rows"),
    "one_row": (lambda rows: rows[:1], "not at least two rows"),
    "2_columns": (lambda rows: [row[:2] for row in rows], "not at least two rows"),
    "4_columns": (lambda rows: [row + [0.0] for row in rows], "not at least two rows"),
    "short_row": (lambda rows: rows[:10] + [rows[10][:2]] + rows[11:], "not a table of numbers"),
    "not_a_number": (with_value(10, 2, "0.7.1"), "not a table of numbers"),
    "none": (with_value(10, 1, None), "a value is not finite"),
    "nan": (with_value(10, 2, math.nan), "a value is not finite"),
    "infinite": (with_value(20, 0, math.inf), "a value is not finite"),
    "time_flat": (flat_time, "time does not rise"),
    "time_reversed": (lambda rows: rows[::-1], "time does not rise"),
}


@pytest.mark.parametrize("garble", list(TABLE_GARBLES))
def test_step_table_garbled(garble):
    change, message = TABLE_GARBLES[garble]
    with pytest.raises(WaveformError, match=f"^step.sp step_0: {message}"):
        waveform.step_table(change(step_rows()), "step.sp step_0")


def step_result(loads_ff):
    count = len(EDGES) * len(loads_ff)
    return {"vectors": {f"step_{index}": step_rows() for index in range(count)}}


def test_read_step_time_from_the_model_zero():
    found = waveform.read_step(step_result((1.0, 2.0)), "step.sp", (1.0, 2.0))
    assert list(found) == [("fall", 1.0), ("fall", 2.0), ("rise", 1.0), ("rise", 2.0)]
    time, vin, vout, where = found["rise", 2.0]
    assert np.allclose(time, STEP_TIME, rtol=0, atol=1e-20)
    assert where == "step.sp step_3 (rise output, CL 2 fF)"


@pytest.mark.parametrize("missing", ["step_0", "step_3"])
def test_read_step_missing_waveform(missing):
    result = step_result((1.0, 2.0))
    del result["vectors"][missing]
    edge, load = {"step_0": ("fall", 1), "step_3": ("rise", 2)}[missing]
    with pytest.raises(WaveformError, match=rf"^step.sp {missing} \({edge} output, CL {load} fF\): "
                                            "waveform is missing$"):
        waveform.read_step(result, "step.sp", (1.0, 2.0))


def test_read_step_garbled_waveform():
    result = step_result((1.0,))
    result["vectors"]["step_1"][5][0] = math.nan
    with pytest.raises(WaveformError, match=r"^step.sp step_1 \(rise output, CL 1 fF\): a value"):
        waveform.read_step(result, "step.sp", (1.0,))


# FITS
COUT_F, CGD_F, ROUT_OHM = 0.32e-15, 0.114e-15, 8e3
FIT_FRACTION = 1e-3
FIT_TIME = np.arange(-2e-12, 30e-12 + 1e-15, 0.02e-12)


@pytest.mark.parametrize("edge", list(EDGES))
def test_fit_cout_recovers_cout(edge):
    peaks = {load * 1e-15: waveform.model_excursion(
        *waveform.coefficients(ROUT_OHM, COUT_F, CGD_F, load * 1e-15), edge)[0]
        for load in waveform.TRAINING_LOADS_FF}
    assert all(peak > 0 for peak in peaks.values())
    assert waveform.fit_cout(peaks, CGD_F, edge) == pytest.approx(COUT_F, rel=FIT_FRACTION, abs=0)


@pytest.mark.parametrize("edge", list(EDGES))
def test_fit_rout_recovers_rout(edge):
    waves = {}
    for load in waveform.TRAINING_LOADS_FF:
        coefficients = waveform.coefficients(ROUT_OHM, COUT_F, CGD_F, load * 1e-15)
        start = EDGES[edge][1]
        level = np.where(FIT_TIME < 0, start, waveform.output(FIT_TIME, *coefficients, edge))
        waves[load * 1e-15] = (FIT_TIME, level)
    assert waveform.fit_rout(waves, COUT_F, CGD_F, edge) == pytest.approx(ROUT_OHM,
                                                                          rel=FIT_FRACTION, abs=0)


@pytest.mark.parametrize("edge", list(EDGES))
@pytest.mark.parametrize("cx", [0.04e-15, -0.08e-15], ids=["positive", "negative"])
def test_fit_cx_recovers_cx(edge, cx):
    peaks = {load * 1e-15: waveform.model_excursion(
        *waveform.derived_coefficients(5e3, cx, CGD_F, load * 1e-15), edge)[0]
        for load in waveform.TRAINING_LOADS_FF}
    assert waveform.fit_cx(peaks, CGD_F, edge) == pytest.approx(cx, rel=0, abs=1e-4 * CGD_F)


def test_fit_cx_needs_loads_and_an_inner_least():
    with pytest.raises(WaveformError, match="Cx of the derived form needs at least two loads"):
        waveform.fit_cx({1e-15: 0.1}, CGD_F, "fall")
    # peaks this small want a Cx beyond the largest searched
    with pytest.raises(WaveformError, match="Cx of the derived form fits best at its search bound"):
        waveform.fit_cx({1e-15: 1e-4, 2e-15: 1e-4}, CGD_F, "fall")


def test_fits_need_loads():
    with pytest.raises(WaveformError, match="at least two loads"):
        waveform.fit_cout({1e-15: 0.1}, CGD_F, "fall")
    with pytest.raises(WaveformError, match="at least two loads"):
        waveform.fit_cout({}, CGD_F, "fall")
    with pytest.raises(WaveformError, match="at least one load"):
        waveform.fit_rout({}, COUT_F, CGD_F, "fall")


def test_fits_at_their_search_bound_fail():
    # no overshoot at any load: every Cout small enough to give none fits, down to the bound
    with pytest.raises(WaveformError, match="Cout of \\(19\\) fits best at its search bound"):
        waveform.fit_cout({1e-15: 0.0, 2e-15: 0.0}, CGD_F, "fall")
    # an output that never leaves its rail wants an Rout beyond the largest searched
    time = np.linspace(0, 30e-12, 301)
    with pytest.raises(WaveformError, match="Rout of \\(19\\) fits best at its search bound"):
        waveform.fit_rout({2e-15: (time, np.ones_like(time))}, COUT_F, CGD_F, "fall")


# WORST AND THE LIMIT
@pytest.mark.parametrize("values, index", [
    ([1.0, 2.5], 1), ([2.5, 1.0], 0), ([1.0, -2.5], 1), ([-2.5, 1.0], 0),
    ([2.0, -1.0, 0.5], 0), ([0.5, 2.0, -3.0], 2),
    ([2.0, 2.0], 0), ([-2.0, 2.0], 0), ([2.0, -2.0], 0), ([1.0, -2.0, 2.0], 1),
], ids=["rising", "falling", "negative_last", "negative_first", "first_of_three",
        "negative_of_three", "tie", "tie_negative_first", "tie_negative_last", "tie_after_smaller"])
def test_worst(values, index):
    rows = [{"error": value, "row": row} for row, value in enumerate(values)]
    assert waveform.worst(rows, "error")["row"] == index


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0], [-math.inf]],
                         ids=["empty", "nan", "infinite", "negative_infinite"])
def test_worst_bad_rows(values):
    with pytest.raises(WaveformError):
        waveform.worst([{"error": value} for value in values], "error")


def test_limit_matches_the_spec_row():
    signoff = tomllib.loads((ROOT / "signoff" / "tocsin.toml").read_text())
    rows = [row for row in signoff["spec"] if row["name"] == "overshoot_peak"]
    assert len(rows) == 1
    assert waveform.OVERSHOOT_LIMIT_PCT_VDD == rows[0]["max"]


# LOAD LISTS
def test_load_lists(kit):
    training, held_out = waveform.TRAINING_LOADS_FF, waveform.HELD_OUT_LOADS_FF
    assert not set(training) & set(held_out)
    _, grid = read_header(kit.header_file).indices["delay_template_7x7"]
    assert (min(grid), max(grid)) == (0.72, 46.08)
    assert (min(held_out), max(held_out)) == (min(grid), max(grid))
    for load in held_out:
        between = any(low < load < high for low, high in zip(training, training[1:]))
        assert between or load < min(training) or load > max(training), load
    assert any(load < min(training) for load in held_out)
    assert any(load > max(training) for load in held_out)


# COMMITTED MODELS
MODELS = ROOT / "models" / "tt"
LIBRARY_CELLS = {path.stem for path in (ROOT / "lib" / "tt").glob("*.lib")}
# every model file but the corner's device fit and sizing laws is a cell's
CELL_MODELS = sorted(path.stem for path in MODELS.glob("*.json")
                     if path.stem not in ("alpha", "sizing"))


def test_committed_cell_models():
    assert set(CELL_MODELS) == set(CELLS)
    assert LIBRARY_CELLS and LIBRARY_CELLS <= set(CELL_MODELS)


@pytest.mark.parametrize("cell", CELL_MODELS)
def test_committed_model(cell):
    model = json.loads((MODELS / f"{cell}.json").read_text())
    assert model["cell"] == cell
    assert {"cgd", "waveform"} <= set(model)
    assert set(waveform.CGD_CLAMPS) <= set(model["cgd"])
    entry = model["waveform"]
    assert entry["limit_pct_vdd"] == waveform.OVERSHOOT_LIMIT_PCT_VDD
    for edge in EDGES:
        assert {"cgd_fF", "cx_fF", "r_ohm", "k", "b_per_ps", "held_out", "printed"} <= set(entry[edge])
        assert [row["load_fF"] for row in entry[edge]["held_out"]] == list(HELD_OUT_LOADS)
        assert {"rout_ohm", "cout_fF", "held_out"} <= set(entry[edge]["printed"])
    # the stored k and b at the reference load follow from the stored Cgd, Cx and R
    for edge in EDGES:
        fitted = entry[edge]
        _, b, k = waveform.derived_coefficients(fitted["r_ohm"], fitted["cx_fF"] * 1e-15,
                                                fitted["cgd_fF"] * 1e-15,
                                                entry["reference_load_fF"] * 1e-15)
        # six significant digits kept
        assert (fitted["b_per_ps"], fitted["k"]) == (pytest.approx(b * 1e-12, rel=5e-6, abs=0),
                                                     pytest.approx(k, rel=5e-6, abs=0))


HELD_OUT_LOADS = waveform.HELD_OUT_LOADS_FF


# One line of release:waveform names every stage whose printed (19) misses, with its error
def test_printed_misses_are_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    rows = [line for line in pending.splitlines() if line.startswith("release:waveform ")]
    assert len(rows) == 1
    for cell in CELL_MODELS:
        model = json.loads((MODELS / f"{cell}.json").read_text())
        for edge in EDGES:
            worst = model["waveform"][edge]["printed"]["held_out_worst"]
            if abs(worst["error_pct_vdd"]) > waveform.OVERSHOOT_LIMIT_PCT_VDD:
                short = cell.split("_")[0]
                assert f"{short} {edge} {worst['error_pct_vdd']:+.2f}%" in rows[0], (cell, edge)
