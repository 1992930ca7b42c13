import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_buffer import alpha_model, renamed
from test_grid_point import run_with_fault
from tocsin.corners import Corner
from tocsin.kit import OutputStage, trace_output_stage, write_probed_netlist
from tocsin.spice import Deck, Runner
from tocsin.stage import buffer, sizing
from tocsin.stage.buffer import BufferError
from tocsin.stage.sizing import LAWS, SizingError

ROOT = Path(__file__).resolve().parent.parent
ALPHA_MODEL = ROOT / "models" / "tt" / "alpha.json"

# k of the kit's inverters, 1 to 39 fins over the 3 of the minimum
KIT_KS = tuple(nfin / 3 for nfin in (1, 2, 3, 6, 9, 12, 15, 18, 24, 33, 39))
ROUT0_OHM = 36390.0
FIT_FRACTION = 1e-6


# LAWS
# Rout0 36 kohm at k = 4, where sqrt(k) = 2:
#   (10) 36000 / 4 = 9000, a takes no part
#   (12) a = 0.5: 36000 / (4 + 0.5 x 2) = 36000 / 5 = 7200
#   (13) a = 2.25: 36000 / sqrt(16 + 2.25 x 4) = 36000 / sqrt(25) = 7200
#   (14) a = ln 2 / 4: 36000 / 4 x exp(ln 2) = 9000 x 2 = 18000
@pytest.mark.parametrize("law, a, hand_ohm", [
    ("10", 0.5, 9000.0), ("12", 0.5, 7200.0), ("13", 2.25, 7200.0),
    ("14", math.log(2) / 4, 18000.0),
])
def test_law_hand_calculation(law, a, hand_ohm):
    assert float(sizing.law_value(law, 4.0, 36000.0, a)) == pytest.approx(hand_ohm, rel=1e-12, abs=0)


@pytest.mark.parametrize("law", ["11", "12a", 12, ""])
def test_unknown_law(law):
    with pytest.raises(SizingError, match="no sizing law"):
        sizing.law_value(law, 4.0, 36000.0, 0.5)
    with pytest.raises(SizingError, match="no sizing law"):
        sizing.fit_law(law, KIT_KS, sizing.law_value("10", KIT_KS, ROUT0_OHM))


def test_a_floor():
    """(12) needs a > -sqrt(k) and (13) a > -k at the least k, which is 1/3 here."""
    assert sizing.a_floor("12", KIT_KS) == pytest.approx(-math.sqrt(1 / 3), rel=1e-12, abs=0)
    assert sizing.a_floor("13", KIT_KS) == pytest.approx(-1 / 3, rel=1e-12, abs=0)
    assert sizing.a_floor("14", KIT_KS) == -math.inf
    assert sizing.a_floor("10", KIT_KS) == -math.inf


def test_kit_inverter_ks(kit):
    ks = [trace_output_stage(kit.cdl_netlist, cell).k for cell in sizing.INVERTERS]
    assert ks == pytest.approx(KIT_KS, rel=1e-12, abs=0)


# FITS
# Floors at the kit's k are -0.577 for (12) and -0.333 for (13)
@pytest.mark.parametrize("law, a", [("12", 0.4), ("12", -0.3), ("13", 0.8), ("13", -0.2),
                                    ("14", 0.03), ("14", -0.02)])
def test_fit_recovers_known_law(law, a):
    assert a > sizing.a_floor(law, KIT_KS)
    routs = sizing.law_value(law, KIT_KS, ROUT0_OHM, a)
    fit = sizing.fit_law(law, KIT_KS, routs)
    assert fit["rout0_ohm"] == pytest.approx(ROUT0_OHM, rel=FIT_FRACTION, abs=0)
    assert fit["a"] == pytest.approx(a, rel=FIT_FRACTION, abs=0)
    assert max(abs(error) for error in sizing.errors(law, fit, KIT_KS, routs)) < FIT_FRACTION


def test_fit_recovers_inverse_law():
    fit = sizing.fit_law("10", KIT_KS, sizing.law_value("10", KIT_KS, ROUT0_OHM))
    assert fit["rout0_ohm"] == pytest.approx(ROUT0_OHM, rel=FIT_FRACTION, abs=0)
    assert fit["a"] is None


def test_inverse_law_fit_hand_calculation():
    """k Rout of 100, 200 and 100 ohm gives x = 1 / (k Rout) of 0.01, 0.005 and 0.01. The
    relative residual is least at Rout0 = sum x / sum x^2 = 0.025 / 0.000225 = 111.11 ohm, where
    an absolute one would give 400 / 3 = 133.33 ohm."""
    fit = sizing.fit_law("10", [1.0, 2.0, 4.0], [100.0, 100.0, 25.0])
    assert fit["rout0_ohm"] == pytest.approx(0.025 / 0.000225, rel=1e-12, abs=0)


def test_errors_hand_calculation():
    """Rout0 36 kohm by (10) at k = 1, 2, 4 is 36, 18 and 9 kohm, against 40, 18 and 8 kohm."""
    found = sizing.errors("10", {"rout0_ohm": 36000.0, "a": None}, [1.0, 2.0, 4.0],
                          [40000.0, 18000.0, 8000.0])
    assert found == pytest.approx([-0.1, 0.0, 0.125], abs=1e-12)


# GARBLED FIT INPUT
def inverse_points(count=5):
    ks = list(KIT_KS[:count])
    return ks, [ROUT0_OHM / k for k in ks]


@pytest.mark.parametrize("law", list(LAWS))
def test_fit_point_limit(law):
    ks, routs = inverse_points(sizing.MIN_POINTS)
    assert sizing.fit_law(law, ks, routs)["rout0_ohm"] == pytest.approx(ROUT0_OHM, rel=FIT_FRACTION, abs=0)
    with pytest.raises(SizingError, match="needs 3 or more k"):
        sizing.fit_law(law, ks[:-1], routs[:-1])


@pytest.mark.parametrize("law", list(LAWS))
@pytest.mark.parametrize("extra", ["k", "rout"])
def test_fit_unequal_lengths(law, extra):
    ks, routs = inverse_points()
    if extra == "k":
        ks.append(5.0)
    else:
        routs.append(7000.0)
    with pytest.raises(SizingError, match="one Rout each"):
        sizing.fit_law(law, ks, routs)


@pytest.mark.parametrize("law", list(LAWS))
@pytest.mark.parametrize("which", ["k", "rout"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_fit_value_not_positive(law, which, value):
    ks, routs = inverse_points()
    (ks if which == "k" else routs)[2] = value
    with pytest.raises(SizingError, match="must be a positive number"):
        sizing.fit_law(law, ks, routs)


# ORDER AND LAST BITS
# Rbuffer of the kit's inverters at tt in ohm, from models/tt/sizing.json of run
# 20261220T204951Z-ab70f0d9-669df49a
KIT_RBUFFER_OHM = (111362.0, 55002.2, 36389.2, 17986.2, 11982.8, 9045.86, 7335.18, 6224.94,
                   4928.94, 4085.73, 4031.62)
SHUFFLE = (5, 0, 9, 2, 7, 10, 1, 4, 8, 3, 6)
ULP_SHIFT = 1e-13                             # largest error change for a one-ulp Rout


def kit_points():
    assert sorted(SHUFFLE) == list(range(len(KIT_KS))) and len(KIT_RBUFFER_OHM) == len(KIT_KS)
    return np.array(KIT_KS), np.array(KIT_RBUFFER_OHM)


@pytest.mark.parametrize("law", list(LAWS))
@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_fit_ignores_point_order(law, order):
    ks, routs = kit_points()
    moved = np.arange(len(ks))[::-1] if order == "reversed" else np.array(SHUFFLE)
    assert sizing.fit_law(law, ks[moved], routs[moved]) == sizing.fit_law(law, ks, routs)


@pytest.mark.parametrize("law", ["12", "13", "14"])
def test_fit_follows_one_ulp(law):
    ks, routs = kit_points()
    fit = sizing.fit_law(law, ks, routs)
    base = np.array(sizing.errors(law, fit, ks, routs))
    shifts = []
    for index in range(len(routs)):
        for direction in (math.inf, -math.inf):
            moved = routs.copy()
            moved[index] = np.nextafter(moved[index], direction)
            found = np.array(sizing.errors(law, sizing.fit_law(law, ks, moved), ks, moved))
            shifts.append(float(np.max(np.abs(found - base))))
    assert max(shifts) <= ULP_SHIFT, f"law ({law}): errors moved by up to {max(shifts):.3g}"


@pytest.mark.parametrize("law", ["12", "13", "14"])
def test_fit_is_the_least_cost(law):
    """Moving a by 1e-7 either way with Rout0 at its best raises the cost."""
    ks, routs = kit_points()
    fit = sizing.fit_law(law, ks, routs)

    def cost(a):
        rout0, _ = sizing.profile(law, ks, routs, a)
        return float(np.sum((sizing.law_value(law, ks, rout0, a) / routs - 1) ** 2))

    assert fit["rout0_ohm"] == sizing.profile(law, ks, routs, fit["a"])[0]
    least = cost(fit["a"])
    for step in (1e-7, -1e-7):
        assert cost(fit["a"] + step) > least


# (12) at the kit's k is defined above a = -0.577, and its relative errors grow without bound
# toward that floor, so its least cost lies above it
def test_fit_near_the_floor():
    routs = sizing.law_value("12", KIT_KS, ROUT0_OHM, -0.57)
    assert sizing.fit_law("12", KIT_KS, routs)["a"] == pytest.approx(-0.57, rel=FIT_FRACTION,
                                                                       abs=0)


def shift_start(monkeypatch, fraction):
    """least_squares hands on an a moved by a fraction of the bracket's half width."""
    least_squares = sizing.least_squares

    def shifted(*args, **kwargs):
        result = least_squares(*args, **kwargs)
        a = result.x[1]
        result.x = np.array([result.x[0], a + fraction * sizing.BRACKET_FRACTION * (1 + abs(a))])
        return result

    monkeypatch.setattr(sizing, "least_squares", shifted)


@pytest.mark.parametrize("law", ["12", "13", "14"])
@pytest.mark.parametrize("fraction", [0.9, -0.9])
def test_fit_start_inside_bracket(monkeypatch, law, fraction):
    ks, routs = kit_points()
    fit = sizing.fit_law(law, ks, routs)
    shift_start(monkeypatch, fraction)
    moved = sizing.fit_law(law, ks, routs)
    assert moved["a"] == pytest.approx(fit["a"], rel=1e-13, abs=0)
    assert moved["rout0_ohm"] == pytest.approx(fit["rout0_ohm"], rel=1e-13, abs=0)


@pytest.mark.parametrize("law", ["12", "13", "14"])
@pytest.mark.parametrize("fraction", [1.1, -1.1])
def test_fit_start_past_bracket(monkeypatch, law, fraction):
    ks, routs = kit_points()
    shift_start(monkeypatch, fraction)
    with pytest.raises(SizingError, match=rf"law \({law}\) has no least cost within"):
        sizing.fit_law(law, ks, routs)


def test_fit_root_iterations(monkeypatch):
    ks, routs = kit_points()
    assert sizing.fit_law("12", ks, routs)["a"] > 0
    monkeypatch.setattr(sizing, "ROOT_ITERATIONS", 1)
    with pytest.raises(SizingError, match=r"law \(12\) least cost not found in 1 steps"):
        sizing.fit_law("12", ks, routs)


# ERROR SUMMARY
# Magnitudes 0.02, 0.09, 0.005 and 0.04: least 0.005 at k = 3, greatest 0.09 (a negative error)
# at k = 2, mean 0.155 / 4 = 0.03875
SIGNED = [0.02, -0.09, 0.005, 0.04]
SIGNED_KS = [1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_error_summary(order):
    step = 1 if order == "as_given" else -1
    found = sizing.error_summary(SIGNED[::step], SIGNED_KS[::step])
    assert found == pytest.approx({"min": 0.005, "min_at_k": 3.0, "max": 0.09, "max_at_k": 2.0,
                                   "average": 0.03875}, rel=1e-12, abs=0)


@pytest.mark.parametrize("signed, ks", [([0.1, 0.2], [1.0, 2.0, 3.0]),
                                        ([0.1, 0.2, 0.3], [1.0, 2.0]), ([], [])],
                         ids=["fewer_errors", "fewer_k", "empty"])
def test_error_summary_lengths(signed, ks):
    with pytest.raises(SizingError, match="errors for"):
        sizing.error_summary(signed, ks)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_error_summary_not_finite(value):
    with pytest.raises(SizingError):
        sizing.error_summary([0.02, value, 0.04], [1.0, 2.0, 3.0])


# BEST LAW
@pytest.mark.parametrize("figures, best", [
    ({"10": 0.30, "12": 0.10, "13": 0.20, "14": 0.05}, "14"),
    ({"10": 0.05, "12": 0.20, "13": 0.10, "14": 0.30}, "10"),
    ({"14": 0.05, "13": 0.20, "12": 0.10, "10": 0.30}, "14"),
    ({"14": 0.30, "13": 0.10, "12": 0.20, "10": 0.05}, "10"),
], ids=["least_last", "least_first", "reversed_least_last", "reversed_least_first"])
def test_best_law(figures, best):
    assert sizing.best_law(figures) == best


@pytest.mark.parametrize("figures", [{"10": 0.3, "12": 0.1, "13": 0.2, "14": 0.1},
                                     {"14": 0.1, "13": 0.2, "12": 0.1, "10": 0.3}],
                         ids=["paper_order", "reversed"])
def test_best_law_tie(figures):
    assert sizing.best_law(figures) == "12"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "0.1"])
def test_best_law_not_a_figure(value):
    with pytest.raises(SizingError, match=r"law \(13\) has no average error"):
        sizing.best_law({"10": 0.3, "12": 0.1, "13": value, "14": 0.2})


def test_best_law_empty():
    with pytest.raises(SizingError, match="no law to choose from"):
        sizing.best_law({})


@pytest.mark.parametrize("figures", [{"11": 0.01, "12": 0.1}, {"11": 0.01}],
                         ids=["with_known", "alone"])
def test_best_law_unknown_law(figures):
    with pytest.raises(SizingError, match="11"):
        sizing.best_law(figures)


# STAGE SIZING
# A stage at k = 4 (12 fins) with a simulated Rout of 8 kohm, against the laws of
# test_law_hand_calculation with (13) at Rout0 41 kohm and (14) at a = -ln 2 / 4:
#   (10) 36000 / 4 = 9000, +0.125
#   (12) 36000 / (4 + 0.5 x 2) = 7200, -0.1
#   (13) 41000 / sqrt(16 + 2.25 x 4) = 8200, +0.025, the least magnitude
#   (14) 36000 / 4 x exp(-ln 2) = 4500, -0.4375, the least signed error
HAND_SIZING = {"laws": {"10": {"rout0_ohm": 36000.0, "a": None},
                        "12": {"rout0_ohm": 36000.0, "a": 0.5},
                        "13": {"rout0_ohm": 41000.0, "a": 2.25},
                        "14": {"rout0_ohm": 36000.0, "a": -math.log(2) / 4}}}
HAND_STAGE = {"stage": {"k": 4.0}, "rout": {"simulated": {"fall_ohm": 8000.0}}}
HAND_ROUT = {"10": (9000.0, 0.125), "12": (7200.0, -0.1), "13": (8200.0, 0.025),
             "14": (4500.0, -0.4375)}


def test_stage_sizing_hand_calculation():
    found = sizing.stage_sizing(HAND_SIZING, HAND_STAGE)
    assert (found["k"], found["simulated_ohm"]) == (4.0, 8000.0)
    assert sorted(found["laws"]) == sorted(LAWS)
    for law, (rout, error) in HAND_ROUT.items():
        assert found["laws"][law]["rout_ohm"] == pytest.approx(rout, rel=1e-12, abs=0), law
        assert found["laws"][law]["error"] == pytest.approx(error, abs=1e-12), law
    assert found["best_law"] == "13"


def test_stage_sizing_garbled_fit():
    laws = {law: dict(fit) for law, fit in HAND_SIZING["laws"].items()}
    laws["12"]["rout0_ohm"] = math.nan
    with pytest.raises(SizingError, match=r"law \(12\)"):
        sizing.stage_sizing({"laws": laws}, HAND_STAGE)


# SYNTHETIC RAMPS
# The conducting device carries a constant current while |Vds| falls linearly over the input
# ramp, so |Vds/Id| = R0 (2 - u) at u = (t - 10 ps) / tr. Its mean over the window, u from
# a = Vth/VDD + 0.01 to 1, is R0 (2 - (1 + a) / 2):
#   RNMOS, Vth 0.35 V: a = 0.51, 1.245 R0
#   RPMOS, Vth 0.21 V: a = 0.31, 1.345 R0
# R0 is 12 kohm (NMOS) and 20 kohm (PMOS) over k, times 0.9, 1.0 and 1.1 across the loads, so
#   RNMOS = 1.245 x 12000 / k = 14940 ohm / k
#   RPMOS = 1.345 x 20000 / k = 26900 ohm / k
#   Rbuffer by (6) = (14940 + 26900) / 2 / k = 20920 ohm / k
# and (10) fitted to Rbuffer at any set of k gives Rout0 = 20920 ohm exactly.
SYNTHETIC_VDD = 0.7
SYNTHETIC_CORNER = Corner("tt", "tt", SYNTHETIC_VDD, 25.0, Path("7nm_TT.pm"))
SYNTHETIC_ALPHA = {"devices": {"nmos_rvt": {"vth_V": 0.35}, "pmos_rvt": {"vth_V": 0.21}}}
R0_OHM = {"rnmos": 12e3, "rpmos": 20e3}
LOAD_FACTORS = (0.9, 1.0, 1.1)
HAND_OHM = {"rnmos_ohm": 14940.0, "rpmos_ohm": 26900.0, "rbuffer_ohm": 20920.0}
HAND_ROUT0_OHM = 20920.0
SYNTHETIC_FRACTION = 1e-9
INVERTER_CELLS = {3: "INVx1_ASAP7_75t_R", 6: "INVx2_ASAP7_75t_R", 12: "INVx4_ASAP7_75t_R"}


def synthetic_rows(edge, tr, r0, samples=161):
    time = np.linspace(0.0, 1.0, samples) ** 1.3 * (buffer.RAMP_DELAY_S + tr)
    u = np.clip((time - buffer.RAMP_DELAY_S) / tr, 0.0, 1.0)
    current = np.full_like(time, SYNTHETIC_VDD / (2 * r0))
    leak = np.full_like(time, 1e-9)
    vdd = SYNTHETIC_VDD
    if edge == "rise":
        # NMOS pulls the output from VDD to VDD / 2
        return np.column_stack([time, u * vdd, vdd * (1 - u / 2), current, -leak])
    # PMOS pulls it from 0 V to VDD / 2, its current leaving the drain
    return np.column_stack([time, (1 - u) * vdd, vdd * u / 2, leak, -current])


def synthetic_result(k):
    """Every ramp in deck order: the rising inputs first, tr by rows and CL by columns."""
    assert len(LOAD_FACTORS) == len(buffer.LOADS_FF)
    vectors = {}
    for edge, which in (("rise", "rnmos"), ("fall", "rpmos")):
        for tr_ps in buffer.RAMP_TIMES_PS:
            for factor in LOAD_FACTORS:
                rows = synthetic_rows(edge, tr_ps * 1e-12, R0_OHM[which] * factor / k)
                vectors[f"ramp_{len(vectors)}"] = rows.tolist()
    return {"vectors": vectors, "version": "synthetic"}


def synthetic_stage(nfin):
    return OutputStage(cell=INVERTER_CELLS[nfin], output="Y", driver="", nfin_n=nfin,
                       nfin_p=nfin)


def synthetic_deck(stage):
    return Deck(f"tt/buffer_ramp/{stage.cell}", "", path=Path(f"{stage.cell}.sp"))


def hand_misses(found, hand, label):
    if abs(found - hand) <= SYNTHETIC_FRACTION * abs(hand):
        return []
    return [f"{label}: {found:.6g}, hand calculation {hand:.6g}"]


def test_inverter_rout_hand_calculation():
    stage = synthetic_stage(6)
    assert stage.k == 2.0
    found = sizing.inverter_rout(stage, SYNTHETIC_CORNER, SYNTHETIC_ALPHA, synthetic_deck(stage),
                                 synthetic_result(stage.k))
    misses = []
    for key, hand in HAND_OHM.items():
        misses += hand_misses(found[key], hand / 2, key)
    for which in ("rnmos", "rpmos"):
        table = found[f"{which}_by_ramp_and_load_ohm"]
        assert np.shape(table) == (len(buffer.RAMP_TIMES_PS), len(LOAD_FACTORS))
        for row, values in enumerate(table):
            for column, value in enumerate(values):
                hand = HAND_OHM[f"{which}_ohm"] / 2 * LOAD_FACTORS[column]
                misses += hand_misses(value, hand, f"{which}[{row}][{column}]")
    assert not misses, "; ".join(misses)


def test_sizing_model_hand_calculation():
    stages = [synthetic_stage(nfin) for nfin in (3, 6, 12)]
    model = sizing.sizing_model(SYNTHETIC_CORNER, SYNTHETIC_ALPHA,
                                [(stage, synthetic_deck(stage)) for stage in stages],
                                [synthetic_result(stage.k) for stage in stages], "test")
    misses = []
    misses += hand_misses(model["ramp"]["vth_n_V"], 0.35, "vth_n_V")
    misses += hand_misses(model["ramp"]["vth_p_V"], 0.21, "vth_p_V")
    assert [row["k"] for row in model["inverters"]] == [1.0, 2.0, 4.0]
    for row in model["inverters"]:
        for key, hand in HAND_OHM.items():
            misses += hand_misses(row[key], hand / row["k"], f"k {row['k']:g} {key}")
    misses += hand_misses(model["laws"]["10"]["rout0_ohm"], HAND_ROUT0_OHM, "(10) rout0_ohm")
    assert not misses, "; ".join(misses)


# Both orders of the same results give the same bytes; the ramps carry the kit's curvature of
# k Rbuffer, so (12) to (14) each fit a nonzero a
def kit_shaped_result(k, scale):
    vectors = {}
    for edge, which in (("rise", "rnmos"), ("fall", "rpmos")):
        for tr_ps in buffer.RAMP_TIMES_PS:
            for factor in LOAD_FACTORS:
                rows = synthetic_rows(edge, tr_ps * 1e-12, R0_OHM[which] * factor * scale / k)
                vectors[f"ramp_{len(vectors)}"] = rows.tolist()
    return {"vectors": vectors, "version": "synthetic"}


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_sizing_model_ignores_result_order(order):
    ks, routs = kit_points()
    scales = ks * routs / np.mean(ks * routs)
    runs = []
    for cell, k, scale in zip(sizing.INVERTERS, ks, scales):
        nfin = round(3 * k)
        stage = OutputStage(cell=cell, output="Y", driver="", nfin_n=nfin, nfin_p=nfin)
        runs.append(((stage, synthetic_deck(stage)), kit_shaped_result(stage.k, scale)))
    moved = runs[::-1] if order == "reversed" else [runs[index] for index in SHUFFLE]
    texts = [buffer.model_text(sizing.sizing_model(SYNTHETIC_CORNER, SYNTHETIC_ALPHA,
                                                   [deck for deck, _ in chosen],
                                                   [result for _, result in chosen], "test"))
             for chosen in (runs, moved)]
    model = json.loads(texts[0])
    assert [row["cell"] for row in model["inverters"]] == list(sizing.INVERTERS)
    assert all(abs(model["laws"][law]["a"]) > 1e-3 for law in ("12", "13", "14"))
    assert texts[1] == texts[0]


# PROBED DECKS
PROBE = re.compile(r"i\(v\.x1\.(\w+)\)")


def test_sizing_decks_reach_every_finger(kit, tt_corner, tmp_path):
    decks = sizing.sizing_decks(kit, tt_corner, tmp_path)
    assert [stage.cell for stage, _ in decks] == list(sizing.INVERTERS)
    for stage, deck in decks:
        netlist = deck.includes[1]
        assert netlist == tmp_path.resolve() / f"{stage.cell}.probed.sp"
        devices = {}
        for line in netlist.read_text().splitlines():
            words = line.split()
            if line.startswith("N"):
                nfin = int(re.search(r"\snfin=(\d+)", line).group(1))
                devices[f"vdrain_{words[0].lower()}"] = (words[5], nfin)
        for polarity, model, nfin in (("n", "nmos_rvt", stage.nfin_n),
                                      ("p", "pmos_rvt", stage.nfin_p)):
            sums = re.findall(rf"^let id_{polarity} = (.*)$", deck.text, re.MULTILINE)
            assert len(sums) == len(buffer.ramp_points()), stage.cell
            assert len(set(sums)) == 1, stage.cell
            probes = PROBE.findall(sums[0])
            assert len(probes) == len(set(probes)), stage.cell
            assert {devices[probe][0] for probe in probes} == {model}, stage.cell
            assert sum(devices[probe][1] for probe in probes) == nfin, stage.cell


# SECOND SIMULATION OF THE PROBES
INVERTER = "INVx2_ASAP7_75t_R"
BARE = "DHLx2_ASAP7_75t_R"                  # its output stage is 6/6 fins, as INVx2's
PROBE_FRACTION = 0.05


@pytest.fixture(scope="module")
def probe_runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    scratch = tmp_path_factory.mktemp("probes")
    netlist = write_probed_netlist(kit, INVERTER, scratch / "netlist")
    swapped = dataclasses.replace(netlist, probes_n=netlist.probes_p, probes_p=netlist.probes_n)
    stages = {cell: trace_output_stage(kit.cdl_netlist, cell) for cell in (INVERTER, BARE)}
    decks = {"probed": buffer.ramp_deck(tt_corner, stages[INVERTER], netlist=netlist),
             "bare": buffer.ramp_deck(tt_corner, stages[BARE]),
             "swapped": renamed(buffer.ramp_deck(tt_corner, stages[INVERTER], netlist=swapped),
                                "_swapped")}
    runner = Runner(scratch / "build", kit.osdi, jobs=min(3, spice_share), progress=False,
                    cache=deck_cache)
    results = runner.run(list(decks.values()), label="probes")
    cells = {"probed": INVERTER, "bare": BARE, "swapped": INVERTER}
    return {name: (stages[cells[name]], deck, result)
            for (name, deck), result in zip(decks.items(), results)}


def stage_rout(runs, name, corner):
    stage, deck, result = runs[name]
    return sizing.inverter_rout(stage, corner, alpha_model(), deck, result)


# Measured on INVx2 through its drain probes: RNMOS 12875 ohm, RPMOS 23097 ohm. The bare 6/6
# stage of DHLx2 gives 12726 and 22827 ohm, so the .sp parasitics add 1.2% to each.
@pytest.mark.xdist_group("probe_runs")
@pytest.mark.spice
def test_probes_against_bare_stage(probe_runs, tt_corner):
    probed, bare = (stage_rout(probe_runs, name, tt_corner) for name in ("probed", "bare"))
    assert (probed["nfin_n"], probed["nfin_p"]) == (bare["nfin_n"], bare["nfin_p"]) == (6, 6)
    misses = []
    for which in ("rnmos", "rpmos"):
        ratio = probed[f"{which}_ohm"] / bare[f"{which}_ohm"]
        print(f"{which}: probed {probed[f'{which}_ohm']:.1f} ohm, bare "
              f"{bare[f'{which}_ohm']:.1f} ohm, ratio {ratio:.4f}")
        if abs(ratio - 1) > PROBE_FRACTION:
            misses.append(f"{which}: probed {probed[f'{which}_ohm']:.0f} ohm, bare "
                          f"{bare[f'{which}_ohm']:.0f} ohm, ratio {ratio:.3f}")
    assert not misses, "; ".join(misses)


# Read a second time, from the deck text and the raw vectors, without the ramp reader
CONTROL = re.compile(r"^(?:alterparam (tr|v0|v1)=(\S+)|wrdata (\w+)\.dat .*)$", re.MULTILINE)
RAMP_START = re.compile(r"pwl\(0 \{v0\} (\S+) \{v0\}")
READING_FRACTION = 1e-6


def independent_reading(deck, result, vdd, alpha):
    """|Vds/Id| of the conducting device, averaged over each ramp's window, by polarity."""
    delay = float(RAMP_START.search(deck.text).group(1))
    values, found = {}, {"rnmos": [], "rpmos": []}
    for match in CONTROL.finditer(deck.text):
        if match.group(1):
            values[match.group(1)] = float(match.group(2))
            continue
        time, _, vout, current_n, current_p = np.array(result["vectors"][match.group(3)]).T
        tr = values["tr"]
        if values["v1"] > values["v0"]:
            which, vds, current, vth = "rnmos", vout, current_n, alpha["nmos_rvt"]["vth_V"]
        else:
            which, vds, current, vth = "rpmos", vdd - vout, current_p, alpha["pmos_rvt"]["vth_V"]

        # from tr Vth/VDD + 1% of tr after the ramp starts to its end
        start, end = delay + tr * (vth / vdd + 0.01), delay + tr
        knots = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
        ratio = np.abs(np.interp(knots, time, vds) / np.interp(knots, time, current))
        found[which].append(np.trapezoid(ratio, knots) / (end - start))
    return found


@pytest.mark.xdist_group("probe_runs")
@pytest.mark.spice
def test_probes_against_independent_reading(probe_runs, tt_corner):
    stage, deck, result = probe_runs["probed"]
    alpha = alpha_model()
    rout = sizing.inverter_rout(stage, tt_corner, alpha, deck, result)
    second = independent_reading(deck, result, tt_corner.vdd, alpha["devices"])
    points = len(buffer.RAMP_TIMES_PS) * len(buffer.LOADS_FF)
    assert [len(second[which]) for which in ("rnmos", "rpmos")] == [points, points]

    expected = {which: float(np.mean(second[which])) for which in ("rnmos", "rpmos")}
    expected["rbuffer"] = (expected["rnmos"] + expected["rpmos"]) / 2
    misses = []
    for which, value in expected.items():
        found = rout[f"{which}_ohm"]
        print(f"{which}: reader {found:.1f} ohm, independent {value:.1f} ohm")
        if abs(found / value - 1) > READING_FRACTION:
            misses.append(f"{which}_ohm: reader {found:.1f} ohm, independent {value:.1f} ohm")
    for which in ("rnmos", "rpmos"):
        deviation = np.ravel(rout[f"{which}_by_ramp_and_load_ohm"]) / np.array(second[which]) - 1
        worst = float(deviation[np.argmax(np.abs(deviation))])
        if abs(worst) > READING_FRACTION:
            misses.append(f"{which} table: worst point {worst:+.4f} from the independent reading")
    assert not misses, "; ".join(misses)


@pytest.mark.xdist_group("probe_runs")
@pytest.mark.spice
def test_swapped_probes_fail(probe_runs, tt_corner):
    """With the sums exchanged, the rising input reads the PMOS current, which leaves its drain."""
    deck = probe_runs["swapped"][1]
    assert "let id_n = i(v.x1.vdrain_n2) + i(v.x1.vdrain_n3)" in deck.text
    with pytest.raises(BufferError, match=r"ramp_0 \(rise input.*not in the conducting sense"):
        stage_rout(probe_runs, "swapped", tt_corner)


# PLANTED FAULT
AGREEMENT_TEST = "tests/test_sizing.py::test_probes_against_bare_stage"
NETLIST_TEST = "tests/test_kit.py::test_probed_netlist"
DECKS_TEST = "tests/test_sizing.py::test_sizing_decks_reach_every_finger"


@pytest.mark.xdist_group("probe_runs")
@pytest.mark.spice
def test_probe_fault_caught(tmp_path):
    # the copy holds no models folder, so the alpha-power fit is put in ahead of it
    fit = tmp_path / "copy" / "models" / "tt" / "alpha.json"
    fit.parent.mkdir(parents=True)
    shutil.copy(ALPHA_MODEL, fit)

    tests = {AGREEMENT_TEST, NETLIST_TEST, DECKS_TEST}
    failed, output = run_with_fault("probe_first_device.patch", sorted(tests), tmp_path)
    assert failed == tests, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(tests), output[-3000:]

    # one finger of two each way, so about twice the Rout
    message = re.search(r"^E\s+AssertionError: (rnmos: .*)$", output, re.MULTILINE)
    assert message, output[-3000:]
    print(message.group(1))
    ratios = re.findall(r"(rnmos|rpmos): probed \d+ ohm, bare \d+ ohm, ratio ([\d.]+)",
                        message.group(1))
    assert [which for which, _ in ratios] == ["rnmos", "rpmos"], message.group(1)
    for which, ratio in ratios:
        assert 1.8 < float(ratio) < 2.2, message.group(1)
