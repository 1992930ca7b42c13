import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from test_grid_point import run_with_fault
from tocsin.kit import OutputStage
from tocsin.spice import Deck, Runner, render
from tocsin.stage import buffer, triode
from tocsin.stage.triode import VOLTAGE_TOLERANCE_V, ZERO_FRACTION, TriodeError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
OHM = 2000.0
PMOS_OHM = 3000.0

# the plan at 0.7 V: -0.35 V to 0.7 V in 7 mV steps, 151 points with 0 V at index 50
POINTS = 151
ZERO = 50
LOW_V, STEP_V = -0.35, 0.007


# SYNTHETIC TABLES
def table_rows(current=lambda volts: volts / OHM):
    """Swept source, V and I on the planned points, as the deck writes them."""
    voltage = LOW_V + STEP_V * np.arange(POINTS)
    return np.column_stack([voltage, voltage, current(voltage)]).tolist()


def test_sweep_plan():
    assert triode.sweep(VDD) == pytest.approx({"low": LOW_V, "high": VDD, "step": STEP_V,
                                               "points": POINTS}, rel=1e-12, abs=0)
    rows = table_rows()
    assert rows[ZERO][1] == pytest.approx(0.0, abs=1e-15)
    assert rows[-1][1] == pytest.approx(VDD, rel=1e-12, abs=0)


def test_holding_table_swept_down():
    """The PMOS deck sweeps its drain source down, so a falling swept column is in order."""
    rows = [[VDD - row[1], row[1], row[2]] for row in table_rows()]
    voltage, _ = triode.holding_table(rows, VDD, "held.sp holding_p")
    assert voltage[ZERO] == 0.0


def test_holding_table_good():
    rows = table_rows()
    voltage, current = triode.holding_table(rows, VDD, "held.sp holding_n")
    assert len(voltage) == len(current) == POINTS
    assert voltage[ZERO] == 0.0
    assert np.allclose(voltage, np.array(rows)[:, 1], rtol=0, atol=1e-15)
    assert np.array_equal(current, np.array(rows)[:, 2])


def with_value(row, column, value):
    def change(rows):
        rows[row][column] = value
        return rows
    return change


def offset_value(row, column, offset):
    def change(rows):
        rows[row][column] += offset
        return rows
    return change


def copied_value(row, column, source, offset=0.0):
    """The value of another row, moved by an offset, written into one row."""
    def change(rows):
        rows[row][column] = rows[source][column] + offset
        return rows
    return change


def swapped_rows(first, second, column):
    def change(rows):
        rows[first][column], rows[second][column] = rows[second][column], rows[first][column]
        return rows
    return change


def without_row(row):
    def change(rows):
        del rows[row]
        return rows
    return change


def with_row(rows):
    return rows[:100] + [list(rows[100])] + rows[100:]


# the largest current is 0.7 V / 2 kohm at the top end
ZERO_LIMIT_A = ZERO_FRACTION * VDD / OHM
PAST, INSIDE = 1.01, 0.99

GARBLES = {
    "150_points": (without_row(100), "150 points, not 151"),
    "152_points": (with_row, "152 points, not 151"),
    "empty": (lambda rows: [], "not 3 columns"),
    "2_columns": (lambda rows: [row[:2] for row in rows], "not 3 columns"),
    "4_columns": (lambda rows: [row + [0.0] for row in rows], "not 3 columns"),
    "short_row": (lambda rows: rows[:10] + [rows[10][:2]] + rows[11:], "not a table of numbers"),
    "not_a_number": (with_value(10, 2, "1.2.3"), "not a table of numbers"),
    "nan": (with_value(10, 2, math.nan), "a value is not finite"),
    "infinite": (with_value(120, 1, math.inf), "a value is not finite"),
    "voltage_flat": (copied_value(100, 1, 99), "voltage does not rise"),
    "voltage_swapped": (swapped_rows(100, 101, 1), "voltage does not rise"),
    "voltage_reversed": (lambda rows: rows[::-1], "voltage does not rise"),
    "low_end_under": (offset_value(0, 1, -PAST * VOLTAGE_TOLERANCE_V), "sweep runs"),
    "low_end_over": (offset_value(0, 1, PAST * VOLTAGE_TOLERANCE_V), "sweep runs"),
    "high_end_under": (offset_value(-1, 1, -PAST * VOLTAGE_TOLERANCE_V), "sweep runs"),
    "high_end_over": (offset_value(-1, 1, PAST * VOLTAGE_TOLERANCE_V), "sweep runs"),
    "zero_point_under": (offset_value(ZERO, 1, -PAST * VOLTAGE_TOLERANCE_V), "no point at 0 V"),
    "zero_point_over": (offset_value(ZERO, 1, PAST * VOLTAGE_TOLERANCE_V), "no point at 0 V"),
    "zero_current_over": (with_value(ZERO, 2, PAST * ZERO_LIMIT_A), "current at 0 V is"),
    "zero_current_under": (with_value(ZERO, 2, -PAST * ZERO_LIMIT_A), "current at 0 V is"),
    "current_flat_first": (copied_value(1, 2, 0), "current does not rise with voltage at -0.343 V"),
    "current_flat": (copied_value(100, 2, 99), "current does not rise with voltage at 0.35 V"),
    "current_flat_last": (copied_value(150, 2, 149), "current does not rise with voltage at 0.7 V"),
    "current_falling": (copied_value(100, 2, 99, -1e-12),
                        "current does not rise with voltage at 0.35 V"),
    "current_swapped": (swapped_rows(30, 31, 2),
                        "current does not rise with voltage at -0.133 V"),
    "swept_swapped": (swapped_rows(70, 71, 0), "swept source is not in sweep order"),
    "swept_flat": (copied_value(70, 0, 69), "swept source is not in sweep order"),
}

INSIDES = {
    "voltage_rising": copied_value(100, 1, 99, 1e-9),
    "low_end_under": offset_value(0, 1, -INSIDE * VOLTAGE_TOLERANCE_V),
    "low_end_over": offset_value(0, 1, INSIDE * VOLTAGE_TOLERANCE_V),
    "high_end_under": offset_value(-1, 1, -INSIDE * VOLTAGE_TOLERANCE_V),
    "high_end_over": offset_value(-1, 1, INSIDE * VOLTAGE_TOLERANCE_V),
    "zero_point_under": offset_value(ZERO, 1, -INSIDE * VOLTAGE_TOLERANCE_V),
    "zero_point_over": offset_value(ZERO, 1, INSIDE * VOLTAGE_TOLERANCE_V),
    "zero_current_over": with_value(ZERO, 2, INSIDE * ZERO_LIMIT_A),
    "zero_current_under": with_value(ZERO, 2, -INSIDE * ZERO_LIMIT_A),
    "current_rising": copied_value(100, 2, 99, 1e-12),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_holding_table_garbled(garble):
    change, message = GARBLES[garble]
    with pytest.raises(TriodeError, match=rf"^held\.sp holding_n: {message}"):
        triode.holding_table(change(table_rows()), VDD, "held.sp holding_n")


@pytest.mark.parametrize("inside", list(INSIDES))
def test_holding_table_just_inside(inside):
    rows = INSIDES[inside](table_rows())
    voltage, current = triode.holding_table(rows, VDD, "held.sp holding_n")
    assert voltage[ZERO] == 0.0
    assert np.array_equal(current, np.array(rows)[:, 2])


# RON AT THE ORIGIN
def test_ron_of_a_linear_table():
    voltage, current = triode.holding_table(table_rows(), VDD, "linear")
    assert triode.ron_at_origin(voltage, current) == pytest.approx(OHM, rel=1e-12, abs=0)


# I = g V + c V^2 with c = g per volt: dI/dV stays positive down to -0.35 V, and the slope from
# 0 V to the next point alone is 1 / (g + 7 mV c), 0.7% under 1/g
SQUARE_PER_V = 1.0


def test_ron_of_a_quadratic_table():
    conductance = 1 / OHM
    rows = table_rows(lambda volts: conductance * volts * (1 + SQUARE_PER_V * volts))
    voltage, current = triode.holding_table(rows, VDD, "quadratic")
    one_sided = (voltage[ZERO + 1] - voltage[ZERO]) / (current[ZERO + 1] - current[ZERO])
    assert one_sided == pytest.approx(OHM / (1 + SQUARE_PER_V * STEP_V), rel=1e-9, abs=0)
    assert triode.ron_at_origin(voltage, current) == pytest.approx(OHM, rel=1e-9, abs=0)


@pytest.mark.parametrize("voltage", [[0.0, 0.1, 0.2], [-0.2, -0.1, 0.0]],
                         ids=["first", "last"])
def test_ron_zero_at_an_end(voltage):
    with pytest.raises(TriodeError, match="0 V is at an end of the sweep"):
        triode.ron_at_origin(np.array(voltage), np.array(voltage) / OHM)


def test_ron_without_a_zero_point():
    """holding_table sets the point within the tolerance to exactly 0 V ahead of ron_at_origin."""
    voltage = np.array([-0.1, 1e-9, 0.1])
    with pytest.raises(TriodeError, match="no point at exactly 0 V"):
        triode.ron_at_origin(voltage, voltage / OHM)


# (15) AND (16)
KL = "kl_A_per_V_1_plus_half_alpha"
ALPHA = {"nfin": 1, "devices": {
    "nmos_rvt": {"vth_V": 0.30, "alpha": 1.2, KL: 3e-4},
    "pmos_rvt": {"vth_V": 0.25, "alpha": 1.6, KL: 2e-4},
}}
STAGE = OutputStage(cell=DFF, output="QN", driver="", nfin_n=2, nfin_p=5)

# 1 / (2 x 3e-4 x 0.4^0.6) = 1 / (6e-4 x 0.577080) and 1 / (5 x 2e-4 x 0.45^0.8) =
# 1 / (1e-3 x 0.527922). Swapping the devices' parameters or fins gives 1155.24 and 4735.55 ohm
# instead.
HAND_RON = {"nmos": 2888.10, "pmos": 1894.22}


def test_analytic_ron_hand_calculation():
    found = triode.analytic_ron(ALPHA, STAGE, VDD)
    assert found == pytest.approx(HAND_RON, rel=1e-5, abs=0)


def test_analytic_ron_fin_scaling():
    base = triode.analytic_ron(ALPHA, STAGE, VDD)
    wider = triode.analytic_ron(ALPHA, dataclasses.replace(STAGE, nfin_n=6, nfin_p=5), VDD)
    assert wider["nmos"] == pytest.approx(base["nmos"] / 3, rel=1e-12, abs=0)
    assert wider["pmos"] == pytest.approx(base["pmos"], rel=1e-12, abs=0)
    per_two_fins = dict(ALPHA, nfin=2)
    assert triode.analytic_ron(per_two_fins, STAGE, VDD) == pytest.approx(
        {which: 2 * value for which, value in base.items()}, rel=1e-12, abs=0)


def test_analytic_ron_of_the_committed_model():
    """(15) and (16) from the committed alpha-power fit give the committed 3-fin figures."""
    alpha = json.loads((ROOT / "models" / "tt" / "alpha.json").read_text())
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    stage = OutputStage(cell=DFF, output="QN", driver="", nfin_n=3, nfin_p=3)
    found = triode.analytic_ron(alpha, stage, VDD)
    assert model["ron"]["analytic"] == pytest.approx(
        {"ron_n_ohm": found["nmos"], "ron_p_ohm": found["pmos"]}, rel=1e-5, abs=0)


@pytest.mark.parametrize("offset_v, fails", [(-1e-6, True), (0.0, True), (1e-6, False)])
@pytest.mark.parametrize("model, equation", [("nmos_rvt", 15), ("pmos_rvt", 16)])
def test_analytic_ron_vdd_against_vth(model, equation, offset_v, fails):
    alpha = copy.deepcopy(ALPHA)
    alpha["devices"][model]["vth_V"] = 0.5
    vdd = 0.5 + offset_v
    if fails:
        with pytest.raises(TriodeError, match=rf"^\({equation}\) has no value: VDD"):
            triode.analytic_ron(alpha, STAGE, vdd)
    else:
        assert triode.analytic_ron(alpha, STAGE, vdd)["nmos" if equation == 15 else "pmos"] > 0


def without_key(model, key):
    def change(alpha):
        del alpha["devices"][model][key]
    return change


def with_parameter(model, key, value):
    def change(alpha):
        alpha["devices"][model][key] = value
    return change


DAMAGES = {
    **{f"{model}_{key}": (without_key(model, key), f"'{key}' for {model}")
       for model in ("nmos_rvt", "pmos_rvt") for key in triode.ANALYTIC_KEYS},
    "no_nfin": (lambda alpha: alpha.pop("nfin"), "'nfin' for nmos_rvt"),
    "no_pmos": (lambda alpha: alpha["devices"].pop("pmos_rvt"), "'pmos_rvt' for pmos_rvt"),
    "no_devices": (lambda alpha: alpha.pop("devices"), "'devices' for nmos_rvt"),
    "text_alpha": (with_parameter("pmos_rvt", "alpha", "1.6a"), "1.6a.* for pmos_rvt"),
    "none_kl": (with_parameter("nmos_rvt", KL, None), "for nmos_rvt"),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_analytic_ron_damaged_model(damage):
    change, message = DAMAGES[damage]
    alpha = copy.deepcopy(ALPHA)
    change(alpha)
    with pytest.raises(TriodeError, match=f"^alpha-power model lacks .*{message}$"):
        triode.analytic_ron(alpha, STAGE, VDD)


def test_analytic_ron_zero_fins():
    alpha = copy.deepcopy(ALPHA)
    alpha["nfin"] = 0
    with pytest.raises(TriodeError, match="^alpha-power model was fitted on 0 fins$"):
        triode.analytic_ron(alpha, STAGE, VDD)


# HOLDING MODEL
def resistor_result():
    return {"vectors": {"holding_n": table_rows(),
                        "holding_p": table_rows(lambda volts: volts / PMOS_OHM)}}


def test_holding_model_of_resistors():
    found = triode.holding_model(resistor_result(), "held.sp", STAGE, ALPHA, VDD)
    ron = found["ron"]
    assert ron["simulated"] == pytest.approx({"ron_n_ohm": OHM, "ron_p_ohm": PMOS_OHM}, rel=1e-12,
                                             abs=0)
    assert ron["analytic"] == pytest.approx({"ron_n_ohm": HAND_RON["nmos"],
                                             "ron_p_ohm": HAND_RON["pmos"]}, rel=1e-5, abs=0)
    assert ron["error"] == pytest.approx({"ron_n_ohm": HAND_RON["nmos"] / OHM - 1,
                                          "ron_p_ohm": HAND_RON["pmos"] / PMOS_OHM - 1},
                                         rel=1e-5, abs=0)
    tables = found["holding"]
    assert set(tables) == {"nmos", "pmos"}
    # the point at 0 V reads a current of order 1e-20 A, so the tables take an absolute floor
    assert np.array(tables["nmos"]["id_A"]) == pytest.approx(
        np.array(tables["nmos"]["vds_V"]) / OHM, rel=1e-12, abs=1e-15)
    assert np.array(tables["pmos"]["isd_A"]) == pytest.approx(
        np.array(tables["pmos"]["vsd_V"]) / PMOS_OHM, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("name", ["holding_n", "holding_p"])
def test_holding_model_missing_sweep(name):
    result = resistor_result()
    del result["vectors"][name]
    with pytest.raises(TriodeError, match=f"^held.sp {name}: sweep is missing$"):
        triode.holding_model(result, "held.sp", STAGE, ALPHA, VDD)


# NGSPICE
RESISTOR_LINES = "rn dn 0 2k\nrp vdd dp 3k"
HAND_FRACTION = 1e-6
# The central difference lies within 0.02% of .tf on both devices, and a one-sided slope
# 0.40% (NMOS) and 0.57% (PMOS) above it
SMALL_SIGNAL_FRACTION = 0.001


def small_signal_deck(corner, stage, held):
    """.tf at Vds = 0 on the device lines of the rendered triode deck."""
    devices = re.findall(r"^N[12] .*$", held.text, re.MULTILINE)
    assert len(devices) == 2, held.text
    text = render(CASES / "triode_small_signal.sp", cell=stage.cell, corner=corner.name,
                  models=corner.models, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                  devices="\n".join(devices))
    return Deck(f"{corner.name}/triode_small_signal/{stage.cell}", text,
                includes=(corner.models,), measures=("ron_n", "ron_p"))


@pytest.fixture(scope="module")
def triode_runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    stage, decks = buffer.buffer_decks(kit, tt_corner, DFF)
    held = decks[3]
    assert held.name == f"tt/device_triode/{DFF}"
    resistors = triode.triode_deck(tt_corner, stage, RESISTOR_LINES)
    resistors.name += "_resistors"
    small = small_signal_deck(tt_corner, stage, held)
    runner = Runner(tmp_path_factory.mktemp("triode"), kit.osdi, jobs=min(3, spice_share),
                    progress=False, cache=deck_cache)
    results = runner.run([held, resistors, small], label="triode")
    return {"stage": stage, "held": (held, results[0]), "resistors": (resistors, results[1]),
            "small_signal": (small, results[2])}


@pytest.mark.xdist_group("triode_runs")
@pytest.mark.spice
def test_triode_deck_resistors(triode_runs, tt_corner):
    deck, result = triode_runs["resistors"]
    found = triode.holding_model(result, deck.path, triode_runs["stage"], ALPHA, tt_corner.vdd)
    assert found["ron"]["simulated"] == pytest.approx({"ron_n_ohm": OHM, "ron_p_ohm": PMOS_OHM},
                                                      rel=HAND_FRACTION, abs=0)
    for which, volts, amps, ohm in (("nmos", "vds_V", "id_A", OHM),
                                    ("pmos", "vsd_V", "isd_A", PMOS_OHM)):
        table = found["holding"][which]
        voltage = np.array(table[volts])
        assert len(voltage) == POINTS
        assert voltage == pytest.approx(LOW_V + STEP_V * np.arange(POINTS), abs=1e-12)
        assert np.array(table[amps]) == pytest.approx(voltage / ohm, rel=HAND_FRACTION,
                                                      abs=1e-12), which


@pytest.mark.xdist_group("triode_runs")
@pytest.mark.spice
@pytest.mark.parametrize("which", ["nmos", "pmos"])
def test_ron_against_small_signal(triode_runs, tt_corner, which):
    deck, result = triode_runs["held"]
    found = triode.holding_model(result, deck.path, triode_runs["stage"], ALPHA, tt_corner.vdd)
    simulated = found["ron"]["simulated"][f"ron_{which[0]}_ohm"]
    small = triode_runs["small_signal"][1]["measures"][f"ron_{which[0]}"]
    error = simulated / small - 1
    print(f"RON {which}: holding table {simulated:.2f} ohm, .tf {small:.2f} ohm, {error:+.5f}")
    assert abs(error) <= SMALL_SIGNAL_FRACTION, f"RON {which} {error:+.4f} from .tf"


@pytest.mark.xdist_group("triode_runs")
@pytest.mark.spice
def test_real_holding_tables(triode_runs, tt_corner):
    stage = triode_runs["stage"]
    assert (stage.nfin_n, stage.nfin_p) == (3, 3)
    deck, result = triode_runs["held"]
    found = triode.holding_model(result, deck.path, stage, ALPHA, tt_corner.vdd)
    for which, (_, volts, amps) in triode.DEVICES.items():
        voltage = np.array(found["holding"][which][volts])
        current = np.array(found["holding"][which][amps])
        assert len(voltage) == POINTS and voltage[ZERO] == 0.0
        assert np.all(np.diff(current) > 0), which
        assert np.all(np.sign(current[voltage != 0]) == np.sign(voltage[voltage != 0])), which


def swapped_current(rows):
    rows = copy.deepcopy(rows)
    rows[100][2], rows[101][2] = rows[101][2], rows[100][2]
    return rows


def without_zero_row(rows):
    return [row for row in rows if abs(row[1]) > VOLTAGE_TOLERANCE_V]


@pytest.mark.xdist_group("triode_runs")
@pytest.mark.spice
@pytest.mark.parametrize("name", ["holding_n", "holding_p"])
@pytest.mark.parametrize("garble, message", [
    (swapped_current, "current does not rise with voltage at 0.357 V"),
    (without_zero_row, "150 points, not 151"),
], ids=["swapped_current", "no_zero_row"])
def test_real_holding_table_garbled(triode_runs, tt_corner, name, garble, message):
    deck, result = triode_runs["held"]
    result = copy.deepcopy(result)
    result["vectors"][name] = garble(result["vectors"][name])
    with pytest.raises(TriodeError, match=f"^{re.escape(str(deck.path))} {name}: {message}"):
        triode.holding_model(result, deck.path, triode_runs["stage"], ALPHA, tt_corner.vdd)


# PLANTED FAULT
QUADRATIC = "tests/test_triode.py::test_ron_of_a_quadratic_table"
SMALL_SIGNAL = "tests/test_triode.py::test_ron_against_small_signal"

CAUGHT = {QUADRATIC, f"{SMALL_SIGNAL}[nmos]", f"{SMALL_SIGNAL}[pmos]"}


@pytest.mark.xdist_group("triode_runs")
@pytest.mark.spice
def test_one_sided_ron_fault_caught(tmp_path):
    failed, output = run_with_fault("ron_one_sided.patch", [QUADRATIC, SMALL_SIGNAL], tmp_path)
    assert failed == CAUGHT, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(CAUGHT), output[-3000:]
