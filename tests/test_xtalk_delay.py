import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tocsin.cell.liberty import read_library, table_entry
from tocsin.kit import read_header, write_cell_netlist
from tocsin.spice import Runner
from tocsin.xtalk import delay, glitch
from tocsin.xtalk.glitch import XtalkError
from tocsin.xtalk.nets import Point, read_layers, route

ROOT = Path(__file__).resolve().parent.parent
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
FAR_F = 0.5119e-15                 # D pin of DFFHQNx1 in our tt Liberty
POINT = Point("rc", "M2", 70, 0.4, 30, 600)
QUIET_S = 150e-12
LIST_PS = tuple(range(-120, 61, 15))
WINDOW_OHM = 2660.0                # simulated PMOS RON of DFFHQNx1 at tt
EDGES = ("rise", "fall")
DFFHQN_STORED = {"n_m10_g", "n_m11_g", "n_m22_g", "n_m23_g"}


def close(value, rel=1e-9):
    # no absolute floor, which would pass any two values in ps
    return pytest.approx(value, rel=rel, abs=0)


# PICK
@pytest.mark.parametrize("kind, arrivals, kept", [
    ("against", (140, 190, 170), 1),
    ("against", (170, 190, 140), 1),
    ("against", (140, 170), 1),
    ("against", (170, 140), 0),
    ("with", (140, 100, 120), 1),
    ("with", (120, 100, 140), 1),
    ("with", (100, 120), 0),
    ("with", (120, 100), 1),
])
def test_pick(kind, arrivals, kept):
    offsets = [index * 15e-12 for index in range(len(arrivals))]
    assert delay.pick(kind, offsets, [arrival * 1e-12 for arrival in arrivals]) == kept


@pytest.mark.parametrize("kind, offsets, arrivals, message", [
    ("quiet", [0.0, 1.0], [1.0, 2.0], "kind 'quiet'"),
    ("against", [0.0, 1.0], [1.0], "2 offsets and 1 arrivals"),
    ("with", [], [], "0 offsets and 0 arrivals"),
    ("with", [0.0, 1.0], [1.0, math.nan], "not a number"),
])
def test_pick_bad_input(kind, offsets, arrivals, message):
    with pytest.raises(XtalkError, match=message):
        delay.pick(kind, offsets, arrivals)


# SEARCH
def synthetic(change_ps, calls=None):
    """A simulate for search whose far end arrives change_ps(offset) after QUIET_S, both in ps
    from the quiet arrival."""
    def simulate(offsets):
        if calls is not None:
            calls.append(len(offsets))
        return [QUIET_S + change_ps((offset - QUIET_S) * 1e12) * 1e-12 for offset in offsets]
    return simulate


def search(kind, change_ps, calls=None, **options):
    return delay.search(kind, QUIET_S, synthetic(change_ps, calls), offsets_ps=LIST_PS,
                              **options)


def cliff_at(sign, cliff_ps, rate=0.2, base=20.0):
    """base ps at -120 ps, growing at rate up to the cliff, none from it on."""
    return lambda offset: sign * (base + rate * (offset + 120)) if offset < cliff_ps else 0.0


def relative_ps(found):
    return ((found["offset_s"] - QUIET_S) * 1e12, (found["far_s"] - QUIET_S) * 1e12)


# The list is -120 to +60 ps by 15 ps, so the sweep keeps 0 ps at 44 ps and the cliff lies
# between 0 and 15 ps. Each round simulates halfway to both neighbours of the kept offset:
#   -7.5 and 7.5 (past the cliff), keeps 0
#   -3.75 and 3.75, keeps 3.75 at 20 + 0.2 x 123.75 = 44.75
#   1.875 and 5.625, keeps 5.625
#   4.6875 and 6.5625, keeps 6.5625 at 20 + 0.2 x 126.5625 = 45.3125
#   6.09375 and 7.03125 (past the cliff), keeps 6.5625
@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_refines_the_cliff(kind, sign):
    calls = []
    found = search(kind, cliff_at(sign, 7.0), calls, refine=5)

    offset, change = relative_ps(found)
    assert calls == [13, 2, 2, 2, 2, 2]
    assert found["swept"] == 13
    assert offset == close(6.5625, rel=1e-6)
    assert change == close(sign * 45.3125, rel=1e-6)


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_without_refine(kind, sign):
    found = search(kind, cliff_at(sign, 7.0), refine=0)
    offset, change = relative_ps(found)
    assert abs(offset) < 1e-6
    assert change == close(sign * 44.0, rel=1e-6)


def interior_peak(sign):
    """40 ps at +5.5 ps, falling 2 ps a ps either side of it."""
    return lambda offset: sign * max(0.0, 40.0 - 2.0 * abs(offset - 5.5))


# The sweep keeps 0 ps at 29 ps, and the change falls most from +15 to +30 ps, away from the
# peak. The rounds keep 7.5 ps at 36, then 3.75 ps at 36.5, then 5.625 ps at 39.75, which the
# fourth round's 4.6875 ps (38.375) and 6.5625 ps (37.875) do not pass.
@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_refines_a_peak_inside_an_interval(kind, sign):
    calls = []
    found = search(kind, interior_peak(sign), calls, refine=4)

    offset, change = relative_ps(found)
    assert calls == [13, 2, 2, 2, 2]
    assert offset == close(5.625, rel=1e-6)
    assert change == close(sign * 39.75, rel=1e-6)


# The change grows to 0.4 * 219 = 87.6 ps at +99 ps and drops to none at +100 ps. The list ends
# at +60 ps still moving 72 ps, so the sweep adds +75, +90 and +105 ps, where it has returned.
# The rounds keep 97.5, 97.5, 99.375, 99.375 and then 99.84375 ps at 0.4 * 219.84375 = 87.9375 ps.
def late_cliff(sign):
    return cliff_at(sign, 100.0, rate=0.4, base=0.0)


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_extends_to_a_late_cliff(kind, sign):
    calls = []
    found = search(kind, late_cliff(sign), calls, limit=3, refine=5)

    offset, change = relative_ps(found)
    assert calls == [13, 1, 1, 1] + [2] * 5
    assert found["swept"] == 16
    assert offset == close(99.84375, rel=1e-6)
    assert change == close(sign * 87.9375, rel=1e-6)


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_still_moving_past_the_limit(kind, sign):
    moved = re.escape(f"{sign * 84:+g}")
    with pytest.raises(XtalkError, match=rf"^case: {delay.KINDS[kind]}: the far end still "
                                         rf"moves {moved} ps at offset \+90 ps, 2 offsets"):
        search(kind, late_cliff(sign), limit=2, where="case")


def flat_with_tail(sign, tail_ps):
    """30 ps from -50 to -10 ps, tail_ps around the list's last offset of +60 ps."""
    def change(offset):
        if -50 < offset < -10:
            return sign * 30.0
        return sign * tail_ps if 50 < offset < 70 else 0.0
    return change


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
@pytest.mark.parametrize("tail_ps, swept", [(0.099, 13), (0.101, 14)])
def test_search_return_tolerance(kind, sign, tail_ps, swept):
    found = search(kind, flat_with_tail(sign, tail_ps))
    assert found["swept"] == swept
    assert relative_ps(found)[1] == close(sign * 30.0)


def falling_from_first(sign):
    return lambda offset: sign * max(0.0, 40.0 - 0.4 * (offset + 120))


def opposite_with_late_tail(sign):
    """The other kind's change everywhere, and 0.05 ps of this kind's at the last offset."""
    return lambda offset: sign * (0.05 if offset > 50 else -10.0)


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
@pytest.mark.parametrize("change, end, where", [(falling_from_first, "first", "-420 ps"),
                                                (opposite_with_late_tail, "last", "\\+60 ps")])
def test_search_kept_at_an_end(kind, sign, change, end, where):
    with pytest.raises(XtalkError, match=f"^case: {delay.KINDS[kind]}: the kept offset "
                                         f"{where} is the {end} of the sweep"):
        search(kind, change(sign), where="case")


# Not strict, the same sweeps keep their end offset unrefined and name the end
@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
@pytest.mark.parametrize("change, end, offset_ps", [(falling_from_first, "first", -420.0),
                                                    (opposite_with_late_tail, "last", 60.0)])
def test_search_not_strict_keeps_an_end(kind, sign, change, end, offset_ps):
    calls = []
    found = search(kind, change(sign), calls, strict=False)
    assert found["end"] == end
    assert relative_ps(found)[0] == close(offset_ps, rel=1e-9)
    assert all(count == 1 for count in calls[1:])


def peak_before_the_list(sign):
    """The change peaks at -150 ps, 30 ps before the list's first offset, and falls 0.5 ps a ps
    either side of it."""
    return lambda offset: sign * max(0.0, 50.0 - 0.5 * abs(offset + 150))


@pytest.mark.parametrize("kind, sign", [("against", 1), ("with", -1)])
def test_search_grows_at_its_early_end(kind, sign):
    # the list starts at -120 ps with 15 ps spacing, so -135, -150 and -165 ps are added
    found = search(kind, peak_before_the_list(sign))
    assert found["swept"] == 13 + 3
    assert relative_ps(found) == close((-150.0, sign * 50.0))


@pytest.mark.parametrize("simulate, message", [
    (lambda offsets: [QUIET_S] * (len(offsets) - 1), "12 arrivals for 13 offsets"),
    (lambda offsets: [math.nan] * len(offsets), "an arrival is not a number"),
])
def test_search_bad_simulate(simulate, message):
    with pytest.raises(XtalkError, match=message):
        delay.search("against", QUIET_S, simulate, offsets_ps=LIST_PS)


@pytest.mark.parametrize("kind, offsets_ps, message", [
    ("quiet", delay.OFFSETS_PS, "kind 'quiet'"),
    ("against", (0, 15), "not three or more, rising"),
    ("with", (0, 15, 15), "not three or more, rising"),
    ("with", (30, 15, 45), "not three or more, rising"),
])
def test_search_bad_list(kind, offsets_ps, message):
    with pytest.raises(XtalkError, match=message):
        delay.search(kind, QUIET_S, synthetic(cliff_at(1, 7.0)), offsets_ps=offsets_ps)


# STOP
# The clock's 50% point is at 212.5 ps, so a quiet settle time of 600 ps is a response of
# 387.5 ps, added to the later of the settle time and the ramp's end
@pytest.mark.parametrize("stop_ps, settle_ps, ramp_end_ps, found_ps", [
    (2000, 600, 500, 987.5),
    (2000, 600, 600.001, 987.501),
    (2000, 600, 800, 1187.5),
    (2000, 800, 600, 1387.5),
    (987.6, 600, 500, 987.5),
    (987.4, 600, 500, 987.4),
    (1187.4, 600, 800, 1187.4),
    (2000, 212.501, 100, 212.502),
])
def test_offset_stop(stop_ps, settle_ps, ramp_end_ps, found_ps):
    found = delay.offset_stop(stop_ps * 1e-12, settle_ps * 1e-12, ramp_end_ps * 1e-12)
    assert found == close(found_ps * 1e-12, rel=1e-12)


@pytest.mark.parametrize("stop_s, settle_s, ramp_end_s, message", [
    (2e-9, 212.5e-12, 100e-12, "settles at 212.5000 ps, not after the clock's 50% point"),
    (2e-9, 100e-12, 100e-12, "settles at 100.0000 ps"),
    (2e-9, math.nan, 100e-12, "not a number"),
    (2e-9, 600e-12, math.inf, "not a number"),
    (math.nan, 600e-12, 100e-12, "not a number"),
])
def test_offset_stop_bad_input(stop_s, settle_s, ramp_end_s, message):
    with pytest.raises(XtalkError, match=message):
        delay.offset_stop(stop_s, settle_s, ramp_end_s)


# SEARCHES SIDE BY SIDE
def asking(rounds):
    """A search that asks for each list of offsets in turn and returns what it was sent."""
    answers = []
    for offsets in rounds:
        answers.append((yield offsets))
    return {"answers": answers}


def doubling(calls, failing=None):
    """A simulate_all whose arrival is twice the offset, except for the key in failing, whose
    answer in its first round is that exception."""
    def simulate_all(requests):
        calls.append({key: list(offsets) for key, offsets in requests.items()})
        answers = {key: [2 * offset for offset in offsets] for key, offsets in requests.items()}
        if failing is not None and failing[0] in answers and len(calls) == 1:
            answers[failing[0]] = failing[1]
        return answers
    return simulate_all


def test_drive_in_lockstep():
    calls = []
    searches = {"a": asking([[1.0, 2.0], [3.0]]), "b": asking([[10.0], [20.0, 30.0]]),
                "c": asking([])}
    found = delay.drive(searches, doubling(calls))

    assert calls == [{"a": [1.0, 2.0], "b": [10.0]}, {"a": [3.0], "b": [20.0, 30.0]}]
    assert found == {"a": {"answers": [[2.0, 4.0], [6.0]]},
                     "b": {"answers": [[20.0], [40.0, 60.0]]}, "c": {"answers": []}}


def test_drive_with_nothing_to_ask():
    calls = []
    assert delay.drive({"c": asking([])}, doubling(calls)) == {"c": {"answers": []}}
    assert calls == []


def test_guarded_error_ends_its_own_search():
    calls = []
    searches = {"a": delay.guarded(asking([[1.0], [2.0], [3.0]])),
                "b": delay.guarded(asking([[10.0], [20.0]]))}
    failing = ("b", XtalkError("deck_b.sp: no value of far_0"))
    found = delay.drive(searches, doubling(calls, failing))

    assert calls == [{"a": [1.0], "b": [10.0]}, {"a": [2.0]}, {"a": [3.0]}]
    assert found == {"a": {"answers": [[2.0], [4.0], [6.0]]},
                     "b": {"error": "deck_b.sp: no value of far_0"}}


def test_unguarded_error_stops_the_drive():
    failing = ("b", XtalkError("deck_b.sp: no value of far_0"))
    with pytest.raises(XtalkError, match="^deck_b.sp: no value of far_0$"):
        delay.drive({"a": asking([[1.0], [2.0]]), "b": asking([[10.0], [20.0]])},
                          doubling([], failing))


def test_guarded_passes_other_exceptions():
    # only XtalkError is a case's own failure, anything else is a fault of the run
    failing = ("a", ValueError("garbled"))
    with pytest.raises(ValueError, match="garbled"):
        delay.drive({"a": delay.guarded(asking([[1.0], [2.0]]))},
                          doubling([], failing))


# Two offset searches of different cases that take the same rounds share every call
def test_drive_two_offset_searches():
    calls = []
    searches = {kind: delay.search_steps(kind, QUIET_S, LIST_PS, refine=2)
                for kind in delay.KINDS}
    changes = {"against": cliff_at(1, 7.0), "with": cliff_at(-1, 7.0)}

    def simulate_all(requests):
        calls.append({key: len(offsets) for key, offsets in requests.items()})
        return {key: synthetic(changes[key])(offsets) for key, offsets in requests.items()}

    found = delay.drive(searches, simulate_all)
    assert calls == [{"against": 13, "with": 13}] + [{"against": 2, "with": 2}] * 2
    for kind, sign in (("against", 1), ("with", -1)):
        assert relative_ps(found[kind]) == close((3.75, sign * 44.75), rel=1e-6)


# READER
CASES = ((POINT, "quiet", None), (POINT, "against", 120e-12))


def delay_values(edge, **changes):
    # pin 98.1 ps and 135.9 ps, far end 121.4 ps and 167.8 ps after the clock at 212.5 ps, and
    # the quiet far end settled 402.4 ps after it
    start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    outward = 1 if edge == "rise" else -1
    values = {"far0": (start + 0.001, start - 0.002), "clk": (212.5e-12, 212.5e-12),
              "pin": (310.6e-12, 348.4e-12), "far": (333.9e-12, 380.3e-12),
              "end": (end - 0.001, end + 0.004 if edge == "fall" else end - 0.004),
              "inhi": (251.3e-12, 252.7e-12), "inlo": (281.9e-12, 283.1e-12)}
    found = {f"{name}_{index}": pair[index] for name, pair in values.items() for index in (0, 1)}
    found.update({"settle_0": 614.9e-12, "peak_0": end + outward * 0.0002})
    found.update(changes)
    return {"measures": found}


def read(edge, **changes):
    return delay.read_delays(delay_values(edge, **changes), "deck.sp", CASES, VDD, edge)


@pytest.mark.parametrize("edge", EDGES)
def test_read_delays(edge):
    quiet, against = read(edge)
    assert quiet["pin_ps"] == close(98.1)
    assert quiet["far_ps"] == close(121.4)
    assert quiet["far_s_abs"] == close(333.9e-12)
    assert against["pin_ps"] == close(135.9)
    assert against["far_ps"] == close(167.8)
    assert against["far_s_abs"] == close(380.3e-12)
    assert quiet["settle_s"] == close(614.9e-12)
    assert "settle_s" not in against


# 1% of 0.7 V is 7 mV at t = 0, 10% is 70 mV at the end of the window
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.00699, -0.00699])
def test_read_far_end_at_start_inside(edge, offset):
    start = 0.0 if edge == "rise" else VDD
    read(edge, far0_1=start + offset)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.00701, -0.00701])
def test_read_far_end_at_start_off_rail(edge, offset):
    start = 0.0 if edge == "rise" else VDD
    label = re.escape(delay.case_label(*CASES[1]))
    with pytest.raises(XtalkError, match=f"^deck.sp: {label}: far end at .* at t = 0, off its"):
        read(edge, far0_1=start + offset)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.0699, -0.0699])
def test_read_settled_inside(edge, offset):
    end = VDD if edge == "rise" else 0.0
    read(edge, end_1=end + offset)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.0701, -0.0701])
def test_read_not_settled(edge, offset):
    end = VDD if edge == "rise" else 0.0
    label = re.escape(delay.case_label(*CASES[1]))
    with pytest.raises(XtalkError, match=f"{label}: far end at .* end of the window, not settled"):
        read(edge, end_1=end + offset)


# the settle band is 2% of 0.7 V, 14 mV, and only the quiet case is held to it
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.01399, -0.01399])
def test_read_quiet_end_inside_the_band(edge, offset):
    end = VDD if edge == "rise" else 0.0
    quiet, _ = read(edge, end_0=end + offset)
    assert quiet["settle_s"] == close(614.9e-12)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset", [0.01401, -0.01401])
def test_read_quiet_end_outside_the_band(edge, offset):
    end = VDD if edge == "rise" else 0.0
    label = re.escape(delay.case_label(*CASES[0]))
    with pytest.raises(XtalkError, match=f"^deck.sp: {label}: far end at .* end of the window, "
                                         "outside the 0.02 VDD band"):
        read(edge, end_0=end + offset)


# The far end's peak past its new rail, upward for rise and downward for fall
@pytest.mark.parametrize("edge, peak, fails", [
    ("rise", VDD + 0.01399, False), ("rise", VDD + 0.01401, True),
    ("fall", -0.01399, False), ("fall", -0.01401, True),
])
def test_read_quiet_peak(edge, peak, fails):
    if not fails:
        read(edge, peak_0=peak)
        return
    label = re.escape(delay.case_label(*CASES[0]))
    with pytest.raises(XtalkError, match=f"^deck.sp: {label}: far end reaches .*, past the 0.02 "
                                         "VDD band"):
        read(edge, peak_0=peak)


@pytest.mark.parametrize("edge", EDGES)
def test_read_settle_after_the_arrival(edge):
    read(edge, settle_0=333.901e-12)
    with pytest.raises(XtalkError, match=r"settles at 333.9000 ps, not after its arrival"):
        read(edge, settle_0=333.9e-12)


@pytest.mark.parametrize("edge", EDGES)
def test_read_switching_case_needs_no_settle(edge):
    _, against = read(edge, settle_1=math.nan, peak_1=math.nan)
    assert "settle_s" not in against


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("name", [f"{name}_{index}" for name in delay.MEASURES
                                  for index in (0, 1)]
                         + [f"{name}_0" for name in delay.QUIET_MEASURES])
def test_read_missing(edge, name):
    values = delay_values(edge)
    del values["measures"][name]
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        delay.read_delays(values, "deck.sp", CASES, VDD, edge)
    with pytest.raises(XtalkError, match=f"no value of {name}$"):
        read(edge, **{name: math.nan})


@pytest.mark.parametrize("name", ["pin_1", "far_1"])
def test_read_arrival_at_the_clock(name):
    read("rise", **{name: 212.501e-12})
    with pytest.raises(XtalkError, match="an arrival before the clock edge"):
        read("rise", **{name: 212.5e-12})


def test_read_unknown_edge():
    with pytest.raises(XtalkError, match="edge 'middle'"):
        delay.read_delays(delay_values("rise"), "deck.sp", CASES, VDD, "middle")


@pytest.mark.parametrize("edge", EDGES)
def test_read_input_crossings(edge):
    quiet, against = read(edge)
    assert (quiet["input_high_s"], quiet["input_low_s"]) == (251.3e-12, 281.9e-12)
    assert (against["input_high_s"], against["input_low_s"]) == (252.7e-12, 283.1e-12)


# The clock's 50% point lies 200 ps plus half of its 25 ps ramp after t = 0, and the deck's
# PWL source puts it there to 0.01 ps
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("shift_ps", [0.0099, -0.0099])
def test_read_clock_inside(edge, shift_ps):
    quiet, _ = read(edge, clk_0=(212.5 + shift_ps) * 1e-12)
    assert quiet["far_ps"] == close(121.4 - shift_ps)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("shift_ps, found", [(0.0101, "212.5101"), (-0.0101, "212.4899")])
def test_read_clock_off(edge, shift_ps, found):
    label = re.escape(delay.case_label(*CASES[1]))
    with pytest.raises(XtalkError, match=f"^deck.sp: {label}: the clock crosses 50% at {found} "
                                         r"ps, not at 212.5000 ps$"):
        read(edge, clk_1=(212.5 + shift_ps) * 1e-12)


# DECK TEXT
@pytest.fixture(scope="module")
def built(kit, tt_corner, tmp_path_factory):
    netlist = write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("xtalk_delay_netlist"))
    layers = read_layers(kit.setrc_file, read_header(kit.header_file))

    def deck(edge, cases, form="rc", cell=DFF, settles=None):
        return delay.delay_deck(kit, tt_corner, cell, netlist, edge, form, cases, layers,
                                      FAR_F, WINDOW_OHM, settles=settles)
    return {"deck": deck, "layers": layers}


def transient_blocks(text):
    """The alterparam values and the other control lines of each transient, in order."""
    blocks = []
    values = {}
    lines = []
    for line in text.splitlines():
        match = re.match(r"^alterparam (\w+)=(\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif line in ("reset", "destroy all") or line.startswith(("tran ", "meas ")):
            lines.append(line)
        if line == "destroy all":
            blocks.append((values, lines))
            values, lines = {}, []
    return blocks


# rise: the victim starts at 0 V, so a quiet aggressor sits at 0 V, against falls, with rises
@pytest.mark.parametrize("edge, levels", [
    ("rise", [(0.0, 0.0), (0.7, 0.0), (0.0, 0.7)]),
    ("fall", [(0.7, 0.7), (0.0, 0.7), (0.7, 0.0)]),
])
def test_deck_aggressor_levels(built, edge, levels):
    cases = [(POINT, "quiet", None), (POINT, "against", 150e-12), (POINT, "with", 150e-12)]
    deck, kept = built["deck"](edge, cases)
    blocks = transient_blocks(deck.text)

    assert kept == cases
    assert deck.transients == len(blocks) == 3
    assert [(values["afrom"], values["ato"]) for values, _ in blocks] == levels
    assert [values["astart"] for values, _ in blocks[1:]] == [close(135e-12)] * 2
    assert all(values["tr"] == close(30e-12) and values["rdrv"] == 600 for values, _ in blocks)


# The stage input is probed on the NMOS gate of the output stage (N11 in the extracted
# netlist), at 0.8 and 0.2 of VDD, and it falls while QN rises. Only the quiet case measures
# the far end's last entry into 2% of VDD around its new rail (0.686 V rising, 0.014 V
# falling) and its peak toward that rail.
@pytest.mark.parametrize("edge, input_edge, settle, peak", [
    ("rise", "fall", "0.686 rise", "max"),
    ("fall", "rise", "0.014 fall", "min"),
])
def test_deck_measures(built, edge, input_edge, settle, peak):
    deck, _ = built["deck"](edge, [(POINT, "quiet", None), (POINT, "with", 150e-12)])
    blocks = transient_blocks(deck.text)
    assert len(blocks) == 2
    for index, (_, lines) in enumerate(blocks):
        stop = float(lines[1].split()[2])
        assert lines[1] == f"tran 9.99e-13 {lines[1].split()[2]} 0 9.99e-13"
        quiet = [f"meas tran settle_{index} when v(vic10)={settle}=last",
                 f"meas tran peak_{index} {peak} v(vic10)"] if index == 0 else []
        assert lines[2:] == [
            f"meas tran far0_{index} find v(vic10) at=0",
            f"meas tran clk_{index} when v(clk)=0.35 rise=1",
            f"meas tran pin_{index} when v(qn)=0.35 {edge}=last",
            f"meas tran far_{index} when v(vic10)=0.35 {edge}=last",
            f"meas tran end_{index} find v(vic10) at={stop - 2 * 9.99e-13:.6g}",
            f"meas tran inhi_{index} when v(xdut.n_m11_g)=0.56 {input_edge}=last",
            f"meas tran inlo_{index} when v(xdut.n_m11_g)=0.14 {input_edge}=last",
            *quiet, "destroy all"]
    names = delay.MEASURES + delay.QUIET_MEASURES
    assert deck.measures == (tuple(f"{name}_0" for name in names)
                             + tuple(f"{name}_1" for name in delay.MEASURES))


@pytest.mark.parametrize("edge, level, sense", [("rise", 0.686, "rise"), ("fall", 0.014, "fall")])
def test_settle_level(edge, level, sense):
    found = delay.settle_level(edge, VDD)
    assert found == (close(level), sense)


def test_settle_level_unknown_edge():
    with pytest.raises(XtalkError, match="edge 'middle'"):
        delay.settle_level("middle", VDD)


# rise stores QN low, which the four gate nets hold at VDD
@pytest.mark.parametrize("edge, data, stored", [("rise", "0", "0.7"), ("fall", "0.7", "0")])
def test_deck_cell(built, edge, data, stored):
    deck, _ = built["deck"](edge, [(POINT, "quiet", None)])
    text = deck.text
    assert re.search(rf"^vd d 0 {data}$", text, re.MULTILINE)
    assert re.search(r"^vclk clk 0 pwl\(0 0 2e-10 0 2.25e-10 0.7\)$", text, re.MULTILINE)
    assert re.search(r"^xdut vss vdd clk d qn DFFHQNx1_ASAP7_75t_R$", text, re.MULTILINE)
    line = re.search(r"^\.ic .*$", text, re.MULTILINE).group(0)
    found = dict(re.findall(r"v\(xdut\.(\S+)\)=(\S+)", line))
    assert set(found) == DFFHQN_STORED
    assert set(found.values()) == {stored}


# The window of the quiet case is the quiet victim's plus the clock's 200 ps lead and the 200 ps
# allowance. An aggressor ramp that starts before the clock (135 ps) leaves it as it is, and
# one that starts 35 ps after it (235 ps) moves the end out by 35 ps.
def test_deck_window(built):
    cases = [(POINT, "quiet", None), (POINT, "against", 150e-12), (POINT, "against", 250e-12)]
    deck, _ = built["deck"]("rise", cases)
    stops = [float(lines[1].split()[2]) for _, lines in transient_blocks(deck.text)]
    quiet = glitch.window(POINT, built["layers"], FAR_F, WINDOW_OHM)

    assert stops[0] == close(quiet + 400e-12, rel=1e-5)
    assert stops[1] == close(quiet + 400e-12, rel=1e-5)
    assert stops[2] - stops[1] == close(35e-12, rel=1e-4)


# Today's window on this point ends at 835.9 ps. With a quiet settle time of 500 ps the quiet
# case keeps it, an aggressor whose ramp ends at 150 ps runs to 500 + (500 - 212.5) ps, and one
# whose ramp ends at 690 ps runs 190 ps longer.
def test_deck_window_from_the_settle_time(built):
    cases = [(POINT, "quiet", None), (POINT, "against", 150e-12), (POINT, "with", 675e-12)]
    today, _ = built["deck"]("rise", cases)
    deck, _ = built["deck"]("rise", cases, settles={POINT: 500e-12})
    stops = [float(lines[1].split()[2]) for _, lines in transient_blocks(deck.text)]
    before = [float(lines[1].split()[2]) for _, lines in transient_blocks(today.text)]

    assert before[:2] == [close(835.9e-12, rel=1e-4)] * 2
    assert stops[0] == before[0]
    assert stops[1:] == [close(787.5e-12, rel=1e-6), close(977.5e-12, rel=1e-6)]
    ends = [float(lines[6].split("=")[1]) for _, lines in transient_blocks(deck.text)]
    assert ends[1] == close(787.5e-12 - 2 * 9.99e-13, rel=1e-5)


def test_deck_window_never_longer(built):
    cases = [(POINT, "against", 150e-12)]
    today, _ = built["deck"]("rise", cases)
    limit = float(transient_blocks(today.text)[0][1][1].split()[2])
    deck, _ = built["deck"]("rise", cases, settles={POINT: limit})
    assert float(transient_blocks(deck.text)[0][1][1].split()[2]) == limit


@pytest.mark.parametrize("settles, message", [
    ({}, "against aggressor at 150 ps: no quiet settle time"),
    ({POINT: 212.5e-12}, "against aggressor at 150 ps: the quiet far end settles at 212.5000 ps"),
    ({POINT: math.nan}, "against aggressor at 150 ps: .* is not a number"),
])
def test_deck_window_bad_settle(built, settles, message):
    with pytest.raises(XtalkError, match=message):
        built["deck"]("rise", [(POINT, "quiet", None), (POINT, "against", 150e-12)],
                      settles=settles)


def test_deck_ramp_after_start(built):
    built["deck"]("rise", [(POINT, "against", 15.001e-12)])
    with pytest.raises(XtalkError, match="ramp starts at 0 ps, not after t = 0"):
        built["deck"]("rise", [(POINT, "against", 15e-12)])


@pytest.mark.parametrize("edge, cases, kwargs, message", [
    ("rise", [(POINT, "quiet", 150e-12)], {}, "a quiet aggressor has no offset"),
    ("rise", [(POINT, "against", None)], {}, "a switching aggressor needs an offset"),
    ("rise", [(POINT, "nokit", 150e-12)], {}, "aggressor 'nokit'"),
    ("middle", [(POINT, "quiet", None)], {}, "edge 'middle'"),
    ("rise", [(POINT, "quiet", None)], {"cell": "nokit_cell"}, "nokit_cell: not a flop"),
    ("rise", [(POINT, "quiet", None)], {"form": "pi"}, "no pi case"),
])
def test_deck_bad_case(built, edge, cases, kwargs, message):
    with pytest.raises(XtalkError, match=message):
        built["deck"](edge, cases, **kwargs)


# REFERENCE
MID_PS = delay.OFFSETS_PS[len(delay.OFFSETS_PS) // 2]
# An aggressor against a rising victim 15 ps after its quiet far-end arrival pushes the far end
# back under 50% once it has crossed, so the waveform crosses three times
LATE_PS = 15
AGREEMENT_PS = 0.01
CHUNK = 4


@pytest.fixture(scope="module")
def bench(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    scratch = tmp_path_factory.mktemp("xtalk_delay")
    netlist = write_cell_netlist(kit, DFF, scratch / "netlist")
    layers = read_layers(kit.setrc_file, read_header(kit.header_file))
    model = json.loads((ROOT / "models" / "tt" / f"{DFF}.json").read_text())
    runner = Runner(scratch / "build", kit.osdi, jobs=min(4, spice_share), progress=False,
                    cache=deck_cache)

    def deck(edge, cases, name, settles=None):
        # the window is sized by the device that drives the new level
        resistance = glitch.window_resistance(model, "high" if edge == "rise" else "low")
        made, kept = delay.delay_deck(kit, tt_corner, DFF, netlist, edge, "rc", cases,
                                            layers, FAR_F, resistance, settles=settles)
        made.name += f"_{name}"
        return made, kept

    def run(decks, label):
        results = runner.run([made for made, _ in decks], label=label)
        found = []
        for (made, kept), result in zip(decks, results):
            figures = delay.read_delays(result, made.path, kept, tt_corner.vdd,
                                              "rise" if "/rise_" in made.name else "fall")
            print(f"{made.name}: {made.transients} transients, {result['seconds']:.2f} s of "
                  f"ngspice CPU, {result['seconds'] / made.transients:.2f} s each")
            found.append((made, kept, result, figures))
        return found

    return {"deck": deck, "run": run, "layers": layers, "vdd": tt_corner.vdd}


@pytest.fixture(scope="module")
def quiet_runs(bench):
    decks = []
    for edge in EDGES:
        made, kept = bench["deck"](edge, [(POINT, "quiet", None)], "quiet")
        decks.append((with_waveform(made, "vic10"), kept))
    return dict(zip(EDGES, bench["run"](decks, "xtalk delay quiet")))


@pytest.fixture(scope="module")
def quiet(quiet_runs):
    return {edge: figures[0] for edge, (_, _, _, figures) in quiet_runs.items()}


def reversed_aggressor(text):
    """The deck with every aggressor's start and end levels swapped."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("alterparam afrom=")]
    ends = [index for index, line in enumerate(lines) if line.startswith("alterparam ato=")]
    assert len(starts) == len(ends) == 3
    for start, end in zip(starts, ends):
        first, second = lines[start].split("=")[1], lines[end].split("=")[1]
        lines[start], lines[end] = f"alterparam afrom={second}", f"alterparam ato={first}"
    return "\n".join(lines) + "\n"


def with_waveform(made, far):
    text, count = re.subn(r"^destroy all$", "set wr_singlescale\nwrdata xtalk_delay.dat v(clk) "
                          f"v(qn) v({far})\ndestroy all", made.text, flags=re.MULTILINE)
    assert count == 1
    made.text = text
    made.vectors = ("xtalk_delay",)
    return made


@pytest.fixture(scope="module")
def mid(bench, quiet):
    decks = {}
    for edge in EDGES:
        offset = quiet[edge]["far_s_abs"] + MID_PS * 1e-12
        cases = [(POINT, "quiet", None), (POINT, "against", offset), (POINT, "with", offset)]
        decks[edge, "forward"] = bench["deck"](edge, cases, "mid")
        made, kept = bench["deck"](edge, cases, "mid_reversed")
        made.text = reversed_aggressor(made.text)
        decks[edge, "reversed"] = (made, kept)
    offset = quiet["rise"]["far_s_abs"] + LATE_PS * 1e-12
    made, kept = bench["deck"]("rise", [(POINT, "against", offset)], "late_waveform")
    decks["rise", "waveform"] = (with_waveform(made, "vic10"), kept)
    found = bench["run"](list(decks.values()), "xtalk delay mid offset")
    return dict(zip(decks, found))


def lumped_liberty_ps(table, load_ff):
    """Our tt Liberty at 20 ps of clock slew, linear in load between 11.52 fF and 23.04 fF."""
    library = read_library(ROOT / "lib" / "tt" / f"{DFF}.lib")
    low, high = (table_entry(library, DFF, "QN", "CLK", "rising_edge", table, 20, load)
                 for load in (11.52, 23.04))
    assert 11.52 < load_ff < 23.04
    return low + (high - low) * (load_ff - 11.52) / (23.04 - 11.52)


# The route's resistance shields the pin from part of its capacitance, and the far end lags
# the pin by the line's own delay, so the lumped Liberty figure lies between the two
@pytest.mark.xdist_group("xtalk_delay_quiet")
@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_quiet_delay(bench, quiet, edge):
    elements = route(POINT, bench["layers"], FAR_F)
    load_ff = (sum(elements["ground"]) + sum(elements["coupling"])) * 1e15
    lumped = lumped_liberty_ps(f"cell_{edge}", load_ff)
    figures = quiet[edge]
    print(f"{edge}: pin {figures['pin_ps']:.3f} ps, far end {figures['far_ps']:.3f} ps, Liberty "
          f"cell_{edge} {lumped:.3f} ps at {load_ff:.3f} fF lumped")
    assert figures["pin_ps"] < lumped < figures["far_ps"]

    # The stage input passes 0.8 and 0.2 of VDD in its own direction after CLK 50%, and on
    # this 13 fF route it has passed both before the pin reaches 50%
    crossings = [(figures[name] - 212.5e-12) * 1e12 for name in ("input_high_s", "input_low_s")]
    print(f"{edge}: stage input at 80% {crossings[0]:.3f} ps, at 20% {crossings[1]:.3f} ps")
    first, second = crossings if edge == "rise" else crossings[::-1]
    assert 0 < first < second < figures["pin_ps"]


@pytest.mark.xdist_group("xtalk_delay_quiet")
@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_mid_offset_changes(quiet, mid, edge):
    _, _, _, (own_quiet, against, speeding) = mid[edge, "forward"]
    changes = {}
    for name, figures in (("quiet", own_quiet), ("against", against), ("with", speeding)):
        changes[name] = figures["far_ps"] - quiet[edge]["far_ps"]
        print(f"{edge}, {name} at {MID_PS:+d} ps: pin {figures['pin_ps']:.3f} ps, far end "
              f"{figures['far_ps']:.3f} ps, change {changes[name]:+.3f} ps")
    assert abs(changes["quiet"]) < AGREEMENT_PS
    assert changes["against"] > 1.0
    assert changes["with"] < -1.0


# A reversed push-out aggressor switches with the victim, so its change must flip sign and
# match the speed-up of the forward deck
@pytest.mark.xdist_group("xtalk_delay_quiet")
@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_reversed_aggressor_flips_sign(mid, edge):
    *_, forward = mid[edge, "forward"]
    *_, backward = mid[edge, "reversed"]
    found = {}
    for name, figures in (("forward", forward), ("reversed", backward)):
        found[name] = [case["far_ps"] - figures[0]["far_ps"] for case in figures[1:]]
        print(f"{edge} {name}: against {found[name][0]:+.3f} ps, with {found[name][1]:+.3f} ps")
    assert found["forward"][0] > 1.0 and found["reversed"][0] < -1.0
    assert found["forward"][1] < -1.0 and found["reversed"][1] > 1.0
    assert abs(found["reversed"][0] - found["forward"][1]) < AGREEMENT_PS
    assert abs(found["reversed"][1] - found["forward"][0]) < AGREEMENT_PS


def crossings(time, wave, level):
    """Every crossing of a level in either sense, linear between samples."""
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    return time[index] + ((level - wave[index]) * (time[index + 1] - time[index])
                          / (wave[index + 1] - wave[index]))


@pytest.mark.xdist_group("xtalk_delay_quiet")
@pytest.mark.spice
def test_arrivals_agree_with_the_waveform(mid):
    _, _, result, (figures,) = mid["rise", "waveform"]
    samples = np.array(result["vectors"]["xtalk_delay"])
    assert samples.shape[1] == 4
    time, clock, pin, far = samples.T
    half = VDD / 2

    edge = crossings(time, clock, half)
    assert len(edge) == 1
    counts = {}
    misses = []
    for name, wave in (("pin", pin), ("far", far)):
        found = crossings(time, wave, half)
        counts[name] = len(found)
        value = (found[-1] - edge[0]) * 1e12
        print(f"{name}: deck {figures[f'{name}_ps']:.4f} ps, waveform last of {len(found)} "
              f"crossings {value:.4f} ps, first {(found[0] - edge[0]) * 1e12:.4f} ps")
        if not abs(figures[f"{name}_ps"] - value) <= AGREEMENT_PS:
            misses.append(f"{name}: deck {figures[f'{name}_ps']:.3f} ps, waveform {value:.3f} ps")
    assert not misses, "; ".join(misses)
    # the last crossing must differ from the first for the comparison to test it
    assert counts["far"] >= 3


# The quiet far end's last entry into 2% of VDD around its new rail, from its own waveform:
# rising through 0.686 V after a rise, falling through 0.014 V after a fall
@pytest.mark.spice
@pytest.mark.parametrize("edge, level, entering", [("rise", 0.686, 1), ("fall", 0.014, -1)])
def test_settle_agrees_with_the_waveform(quiet_runs, edge, level, entering):
    _, _, result, (figures,) = quiet_runs[edge]
    time, _, _, far = np.array(result["vectors"]["xtalk_delay"]).T
    rail = VDD if edge == "rise" else 0.0

    found = crossings(time, far, level)
    index = np.searchsorted(time, found) - 1
    sense = np.sign(far[index + 1] - far[index])
    entries = found[sense == entering]
    assert len(entries) >= 1
    # past the last entry the far end stays inside the band
    assert np.all(np.abs(far[time > entries[-1]] - rail) <= 0.014)
    print(f"{edge}: settle {figures['settle_s'] * 1e12:.4f} ps by the deck, "
          f"{entries[-1] * 1e12:.4f} ps on the waveform, far end arrival "
          f"{figures['far_s_abs'] * 1e12:.4f} ps")
    assert abs(figures["settle_s"] - entries[-1]) <= AGREEMENT_PS * 1e-12
    extreme = far.max() if edge == "rise" else far.min()
    assert result["measures"]["peak_0"] == close(extreme, rel=1e-5)


# The same switching cases to today's window and to the one the quiet settle time gives: two at
# the middle offset, whose ramps end before the settle time, and one against whose ramp ends
# 60 ps after it. Every arrival must agree to 1e-15 s.
SAME_S = 1e-15


@pytest.fixture(scope="module")
def shortened(bench, quiet):
    decks = {}
    for edge in EDGES:
        settle = quiet[edge]["settle_s"]
        offset = quiet[edge]["far_s_abs"] + MID_PS * 1e-12
        late = settle + 60e-12 - POINT.slew_ps * 0.5e-12
        cases = [(POINT, "against", offset), (POINT, "with", offset), (POINT, "against", late)]
        decks[edge, "today"] = bench["deck"](edge, cases, "today")
        decks[edge, "short"] = bench["deck"](edge, cases, "short", settles={POINT: settle})
    found = bench["run"](list(decks.values()), "xtalk delay shortened windows")
    return dict(zip(decks, found))


def stops(made):
    return [float(lines[1].split()[2]) for _, lines in transient_blocks(made.text)]


@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
def test_shortened_window_same_arrivals(quiet, shortened, edge):
    today, _, today_result, before = shortened[edge, "today"]
    short, _, short_result, after = shortened[edge, "short"]
    settle = quiet[edge]["settle_s"]
    response = settle - delay.CLOCK_HALF_S

    # the middle cases stop one response after the settle time, the late one after its ramp
    assert stops(short) == [close(settle + response, rel=1e-5)] * 2 + [
        close(settle + 60e-12 + response, rel=1e-5)]
    assert all(new < old for new, old in zip(stops(short), stops(today)))
    print(f"{edge}: {today_result['seconds']:.2f} s of ngspice CPU to {stops(today)}, "
          f"{short_result['seconds']:.2f} s to {stops(short)}")

    misses = []
    for index, (old, new) in enumerate(zip(before, after)):
        for name in ("far_s_abs", "input_high_s", "input_low_s"):
            if not abs(new[name] - old[name]) <= SAME_S:
                misses.append(f"case {index} {name}: {old[name]!r} to {new[name]!r}")
        if not abs(new["pin_ps"] - old["pin_ps"]) * 1e-12 <= SAME_S:
            misses.append(f"case {index} pin_ps: {old['pin_ps']!r} to {new['pin_ps']!r}")
    assert not misses, "; ".join(misses)


# FULL SEARCH
@pytest.mark.xdist_group("xtalk_delay_quiet")
@pytest.mark.spice
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("kind", list(delay.KINDS))
def test_search_on_the_reference(bench, quiet, edge, kind):
    figures_at = {}
    seconds = []

    def simulate(offsets):
        decks = []
        for start in range(0, len(offsets), CHUNK):
            cases = [(POINT, kind, offset) for offset in offsets[start:start + CHUNK]]
            decks.append(bench["deck"](edge, cases, f"{kind}_{len(figures_at) + start}"))
        arrivals = []
        for _, kept, result, figures in bench["run"](decks, f"xtalk delay {edge} {kind}"):
            seconds.append(result["seconds"])
            for (_, _, offset), case in zip(kept, figures):
                figures_at[offset] = case
                arrivals.append(case["far_s_abs"])
        return arrivals

    quiet_far = quiet[edge]["far_s_abs"]
    found = delay.search(kind, quiet_far, simulate, where=f"{POINT.label}, {edge}")
    for offset, arrival in zip(found["offsets_s"], found["arrivals_s"]):
        print(f"{edge} {kind} at {(offset - quiet_far) * 1e12:+9.4f} ps: change "
              f"{(arrival - quiet_far) * 1e12:+8.3f} ps")

    # every figure of the case from the kept offset's own transient
    kept = figures_at[found["offset_s"]]
    change = kept["far_ps"] - quiet[edge]["far_ps"]
    print(f"{edge} {kind}: kept {(found['offset_s'] - quiet_far) * 1e12:+.4f} ps, pin "
          f"{kept['pin_ps']:.3f} ps, far end {kept['far_ps']:.3f} ps, change {change:+.3f} ps, "
          f"{len(found['offsets_s'])} transients, {sum(seconds):.2f} s of ngspice CPU")
    assert kept["far_s_abs"] == found["far_s"]
    assert len(figures_at) == len(found["offsets_s"])
    assert change > 1.0 if kind == "against" else change < -1.0
