import json
import math
from pathlib import Path

import pytest

from test_xtalk_switch import without
from tocsin.bench import BenchError, benched_keys
from tocsin.kit import CELLS
from tocsin.stage import buffer
from tocsin.stage.verdicts import (VerdictError, glitch_verdict, miss, model_verdicts,
                                   overshoot_verdict, passing, switching_verdict)
from tocsin.xtalk import delay, glitch, nets

ROOT = Path(__file__).resolve().parent.parent
DFF = "DFFHQNx1_ASAP7_75t_R"
SDF = "SDFHx2_ASAP7_75t_R"
PATH = Path("models/tt/CELL.json")
FIRST, SECOND, THIRD = nets.HELD_OUT[:3]
TRAINED = nets.TRAINING[0]
FITTED = {"input_ohm": 25454.6}                 # an edge whose stage input was fitted
LOADS = (0.72, 1.44, 2.88, 5.76)


def close(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def overshoot_rows(*errors):
    return [{"load_fF": load, "error_pct_vdd": error} for load, error in zip(LOADS, errors)]


def glitch_row(point, held, peak, width):
    return {"point": point, "held": held, "peak_error_pct_vdd": peak, "width_ratio": width}


def switching_row(point, delay, pushout, speedup, pushout_ps=10.0, speedup_ps=-10.0):
    return {"point": point, "edge": "rise", "delay_ratio": delay,
            "against": {"ratio": pushout, "predicted_ps": pushout_ps},
            "with": {"ratio": speedup, "predicted_ps": speedup_ps}}


# OVERSHOOT
@pytest.mark.parametrize("error, passes", [(2.999, True), (-2.999, True), (3.0, True),
                                           (3.001, False), (-3.001, False)])
def test_overshoot_bound(error, passes):
    assert overshoot_verdict(overshoot_rows(0.5, error)) == {
        "passes": passes, "ratio": close(abs(error) / 3), "figures": {"overshoot_peak": error},
        "at": "1.44 fF"}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("errors, worst, load", [((-2.9, 1.0, 2.5), -2.9, "0.72 fF"),
                                                 ((1.0, -2.5, 2.9), 2.9, "2.88 fF")])
def test_overshoot_worst_by_size(order, errors, worst, load):
    found = overshoot_verdict(overshoot_rows(*errors)[::order])
    assert found["figures"] == {"overshoot_peak": worst}
    assert found["at"] == load


def test_overshoot_without_rows():
    found = overshoot_verdict([])
    assert found["passes"] is False and set(found) == {"passes", "error"}


# GLITCH
@pytest.mark.parametrize("peak, width, passes, ratio", [
    (2.999, 0.5, True, 2.999 / 3), (-3.001, 0.5, False, 3.001 / 3), (3.001, 0.5, False, 3.001 / 3),
    (1.5, 0.999, True, 0.999), (-1.5, 1.001, False, 1.001)])
def test_glitch_bounds(peak, width, passes, ratio):
    found = glitch_verdict([glitch_row(FIRST, "low", 0.1, 0.1), glitch_row(SECOND, "low", peak,
                                                                          width)])
    assert found == {"passes": passes, "ratio": close(ratio),
                     "figures": {"glitch_peak": peak, "glitch_width": width},
                     "at": SECOND.label}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first_peak, ratio, at", [(-2.4, 0.9, SECOND), (-2.85, 0.95, FIRST)])
def test_glitch_worst_of_each_row(order, first_peak, ratio, at):
    rows = [glitch_row(FIRST, "high", first_peak, 0.2), glitch_row(SECOND, "high", 1.0, 0.9),
            glitch_row(THIRD, "high", 0.2, 0.3)][::order]
    assert glitch_verdict(rows) == {"passes": True, "ratio": close(ratio),
                                    "figures": {"glitch_peak": first_peak, "glitch_width": 0.9},
                                    "at": at.label}


# SWITCHING
@pytest.mark.parametrize("row, passes", [
    (switching_row(SECOND, 0.999, 0.5, 0.5), True),
    (switching_row(SECOND, 1.001, 0.5, 0.5), False),
    (switching_row(SECOND, 0.5, 0.999, 0.5), True),
    (switching_row(SECOND, 0.5, 1.001, 0.5), False),
    (switching_row(SECOND, 0.5, 0.5, 1.001), False),
])
def test_switching_bounds(row, passes):
    found = switching_verdict(FITTED, [switching_row(FIRST, 0.1, 0.1, 0.1), row])
    assert found["passes"] is passes
    assert found["ratio"] == close(max(row["delay_ratio"], row["against"]["ratio"],
                                       row["with"]["ratio"]))


@pytest.mark.parametrize("signs, figures", [
    ((-0.5, -10.0), (-0.5, 10.0)),             # pushes out the wrong way
    ((10.0, 0.4), (10.0, -0.4)),               # speeds up the wrong way
])
def test_switching_sign(signs, figures):
    rows = [switching_row(FIRST, 0.2, 0.3, 0.4), switching_row(SECOND, 0.1, 0.1, 0.1, *signs)]
    found = switching_verdict(FITTED, rows)
    assert found["passes"] is False
    assert found["ratio"] == close(0.4)
    assert (found["figures"]["pushout_sign"], found["figures"]["speedup_sign"]) == figures


def test_switching_right_signs_pass():
    rows = [switching_row(FIRST, 0.2, 0.3, 0.4, 0.0, 0.0), switching_row(SECOND, 0.1, 0.1, 0.1)]
    assert switching_verdict(FITTED, rows)["passes"] is True


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("third, ratio, delta, at", [
    (switching_row(THIRD, 0.3, 0.3, 0.5), 0.9, 0.7, f"{SECOND.label}, quiet delay"),
    (switching_row(THIRD, 0.3, 0.3, 0.95), 0.95, 0.95, f"{THIRD.label}, speed-up"),
    (switching_row(THIRD, 0.3, 0.92, 0.2), 0.92, 0.92, f"{THIRD.label}, push-out"),
])
def test_switching_worst(order, third, ratio, delta, at):
    rows = [switching_row(FIRST, 0.4, 0.7, 0.2, 12.0, -8.0),
            switching_row(SECOND, 0.9, 0.3, 0.5, 20.0, -3.0), third][::order]
    found = switching_verdict(FITTED, rows)
    assert found["ratio"] == close(ratio)
    assert found["at"] == at
    assert found["figures"] == {"xtalk_delay": 0.9, "xtalk_delta": delta,
                                "pushout_sign": 10.0, "speedup_sign": 3.0}


def test_switching_fit_stopped():
    error = "the stage input cannot be fitted: no resistance of the grid predicts every case"
    rows = [switching_row(FIRST, 0.1, 0.1, 0.1)]
    assert switching_verdict({"error": error}, rows) == {"passes": False, "error": error}


def test_switching_row_without_figures():
    rows = [switching_row(FIRST, 0.1, 0.1, 0.1),
            {"point": SECOND, "edge": "fall", "error": "push-out: the far end still moves"}]
    assert switching_verdict(FITTED, rows) == {
        "passes": False, "error": f"{SECOND.label}: push-out: the far end still moves"}


def test_switching_training_rows_not_judged():
    rows = [switching_row(TRAINED, 5.0, 5.0, 5.0, -1.0, 1.0),
            {"point": nets.TRAINING[1], "edge": "rise", "error": "no value"},
            switching_row(FIRST, 0.1, 0.2, 0.3)]
    assert switching_verdict(FITTED, rows)["ratio"] == close(0.3)
    assert switching_verdict(FITTED, rows[:2]) == {"passes": False,
                                                   "error": "no switching case to take figures of"}


# MODEL ENTRY
def hand_model(cell):
    model = {"cell": cell,
             "waveform": {"rise": {"held_out": overshoot_rows(-1.0, 0.5)},
                          "fall": {"held_out": overshoot_rows(0.2, 3.5)}}}
    if cell in delay.SWITCHING:
        model["switching"] = {"rise": dict(FITTED), "fall": {"error": "fit stopped"}}
    return model


GLITCH_ROWS = [glitch_row(FIRST, "low", -1.2, 0.3), glitch_row(SECOND, "high", 0.4, 1.4),
               glitch_row(TRAINED, "low", 9.0, 9.0)]


def test_model_verdicts_of_a_switching_cell():
    found = model_verdicts(hand_model(DFF), GLITCH_ROWS,
                           {"rise": [switching_row(FIRST, 0.5, 0.5, 0.5)],
                            "fall": [switching_row(FIRST, 0.1, 0.1, 0.1)]})
    assert {kind: {key: found[kind][key]["passes"] for key in found[kind]} for kind in found} == {
        "overshoot": {"rise": True, "fall": False}, "glitch": {"low": True, "high": False},
        "switching": {"rise": True, "fall": False}}
    assert found["glitch"]["low"]["figures"] == {"glitch_peak": -1.2, "glitch_width": 0.3}
    assert found["glitch"]["high"]["figures"] == {"glitch_peak": 0.4, "glitch_width": 1.4}
    assert found["switching"]["fall"] == {"passes": False, "error": "fit stopped"}


def test_model_verdicts_of_a_cell_held_low_only():
    found = model_verdicts(hand_model(SDF), GLITCH_ROWS)
    assert set(found) == {"overshoot", "glitch"}
    assert list(found["glitch"]) == ["low"]


def test_training_model_judges_its_overshoot_alone():
    # a model of the training lists carries no verdict the held-out lists give, so no bench or
    # tocsin xtalk can serve its glitch or switching model
    model = hand_model(DFF)
    model["verdicts"] = model_verdicts(model, kinds=("overshoot",))
    assert list(model["verdicts"]) == ["overshoot"]
    written = json.loads(buffer.model_text(model))
    assert passing(written, "overshoot", PATH) == ["rise"]
    for kind in ("glitch", "switching"):
        with pytest.raises(VerdictError, match=f"no key verdicts.{kind}"):
            passing(written, kind, PATH)


def test_unknown_model_kind_refused():
    with pytest.raises(VerdictError, match="no model kind 'crosstalk'"):
        model_verdicts(hand_model(DFF), kinds=("overshoot", "crosstalk"))


def test_model_file_entry_read_back():
    # the model file keeps six digits, and the readers take the entry as written
    model = hand_model(DFF)
    model["verdicts"] = model_verdicts(model, GLITCH_ROWS,
                                       {"rise": [switching_row(FIRST, 0.5, 0.5, 1.0 / 3)],
                                        "fall": []})
    written = json.loads(buffer.model_text(model))
    assert written["verdicts"]["switching"]["rise"]["ratio"] == 0.5
    assert passing(written, "overshoot", PATH) == ["rise"]
    assert passing(written, "glitch", PATH) == ["low"]
    assert passing(written, "switching", PATH) == ["rise"]
    assert miss(written, "overshoot", PATH, "fall") == (
        "its falling overshoot model misses its held-out loads at ratio 1.17 (overshoot_peak "
        "+3.50% of VDD, bound 3%)")


# READERS
def passed(kind):
    figures = {"overshoot": {"overshoot_peak": -1.5},
               "glitch": {"glitch_peak": -0.5, "glitch_width": 0.25},
               "switching": {"xtalk_delay": 0.18, "xtalk_delta": 0.5, "pushout_sign": 8.2,
                             "speedup_sign": 7.9}}[kind]
    return {"passes": True, "ratio": 0.5, "figures": figures, "at": "somewhere"}


def verdicts_entry():
    return {"overshoot": {edge: passed("overshoot") for edge in ("rise", "fall")},
            "glitch": {held: passed("glitch") for held in glitch.HELD},
            "switching": {edge: passed("switching") for edge in ("rise", "fall")}}


def with_verdict(kind, key, **changes):
    entry = verdicts_entry()
    entry[kind][key].update(changes)
    return {"cell": DFF, "verdicts": entry}


def test_passing_every_key():
    model = {"cell": DFF, "verdicts": verdicts_entry()}
    assert passing(model, "overshoot", PATH) == ["fall", "rise"]
    assert passing(model, "glitch", PATH) == ["low", "high"]
    assert passing(model, "switching", PATH) == ["rise", "fall"]
    assert passing(model, "switching", PATH, ["fall"]) == ["fall"]


def test_passing_leaves_out_a_miss():
    model = with_verdict("switching", "fall", passes=False, ratio=1.22)
    assert passing(model, "switching", PATH) == ["rise"]
    assert passing(model, "switching", PATH, ["fall"]) == []
    assert passing(model, "glitch", PATH) == ["low", "high"]


def dropped(*keys):
    return without({"cell": DFF, "verdicts": verdicts_entry()}, *keys)


@pytest.mark.parametrize("model, kind, message", [
    ({"cell": DFF}, "overshoot", "no key verdicts"),
    (dropped("verdicts", "switching"), "switching", "no key verdicts.switching"),
    (dropped("verdicts", "switching", "fall"), "switching", "no key verdicts.switching.fall"),
    (dropped("verdicts", "glitch", "high"), "glitch", "no key verdicts.glitch.high"),
    ({"cell": DFF, "verdicts": []}, "glitch", "verdicts is not an object"),
    ({"cell": DFF, "verdicts": {"glitch": "pass"}}, "glitch", "verdicts.glitch is not an object"),
    ({"cell": "NOCELL", "verdicts": verdicts_entry()}, "glitch",
     "cell 'NOCELL' has no held level to judge a glitch model on"),
])
def test_missing_entry(model, kind, message):
    with pytest.raises(VerdictError) as caught:
        passing(model, kind, PATH)
    assert str(caught.value) == f"{PATH}: {message}"


GARBLED = {
    "passes as text": (dict(passes="yes"), "verdicts.switching.fall.passes is 'yes', not true "
                                           "or false"),
    "passes as a number": (dict(passes=1), "verdicts.switching.fall.passes is 1, not true or "
                                           "false"),
    "no passes": (dict(passes=None), "verdicts.switching.fall.passes is None, not true or false"),
    "ratio not finite": (dict(ratio=math.nan), "verdicts.switching.fall.ratio is nan, not a "
                                               "finite number"),
    "ratio as text": (dict(ratio="0.5"), "verdicts.switching.fall.ratio is '0.5', not a finite "
                                         "number"),
    "ratio true": (dict(ratio=True), "verdicts.switching.fall.ratio is True, not a finite number"),
    "ratio below zero": (dict(ratio=-0.5), "verdicts.switching.fall.ratio is -0.5, not a finite "
                                           "number"),
    "figures not an object": (dict(figures=[0.5]), "verdicts.switching.fall.figures is not an "
                                                   "object"),
    "figure missing": (dict(figures={"xtalk_delay": 0.1, "xtalk_delta": 0.5, "pushout_sign": 1.0}),
                       "verdicts.switching.fall.figures.speedup_sign is None, not a finite "
                       "number"),
    "figure not finite": (dict(figures={"xtalk_delay": math.inf, "xtalk_delta": 0.5,
                                        "pushout_sign": 1.0, "speedup_sign": 1.0}),
                          "verdicts.switching.fall.figures.xtalk_delay is inf, not a finite "
                          "number"),
    "passes over its bound": (dict(ratio=1.2), "verdicts.switching.fall passes, but its figures "
                                               "miss their bounds"),
    "passes with a wrong sign": (dict(figures={"xtalk_delay": 0.1, "xtalk_delta": 0.5,
                                               "pushout_sign": -1.0, "speedup_sign": 1.0}),
                                 "verdicts.switching.fall passes, but its figures miss their "
                                 "bounds"),
    "passes with an error": (dict(error="fit stopped"), "verdicts.switching.fall gives an error, "
                                                        "so it must not pass and must name its "
                                                        "reason"),
    "empty error": (dict(passes=False, error=""), "verdicts.switching.fall gives an error, so it "
                                                  "must not pass and must name its reason"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_entry(case):
    changes, message = GARBLED[case]
    model = with_verdict("switching", "fall", **changes)
    for read in (lambda: passing(model, "switching", PATH),
                 lambda: miss(model, "switching", PATH, "fall")):
        with pytest.raises(VerdictError) as caught:
            read()
        assert str(caught.value) == f"{PATH}: {message}"


def test_verdict_not_an_object():
    model = {"cell": DFF, "verdicts": verdicts_entry()}
    model["verdicts"]["overshoot"]["rise"] = True
    with pytest.raises(VerdictError) as caught:
        passing(model, "overshoot", PATH)
    assert str(caught.value) == f"{PATH}: verdicts.overshoot.rise is not an object"


def switching_figures(delay, delta, pushout, speedup):
    return {"xtalk_delay": delay, "xtalk_delta": delta, "pushout_sign": pushout,
            "speedup_sign": speedup}


@pytest.mark.parametrize("kind, key, changes, phrase", [
    ("switching", "fall", dict(ratio=1.21834, figures=switching_figures(0.18, 1.21834, 8.2, 7.9)),
     "its falling switching model misses its held-out list at ratio 1.22 (xtalk_delta, bound 1)"),
    ("switching", "rise", dict(ratio=1.5, figures=switching_figures(1.5, 0.4, 8.2, 7.9)),
     "its rising switching model misses its held-out list at ratio 1.50 (xtalk_delay, bound 1)"),
    ("switching", "rise", dict(ratio=0.65, figures=switching_figures(0.2, 0.65, -0.5, 7.9)),
     "its rising switching model misses its held-out list on pushout_sign, the least push-out "
     "-0.50 ps (bound 0)"),
    ("switching", "fall", dict(ratio=1.3, figures=switching_figures(0.2, 1.3, 3.0, -1.25)),
     "its falling switching model misses its held-out list at ratio 1.30 (xtalk_delta, bound 1) "
     "and on speedup_sign, the least speed-up -1.25 ps (bound 0)"),
    ("switching", "fall", dict(error="the stage input cannot be fitted: no quiet run"),
     "its falling switching model has no figures on its held-out list: the stage input cannot "
     "be fitted: no quiet run"),
    ("overshoot", "rise", dict(ratio=11.37 / 3, figures={"overshoot_peak": -11.37}),
     "its rising overshoot model misses its held-out loads at ratio 3.79 (overshoot_peak -11.37% "
     "of VDD, bound 3%)"),
    ("glitch", "high", dict(ratio=1.1, figures={"glitch_peak": -2.4, "glitch_width": 1.1}),
     "its held-high glitch model misses its held-out list at ratio 1.10 (glitch_width, bound 1)"),
    ("glitch", "low", dict(ratio=1.3, figures={"glitch_peak": 3.9, "glitch_width": 1.1}),
     "its held-low glitch model misses its held-out list at ratio 1.30 (glitch_peak +3.90% of "
     "VDD, bound 3%)"),
])
def test_miss_phrase(kind, key, changes, phrase):
    model = with_verdict(kind, key, passes=False, **changes)
    assert key not in passing(model, kind, PATH)
    assert miss(model, kind, PATH, key) == phrase


def test_miss_of_a_pass():
    with pytest.raises(VerdictError) as caught:
        miss({"cell": DFF, "verdicts": verdicts_entry()}, "glitch", PATH, "low")
    assert str(caught.value) == f"{PATH}: verdicts.glitch.low passes, so it names no miss"


# XTALK BENCH
@pytest.mark.parametrize("changes, helds, edges", [
    ({}, ["low", "high"], ["rise", "fall"]),
    ({("switching", "fall"): dict(passes=False, ratio=1.22)}, ["low", "high"], ["rise"]),
    ({("switching", "rise"): dict(passes=False, error="fit stopped")}, ["low", "high"], ["fall"]),
    ({("glitch", "low"): dict(passes=False, ratio=1.1)}, ["high"], ["rise", "fall"]),
    ({("overshoot", "rise"): dict(passes=False, ratio=3.8)}, ["low", "high"], ["rise", "fall"]),
])
def test_bench_keys(changes, helds, edges):
    model = {"cell": DFF, "verdicts": verdicts_entry()}
    for (kind, key), change in changes.items():
        model["verdicts"][kind][key].update(change)
    assert benched_keys(model, PATH) == (helds, edges)


@pytest.mark.parametrize("kind, keys, message", [
    ("glitch", ("low", "high"), "no held level of the glitch model passes, so the glitch has "
                                "nothing to bench"),
    ("switching", ("rise", "fall"), "no output edge of the switching model passes, so the "
                                    "switching victim has nothing to bench"),
])
def test_bench_keys_none_pass(kind, keys, message):
    model = {"cell": DFF, "verdicts": verdicts_entry()}
    for key in keys:
        model["verdicts"][kind][key].update(passes=False, ratio=1.5)
    with pytest.raises(BenchError) as caught:
        benched_keys(model, PATH)
    assert str(caught.value) == f"{PATH}: {message}"


@pytest.mark.parametrize("model, message", [
    ({"cell": DFF}, "no key verdicts"),
    (dropped("verdicts", "switching"), "no key verdicts.switching"),
    (with_verdict("glitch", "high", ratio="low"), "verdicts.glitch.high.ratio is 'low', not a "
                                                  "finite number"),
])
def test_bench_keys_unreadable(model, message):
    with pytest.raises(BenchError) as caught:
        benched_keys(model, PATH)
    assert str(caught.value) == f"{PATH}: {message}"


# COMMITTED MODELS
def committed(cell):
    path = ROOT / "models" / "tt" / f"{cell}.json"
    return path, json.loads(path.read_text())


def test_bench_keys_of_the_committed_model():
    # DFFHQNx1's falling switching model misses its held-out list at tt, so it is not benched
    path, model = committed(DFF)
    assert benched_keys(model, path) == (["low", "high"], ["rise"])


@pytest.mark.parametrize("cell", CELLS)
def test_committed_verdicts(cell):
    path, model = committed(cell)
    kinds = {"overshoot", "glitch"} | ({"switching"} if cell in delay.SWITCHING else set())
    assert set(model["verdicts"]) == kinds
    for kind in kinds:
        passing(model, kind, path)
    for edge in ("rise", "fall"):
        rebuilt = overshoot_verdict(model["waveform"][edge]["held_out"])
        stored = model["verdicts"]["overshoot"][edge]
        assert stored["passes"] is rebuilt["passes"]
        assert stored["ratio"] == pytest.approx(rebuilt["ratio"], rel=1e-5)
        assert stored["at"] == rebuilt["at"]
