import dataclasses
import math
import re
from pathlib import Path

import pytest

from tocsin.kit import KitError, read_header, write_cell_netlist
from tocsin.timing import (DATA_SLEW_S, FLOPS, CharacterisationError, Flop, Levels, Window,
                           check_thresholds, clock_to_q_row, flop_waves, read_row, size_window)

CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
SLEWS_PS = [5, 10, 20, 40, 80, 160, 320]
LOADS_FF = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

RISING_QN = FLOPS[DFF]
FALLING_Q = Flop("CLK", "D", "Q", "fall", False)

SHIPPED = Levels(input={"rise": 0.5, "fall": 0.5}, output={"rise": 0.5, "fall": 0.5},
                 slew_lower={"rise": 0.1, "fall": 0.1}, slew_upper={"rise": 0.9, "fall": 0.9})
SKEWED = Levels(input={"rise": 0.45, "fall": 0.55}, output={"rise": 0.4, "fall": 0.6},
                slew_lower={"rise": 0.2, "fall": 0.15}, slew_upper={"rise": 0.8, "fall": 0.85})
MIRRORED = Levels(input={"rise": 0.55, "fall": 0.45}, output={"rise": 0.6, "fall": 0.4},
                  slew_lower={"rise": 0.15, "fall": 0.2}, slew_upper={"rise": 0.85, "fall": 0.8})
LEVEL_NAMES = [f"{kind}_pct_{sense}" for kind in ("input_threshold", "output_threshold",
                                                  "slew_lower_threshold", "slew_upper_threshold")
               for sense in ("rise", "fall")]


def skewed_header(**changes):
    header = read_header(CASES / "header_levels_skewed.lib")
    attributes = {**header.attributes, **changes}
    return dataclasses.replace(header, attributes=attributes)


def level_of(levels, name):
    kind, sense = name.rsplit("_pct_", 1)
    field = {"input_threshold": "input", "output_threshold": "output",
             "slew_lower_threshold": "slew_lower", "slew_upper_threshold": "slew_upper"}[kind]
    return getattr(levels, field)[sense]


# THRESHOLDS
def test_shipped_levels(kit):
    assert check_thresholds(read_header(kit.header_file)) == SHIPPED


def test_levels_by_attribute():
    assert check_thresholds(read_header(CASES / "header_levels_skewed.lib")) == SKEWED


def test_other_slew_levels_are_kept():
    levels = check_thresholds(read_header(CASES / "header_good.lib"))
    assert levels.slew_lower == {"rise": 0.2, "fall": 0.1}
    assert levels.slew_upper == {"rise": 0.8, "fall": 0.9}


@pytest.mark.parametrize("name", LEVEL_NAMES)
@pytest.mark.parametrize("value", [0, 100, -0.5, 100.5])
def test_level_off_the_scale(name, value):
    with pytest.raises(KitError, match=f"header_levels_skewed.lib: {name} between 0 and 100, "
                                       f"found {value}"):
        check_thresholds(skewed_header(**{name: value}))


# A slew level near a rail keeps its partner on the right side of it
@pytest.mark.parametrize("name", LEVEL_NAMES)
@pytest.mark.parametrize("value", [0.5, 99.5])
def test_level_just_inside_the_scale(name, value):
    changes = {name: value}
    if name.startswith("slew_lower") and value > 50:
        changes[name.replace("lower", "upper")] = 99.8
    if name.startswith("slew_upper") and value < 50:
        changes[name.replace("upper", "lower")] = 0.2
    levels = check_thresholds(skewed_header(**changes))
    assert level_of(levels, name) == pytest.approx(value / 100, rel=1e-12)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(50, 50), (60, 50.5), (89.9, 10)])
def test_slew_levels_out_of_order(sense, lower, upper):
    with pytest.raises(KitError, match=f"slew_lower_threshold_pct_{sense} under "
                                       f"slew_upper_threshold_pct_{sense}"):
        check_thresholds(skewed_header(**{f"slew_lower_threshold_pct_{sense}": lower,
                                          f"slew_upper_threshold_pct_{sense}": upper}))


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_slew_levels_just_in_order(sense):
    levels = check_thresholds(skewed_header(**{f"slew_lower_threshold_pct_{sense}": 49.5,
                                               f"slew_upper_threshold_pct_{sense}": 50}))
    assert levels.slew_upper[sense] - levels.slew_lower[sense] == pytest.approx(0.005)


def test_crossed_slew_levels_in_a_file():
    path = CASES / "header_slew_crossed.lib"
    with pytest.raises(KitError, match="header_slew_crossed.lib: slew_lower_threshold_pct_fall "
                                       "under slew_upper_threshold_pct_fall, found 90 and 10"):
        check_thresholds(read_header(path))


def test_missing_level():
    header = skewed_header()
    del header.attributes["output_threshold_pct_fall"]
    with pytest.raises(KitError, match="attribute output_threshold_pct_fall"):
        check_thresholds(header)


@pytest.mark.parametrize("value", ["fifty", None, "nan"])
def test_level_not_a_number(value):
    match = "between 0 and 100" if value == "nan" else "numeric value of input_threshold_pct_rise"
    with pytest.raises(KitError, match=match):
        check_thresholds(skewed_header(input_threshold_pct_rise=value))


# A 5 ps slew between 20% and 80% is a 5 / 0.6 = 8.333 ps ramp, between 15% and 85% a
# 5 / 0.7 = 7.143 ps ramp, and between 10% and 90% a 6.25 ps ramp
@pytest.mark.parametrize("levels, rise_ps, fall_ps", [(SKEWED, 8.3333, 7.1429),
                                                      (SHIPPED, 6.25, 6.25)])
def test_ramp_length(levels, rise_ps, fall_ps):
    assert levels.ramp(5e-12, "rise") == pytest.approx(rise_ps * 1e-12, rel=1e-4)
    assert levels.ramp(5e-12, "fall") == pytest.approx(fall_ps * 1e-12, rel=1e-4)


def points(wave):
    numbers = [float(word) for word in wave.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(wave, time):
    # a PWL source holds its last value
    if time >= wave[-1][0]:
        return wave[-1][1]
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time} is before the wave")


def crossings(wave, level):
    found = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


# STIMULUS
def times_at(wave, low, high, sense):
    """Crossing times of the lower and upper levels on each edge of the sense."""
    pairs = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v1 > v0) == (sense == "rise") and v0 != v1:
            pairs.append(tuple(t0 + (level - v0) * (t1 - t0) / (v1 - v0) for level in (low, high)))
    return pairs


@pytest.mark.parametrize("levels", [SHIPPED, SKEWED], ids=["shipped", "skewed"])
@pytest.mark.parametrize("flop", [RISING_QN, FALLING_Q], ids=["rising_qn", "falling_q"])
@pytest.mark.parametrize("slew_ps, margin_ps", [(5, 1410), (320, 1410), (320, 400), (20, 100)])
def test_flop_waves(levels, flop, slew_ps, margin_ps):
    slew = slew_ps * 1e-12
    ramp = max(levels.ramp(slew, sense) for sense in ("rise", "fall"))
    half = Window(margin_s=margin_ps * 1e-12).half_period(ramp)
    clock_text, data_text, edges, stop = flop_waves(flop, VDD, slew, half, levels)
    clock, data = points(clock_text), points(data_text)

    for wave in (clock, data):
        times = [time for time, _ in wave]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[0] == 0.0

    # each ramp's slew between the header's levels is the grid slew
    for wave, expected, count in ((clock, slew, 3), (data, DATA_SLEW_S, 1)):
        for sense in ("rise", "fall"):
            pairs = times_at(wave, levels.slew_lower[sense] * VDD, levels.slew_upper[sense] * VDD,
                             sense)
            assert len(pairs) == count
            assert [abs(high - low) for low, high in pairs] == pytest.approx([expected] * count,
                                                                             rel=1e-6)

    # measured edges are capturing crossings of the input threshold
    capture = flop.clock_edge
    captures = [time for time, sense in crossings(clock, levels.input[capture] * VDD)
                if sense == capture]
    assert len(edges) == len(captures) == 3
    assert edges == pytest.approx(captures, abs=1e-15)

    # data crosses its threshold in the middle half of a non-capturing phase
    clock_50 = crossings(clock, VDD / 2)
    data_crossings = [time for time, sense in crossings(data, levels.input["rise"] * VDD)
                      if sense == "rise"]
    data_crossings += [time for time, sense in crossings(data, levels.input["fall"] * VDD)
                       if sense == "fall"]
    assert len(data_crossings) == 2
    for time in data_crossings:
        before = max(crossing for crossing in clock_50 if crossing[0] < time)
        after = min(crossing for crossing in clock_50 if crossing[0] > time)
        assert before[1] != capture and after[1] == capture
        assert time - before[0] >= half / 4
        assert after[0] - time >= half / 4

    # and its whole ramp lies where the clock is flat
    for start, end in zip(data[1::2], data[2::2]):
        assert not any(start[0] < time < end[0] for time, _ in clock)
        idle = 0.0 if flop.clock_edge == "rise" else VDD
        assert level_at(clock, start[0]) == level_at(clock, end[0]) == idle

    # the three edges store a low output, then give the measured rise and fall
    stored = [round(level_at(data, edge) / VDD) for edge in edges]
    assert [flop.output_level(level) for level in stored] == [0, 1, 0]

    # the stop time holds the last edge's phase and the clock's return to idle
    assert stop >= edges[-1] + half
    assert stop >= clock[-1][0] * (1 - 1e-6)
    assert stop > data[-1][0]


# ROW READER
def row(count=2, **changes):
    values = {}
    for index in range(count):
        values.update({f"cq_rise_{index}": 60e-12 + index * 1e-12,
                       f"cq_fall_{index}": 62e-12 + index * 1e-12,
                       f"tr_rise_{index}": 38e-12 + index * 1e-12,
                       f"tr_fall_{index}": 36e-12 + index * 1e-12,
                       f"end_rise_{index}": VDD,
                       f"end_fall_{index}": 0.0})
    values.update(changes)
    return {"measures": values}


def test_read_row_scales_to_ps():
    values = read_row(row(), VDD, 2, "deck.sp")
    assert values["cell_rise"] == pytest.approx([60.0, 61.0])
    assert values["cell_fall"] == pytest.approx([62.0, 63.0])
    assert values["rise_transition"] == pytest.approx([38.0, 39.0])
    assert values["fall_transition"] == pytest.approx([36.0, 37.0])


@pytest.mark.parametrize("name, level", [
    ("end_rise_1", VDD - 0.0699), ("end_rise_1", VDD + 0.0699),
    ("end_fall_1", 0.0699), ("end_fall_1", -0.0699),
])
def test_read_row_level_just_inside(name, level):
    read_row(row(**{name: level}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name, level", [
    ("end_rise_1", VDD - 0.0701), ("end_rise_1", VDD + 0.0701),
    ("end_fall_1", 0.0701), ("end_fall_1", -0.0701),
    ("end_rise_0", 0.0), ("end_fall_0", VDD),
])
def test_read_row_level_off_the_rail(name, level):
    with pytest.raises(CharacterisationError, match="deck.sp: point"):
        read_row(row(**{name: level}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_rise_1", "cq_fall_0", "tr_rise_0", "tr_fall_1"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_read_row_non_positive(name, value):
    with pytest.raises(CharacterisationError, match=f"{name} is not positive"):
        read_row(row(**{name: value}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_rise_1", "tr_fall_0", "end_rise_1", "end_fall_0"])
def test_read_row_missing_measurement(name):
    result = row()
    del result["measures"][name]
    with pytest.raises(CharacterisationError, match=name):
        read_row(result, VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_fall_1", "tr_rise_0", "end_rise_0", "end_fall_1"])
def test_read_row_not_a_number(name):
    with pytest.raises(CharacterisationError, match=name):
        read_row(row(**{name: math.nan}), VDD, 2, "deck.sp")


# WINDOW
class CannedRunner:
    def __init__(self, measures):
        self.measures = measures
        self.decks = []

    def run(self, decks, label):
        self.decks += decks
        return [{"measures": dict(self.measures)} for _ in decks]


@pytest.fixture(scope="module")
def dff_netlist(kit, tmp_path_factory):
    return write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("netlist"))


# (cell_rise, rise_transition), (cell_fall, fall_transition) in ps. The margin is twice the
# larger sum rounded up to 10 ps, and each phase is the ramp plus the margin, rounded again.
@pytest.mark.parametrize("rise, fall, margin_ps, half_5_ps, half_320_ps", [
    ((288.84, 413.04), (265.66, 326.36), 1410, 1420, 1810),
    ((265.66, 326.36), (288.84, 413.04), 1410, 1420, 1810),
    ((300.0, 100.0), (250.0, 200.5), 910, 920, 1310),
    ((250.0, 200.5), (300.0, 100.0), 910, 920, 1310),
])
def test_size_window(kit, tt_corner, dff_netlist, rise, fall, margin_ps, half_5_ps, half_320_ps):
    runner = CannedRunner({"cq_rise_0": rise[0] * 1e-12, "tr_rise_0": rise[1] * 1e-12,
                           "cq_fall_0": fall[0] * 1e-12, "tr_fall_0": fall[1] * 1e-12,
                           "end_rise_0": tt_corner.vdd, "end_fall_0": 0.0})
    window = size_window(runner, kit, tt_corner, DFF, dff_netlist,
                         [slew * 1e-12 for slew in SLEWS_PS], [load * 1e-15 for load in LOADS_FF])

    # one deck at the slowest grid point
    assert len(runner.decks) == 1
    probe = runner.decks[0]
    assert "one input slew row (320 ps)" in probe.text
    assert [line for line in probe.text.splitlines() if line.startswith("alterparam")] == \
        ["alterparam cl=4.608e-14"]

    slowest = max(sum(rise), sum(fall)) * 1e-12
    assert window.margin_s == pytest.approx(margin_ps * 1e-12, rel=1e-9)
    assert window.half_period(6.25e-12) == pytest.approx(half_5_ps * 1e-12, rel=1e-9)
    assert window.half_period(400e-12) == pytest.approx(half_320_ps * 1e-12, rel=1e-9)
    for slew in SLEWS_PS:
        ramp = slew * 1e-12 / 0.8
        half = window.half_period(ramp)
        assert ramp + 2 * slowest <= half < ramp + 2 * slowest + 20e-12


# 320 ps between 20% and 80% is a 533.3 ps rising ramp, so the 1410 ps margin gives a 1950 ps
# phase. The probe's phase is its 2100 ps margin at 0.7 V plus that ramp, 2640 ps, and its falling
# ramp, 320 ps between 15% and 85%, is 457.1 ps.
def test_size_window_with_header_levels(kit, tt_corner, dff_netlist):
    runner = CannedRunner({"cq_rise_0": 288.84e-12, "tr_rise_0": 413.04e-12,
                           "cq_fall_0": 265.66e-12, "tr_fall_0": 326.36e-12,
                           "end_rise_0": tt_corner.vdd, "end_fall_0": 0.0})
    window = size_window(runner, kit, tt_corner, DFF, dff_netlist, [320e-12], [46.08e-15],
                         SKEWED)
    assert window.half_period(SKEWED.ramp(320e-12, "rise")) == pytest.approx(1950e-12, rel=1e-9)

    probe = runner.decks[0].text
    assert "trig v(qn) val=0.14 " in probe and "targ v(qn) val=0.56 " in probe
    assert "vclk clk 0 pwl(0 0 1.32e-09 0 1.85333333e-09 0.7 3.96e-09 0.7 4.41714286e-09 0 " \
        in probe


# 320 ps is a 533.3 ps ramp over a 60% span and a 457.1 ps ramp over a 70% span, so a 400 ps
# margin gives a 940 ps phase whichever edge has the narrower span
@pytest.mark.parametrize("levels", [SKEWED, MIRRORED], ids=["rise_longer", "fall_longer"])
def test_phase_holds_the_longer_ramp(kit, tt_corner, dff_netlist, levels):
    deck = clock_to_q_row(kit, tt_corner, DFF, dff_netlist, 320e-12, [0.72e-15],
                          Window(margin_s=400e-12), levels)
    clock = points(re.search(r"^vclk clk 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1))
    assert clock[3][0] - clock[1][0] == pytest.approx(940e-12, rel=1e-9)


def test_size_window_stored_level(kit, tt_corner, dff_netlist):
    runner = CannedRunner({"cq_rise_0": 90e-12, "tr_rise_0": 400e-12, "cq_fall_0": 90e-12,
                           "tr_fall_0": 300e-12, "end_rise_0": 0.5 * tt_corner.vdd,
                           "end_fall_0": 0.0})
    with pytest.raises(CharacterisationError, match="not the rails"):
        size_window(runner, kit, tt_corner, DFF, dff_netlist, [320e-12], [46.08e-15])
