import dataclasses
import math
import re
from pathlib import Path

import pytest

from tocsin.cell.timing import (DATA_SLEW_S, FLOPS, CharacterisationError, Flop, Levels, Window,
                                check_thresholds, clock_to_q_row, flop_times, flop_waves, read_row,
                                setup_allowance, size_window, stored_state, window_deck,
                                window_from)
from tocsin.kit import KitError, read_header, write_cell_netlist
from tocsin.spice import Runner, SpiceError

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
    assert level_of(levels, name) == pytest.approx(value / 100, rel=1e-12, abs=0)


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
    assert levels.ramp(5e-12, "rise") == pytest.approx(rise_ps * 1e-12, rel=1e-4, abs=0)
    assert levels.ramp(5e-12, "fall") == pytest.approx(fall_ps * 1e-12, rel=1e-4, abs=0)


def points(wave, high=None):
    """Time and level pairs of PWL text, each {offset+high} taken at the given high."""
    if high is not None:
        wave = re.sub(r"\{([^{}+]+)\+high\}", lambda match: repr(float(match.group(1)) + high),
                      wave)
    numbers = [float(word) for word in wave.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def flat(pairs):
    return [number for pair in pairs for number in pair]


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


def ramps(wave):
    """Start and end time of every ramp of the wave."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(wave, wave[1:]) if v0 != v1]


# STIMULUS
def times_at(wave, low, high, sense):
    """Crossing times of the lower and upper levels on each edge of the sense."""
    pairs = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v1 > v0) == (sense == "rise") and v0 != v1:
            pairs.append(tuple(t0 + (level - v0) * (t1 - t0) / (v1 - v0) for level in (low, high)))
    return pairs


@pytest.mark.parametrize("levels", [SHIPPED, SKEWED], ids=["shipped", "skewed"])
@pytest.mark.parametrize("flop, data_sense", [(RISING_QN, "rise"), (FALLING_Q, "fall")],
                         ids=["rising_qn", "falling_q"])
@pytest.mark.parametrize("slew_ps, high_ps, setup_ps", [(5, 1420, 310), (320, 1810, 310),
                                                        (320, 940, 600), (20, 130, 310)])
def test_flop_waves(levels, flop, data_sense, slew_ps, high_ps, setup_ps):
    slew, high, setup = slew_ps * 1e-12, high_ps * 1e-12, setup_ps * 1e-12
    clock_text, data_text = flop_waves(flop, VDD, slew, levels, setup)
    clock, data = points(clock_text, high), points(data_text, high)
    times = flop_times(flop, slew, high, levels, setup)
    edges = times["edges"]

    for wave in (clock, data):
        instants = [time for time, _ in wave]
        assert all(later > earlier for earlier, later in zip(instants, instants[1:]))
        assert instants[0] == 0.0

    # each ramp's slew between the header's levels is the grid slew
    active = flop.clock_edge
    to_idle = "fall" if active == "rise" else "rise"
    other = "fall" if data_sense == "rise" else "rise"
    for wave, expected, counts in ((clock, slew, {active: 2, to_idle: 1}),
                                   (data, DATA_SLEW_S, {data_sense: 1, other: 0})):
        for sense, count in counts.items():
            pairs = times_at(wave, levels.slew_lower[sense] * VDD, levels.slew_upper[sense] * VDD,
                             sense)
            assert len(pairs) == count
            assert [abs(high - low) for low, high in pairs] == pytest.approx([expected] * count,
                                                                             rel=1e-6, abs=0)

    # measured edges are capturing crossings of the input threshold
    captures = [time for time, sense in crossings(clock, levels.input[active] * VDD)
                if sense == active]
    assert len(edges) == len(captures) == 2
    assert edges == pytest.approx(captures, abs=1e-15)

    # the clock leaves idle 10 ps in and holds its active level for the phase
    (first, _), (leaving, back), (second, _) = ramps(clock)
    assert first == pytest.approx(10e-12, abs=1e-18)
    assert leaving - first == pytest.approx(high, rel=1e-8, abs=0)

    # D ramps as the clock reaches idle, and settles the setup time before the second edge
    (start, end), = ramps(data)
    assert start == pytest.approx(back, rel=1e-8, abs=0)
    assert second - end == pytest.approx(setup, rel=1e-8, abs=0)
    idle = 0.0 if active == "rise" else VDD
    assert not any(start < time < end for time, _ in clock)
    assert [level_at(clock, start), level_at(clock, end)] == pytest.approx([idle, idle], abs=1e-12)

    # the output, stored low, rises at the first edge and falls at the second
    captured = [round(level_at(data, edge) / VDD) for edge in edges]
    assert [flop.output_level(level) for level in captured] == [1, 0]

    # the stop time holds the last edge's phase
    assert times["stop"] >= (edges[-1] + high) * (1 - 1e-9)
    assert times["stop"] > clock[-1][0]
    assert times["stop"] > data[-1][0]


# Shipped levels make every 20 ps ramp 20 / 0.8 = 25 ps. The first edge starts at 10 ps and
# crosses 50% at 22.5 ps. With a 500 ps phase the clock starts back at 510 ps and is idle at
# 535 ps, when D starts to rise. D is high at 560 ps, the second edge starts 310 ps later, at
# 870 ps, crosses 50% at 882.5 ps, and the transient ends a phase later, at 1382.5 ps.
RISE = 20 / 0.6         # ps, 20 ps between 20% and 80%
FALL = 20 / 0.7         # ps, 20 ps between 15% and 85%
BY_HAND = {
    "rising_qn": (RISING_QN, SHIPPED, 500, 310,
                  [(0, 0), (10, 0), (35, 0.7), (510, 0.7), (535, 0), (870, 0), (895, 0.7)],
                  [(0, 0), (535, 0), (560, 0.7)], [22.5, 882.5], 1382.5),
    # Skewed levels: the falling clock crosses 55% after 45% of its FALL ramp, and its rising
    # return takes RISE. D falls over FALL. The phase and the setup time are both 600 ps.
    "falling_q": (FALLING_Q, SKEWED, 600, 600,
                  [(0, 0.7), (10, 0.7), (10 + FALL, 0), (610, 0), (610 + RISE, 0.7),
                   (1210 + RISE + FALL, 0.7), (1210 + RISE + 2 * FALL, 0)],
                  [(0, 0.7), (610 + RISE, 0.7), (610 + RISE + FALL, 0)],
                  [10 + 0.45 * FALL, 1210 + RISE + 1.45 * FALL], 1810 + RISE + 1.45 * FALL),
}


@pytest.mark.parametrize("case", list(BY_HAND))
def test_flop_times_by_hand(case):
    flop, levels, high_ps, setup_ps, clock_ps, data_ps, edges_ps, stop_ps = BY_HAND[case]
    high, setup = high_ps * 1e-12, setup_ps * 1e-12
    times = flop_times(flop, 20e-12, high, levels, setup)
    assert times["edges"] == pytest.approx([edge * 1e-12 for edge in edges_ps], rel=1e-9, abs=0)
    assert times["stop"] == pytest.approx(stop_ps * 1e-12, rel=1e-9, abs=0)

    clock_text, data_text = flop_waves(flop, VDD, 20e-12, levels, setup)
    clock, data = points(clock_text, high), points(data_text, high)
    assert flat(clock) == pytest.approx(flat([(time * 1e-12, level) for time, level in clock_ps]),
                                        abs=1e-17)
    assert flat(data) == pytest.approx(flat([(time * 1e-12, level) for time, level in data_ps]),
                                       abs=1e-17)

    # D at each capturing edge makes the output rise, then fall
    captured = [level_at(data, edge * 1e-12) / VDD for edge in edges_ps]
    assert [flop.output_level(round(level)) for level in captured] == [1, 0]


def test_flop_waves_in_the_parameter():
    clock_text, data_text = flop_waves(RISING_QN, VDD, 20e-12, SHIPPED, 310e-12)
    assert clock_text == ("0 0 1e-11 0 3.5e-11 0.7 {1e-11+high} 0.7 {3.5e-11+high} 0 "
                          "{3.7e-10+high} 0 {3.95e-10+high} 0.7")
    assert data_text == "0 0 {3.5e-11+high} 0 {6e-11+high} 0.7"


# 0.15 ns V² over 0.49 V² is 306.1 ps and over 0.25 V² exactly 600 ps. At 0.4999 V it is
# 600.24 ps, just past 600 ps, and at 0.5001 V 599.76 ps.
@pytest.mark.parametrize("vdd, setup_ps", [(0.7, 310), (0.5, 600), (0.4999, 610), (0.5001, 600)])
def test_setup_allowance(vdd, setup_ps):
    assert setup_allowance(vdd) == pytest.approx(setup_ps * 1e-12, rel=1e-9, abs=0)


# STORED STATE
# In the extracted DFFHQNx1, N11 (NMOS, 3 fins) and N23 (PMOS, 3 fins) drain onto QN's network
# from the rails, and their gates are N_M11_g and N_M23_g. QN low needs them at VDD.
def test_stored_state(kit, dff_netlist):
    assert stored_state(kit, dff_netlist, DFF, 0.7, 0) == \
        ".ic v(xdut.n_m11_g)=0.7 v(xdut.n_m23_g)=0.7"
    assert stored_state(kit, dff_netlist, DFF, 0.7, 1) == ".ic v(xdut.n_m11_g)=0 v(xdut.n_m23_g)=0"


def test_stored_state_of_three_fingers(kit, tmp_path):
    cell = "DFFHQNx3_ASAP7_75t_R"
    netlist = write_cell_netlist(kit, cell, tmp_path)
    assert stored_state(kit, netlist, cell, 0.5, 0) == (
        ".ic v(xdut.n_m11_g)=0.5 v(xdut.n_m12_g)=0.5 v(xdut.n_m13_g)=0.5 "
        "v(xdut.n_m25_g)=0.5 v(xdut.n_m26_g)=0.5 v(xdut.n_m27_g)=0.5")


def test_stored_state_on_the_wrong_output(kit, dff_netlist, monkeypatch):
    monkeypatch.setitem(FLOPS, DFF, dataclasses.replace(FLOPS[DFF], output="Q"))
    with pytest.raises(KitError, match=f"output stage of {DFF} on Q, found on QN"):
        stored_state(kit, dff_netlist, DFF, 0.7, 0)


# ROW READER
def row(count=2, **changes):
    values = {}
    for index in range(count):
        values.update({f"start_{index}": 0.0,
                       f"cq_rise_{index}": 60e-12 + index * 1e-12,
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
    with pytest.raises(CharacterisationError, match="deck.sp: point [01] stored"):
        read_row(row(**{name: level}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name, level", [("start_1", 0.0699), ("start_1", -0.0699),
                                         ("start_0", 0.0699), ("start_0", -0.0699)])
def test_read_row_start_just_inside(name, level):
    read_row(row(**{name: level}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name, level", [("start_1", 0.0701), ("start_1", -0.0701),
                                         ("start_0", 0.0701), ("start_0", -0.0701),
                                         ("start_0", VDD)])
def test_read_row_start_off_the_rail(name, level):
    index = name[-1]
    with pytest.raises(CharacterisationError, match=f"deck.sp: point {index} started at"):
        read_row(row(**{name: level}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_rise_1", "cq_fall_0", "tr_rise_0", "tr_fall_1"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_read_row_non_positive(name, value):
    with pytest.raises(CharacterisationError, match=f"{name} is not positive"):
        read_row(row(**{name: value}), VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_rise_1", "tr_fall_0", "end_rise_1", "end_fall_0", "start_0",
                                  "start_1"])
def test_read_row_missing_measurement(name):
    result = row()
    del result["measures"][name]
    with pytest.raises(CharacterisationError, match=name):
        read_row(result, VDD, 2, "deck.sp")


@pytest.mark.parametrize("name", ["cq_fall_1", "tr_rise_0", "end_rise_0", "end_fall_1", "start_1"])
def test_read_row_not_a_number(name):
    with pytest.raises(CharacterisationError, match=name):
        read_row(row(**{name: math.nan}), VDD, 2, "deck.sp")


# WINDOW
# With probes of 100 ps at 1 fF and 301 ps at 5 fF, the slowest point between them is
# 100 + 201 (load - 1) / 4 ps, and the margin is twice that, rounded up to 10 ps. 3 fF gives
# 200.5 ps and 410 ps, 4.9 fF in the last interval 295.975 ps and 600 ps, 5 fF 610 ps and 6 fF
# 351.25 ps and 710 ps. Under 1 fF the line falls under 100 ps, and the margin holds at 200 ps.
@pytest.mark.parametrize("load_ff, margin_ps", [(3, 410), (4.9, 600), (5, 610), (6, 710),
                                                (1, 200), (0.5, 200), (0.01, 200)])
def test_margin_larger_probe_slower(load_ff, margin_ps):
    window = Window(probes=((1e-15, 100e-12), (5e-15, 301e-12)))
    assert window.margin(load_ff * 1e-15) == pytest.approx(margin_ps * 1e-12, rel=1e-9, abs=0)


# With the smaller probe the slower, no load from it up takes less than its 2 x 301 ps, 610 ps.
# Under 1 fF the line keeps rising: 0.5 fF gives 301 + 201 x 0.5 / 4 = 326.125 ps and 660 ps.
@pytest.mark.parametrize("load_ff, margin_ps", [(0.5, 660), (1, 610), (3, 610), (4.9, 610),
                                                (5, 610), (6, 610)])
def test_margin_smaller_probe_slower(load_ff, margin_ps):
    window = Window(probes=((1e-15, 301e-12), (5e-15, 100e-12)))
    assert window.margin(load_ff * 1e-15) == pytest.approx(margin_ps * 1e-12, rel=1e-9, abs=0)


# Two probes at one load give twice the slower, 300 ps, at every load
@pytest.mark.parametrize("probes", [((2e-15, 120e-12), (2e-15, 150e-12)),
                                    ((2e-15, 150e-12), (2e-15, 120e-12))])
@pytest.mark.parametrize("load_ff", [1, 2, 3])
def test_margin_equal_probe_loads(probes, load_ff):
    assert Window(probes=probes).margin(load_ff * 1e-15) == pytest.approx(300e-12, rel=1e-9, abs=0)


class CannedRunner:
    def __init__(self, measures):
        self.measures = measures
        self.decks = []

    def run(self, decks, label):
        self.decks += decks
        return [{"measures": dict(self.measures)} for _ in decks]


def probe_measures(vdd, *probes):
    """Window deck values from (cell_rise, rise_transition), (cell_fall, fall_transition) in ps,
    one pair for each probe."""
    values = {}
    for index, (rise, fall) in enumerate(probes):
        values.update({f"start_{index}": 0.0,
                       f"cq_rise_{index}": rise[0] * 1e-12, f"tr_rise_{index}": rise[1] * 1e-12,
                       f"cq_fall_{index}": fall[0] * 1e-12, f"tr_fall_{index}": fall[1] * 1e-12,
                       f"end_rise_{index}": vdd, f"end_fall_{index}": 0.0})
    return values


def control_lines(text):
    return text.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0].splitlines()


@pytest.fixture(scope="module")
def dff_netlist(kit, tmp_path_factory):
    return write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("netlist"))


# The probe deck runs the 320 ps slew at 0.72 fF and 46.08 fF. Each probe's slowest point is its
# larger sum, whichever edge gives it: 117.76 ps (97.94 + 19.82) and 701.88 ps
# (288.84 + 413.04) in the first two cases. At 11.52 fF the line between them gives
# 117.76 + 584.12 x 10.8 / 45.36 = 256.84 ps, so the margins are 240, 520 and 1410 ps. A 6.25 ps
# ramp (5 ps) gives phases of 250, 530 and 1420 ps, a 400 ps ramp (320 ps) 640, 920 and 1810 ps.
# The last two cases are slowest at 75 ps and 450.5 ps, and 11.52 fF at 164.41 ps.
LOADS = [0.72, 11.52, 46.08]


@pytest.mark.parametrize("small, large, margins_ps, phases_5_ps, phases_320_ps", [
    (((97.24, 18.49), (97.94, 19.82)), ((288.84, 413.04), (265.66, 326.36)),
     [240, 520, 1410], [250, 530, 1420], [640, 920, 1810]),
    (((97.94, 19.82), (97.24, 18.49)), ((265.66, 326.36), (288.84, 413.04)),
     [240, 520, 1410], [250, 530, 1420], [640, 920, 1810]),
    (((50.0, 25.0), (40.0, 20.0)), ((300.0, 100.0), (250.0, 200.5)),
     [150, 330, 910], [160, 340, 920], [550, 730, 1310]),
    (((40.0, 20.0), (50.0, 25.0)), ((250.0, 200.5), (300.0, 100.0)),
     [150, 330, 910], [160, 340, 920], [550, 730, 1310]),
])
def test_size_window(kit, tt_corner, dff_netlist, small, large, margins_ps, phases_5_ps,
                     phases_320_ps):
    runner = CannedRunner(probe_measures(tt_corner.vdd, small, large))
    window = size_window(runner, kit, tt_corner, DFF, dff_netlist,
                         [slew * 1e-12 for slew in SLEWS_PS], [load * 1e-15 for load in LOADS_FF])

    # one deck, the largest slew at the smallest and the largest load, each with the probe's
    # phase: 1 ns / 0.49 V² up to 2100 ps, plus the 400 ps ramp
    assert len(runner.decks) == 1
    probe = runner.decks[0]
    assert "one input slew row (320 ps)" in probe.text
    assert [line for line in control_lines(probe.text) if line.startswith("alterparam")] == [
        "alterparam cl=7.2e-16", "alterparam high=2.5e-09",
        "alterparam cl=4.608e-14", "alterparam high=2.5e-09"]

    slowest = [max(sum(rise), sum(fall)) * 1e-12 for rise, fall in (small, large)]
    assert [load for load, _ in window.probes] == pytest.approx([0.72e-15, 46.08e-15], rel=1e-12, abs=0)
    assert [value for _, value in window.probes] == pytest.approx(slowest, rel=1e-9, abs=0)
    for load, margin, phase_5, phase_320 in zip(LOADS, margins_ps, phases_5_ps, phases_320_ps):
        assert window.margin(load * 1e-15) == pytest.approx(margin * 1e-12, rel=1e-9, abs=0)
        assert window.phase(6.25e-12, load * 1e-15) == pytest.approx(phase_5 * 1e-12, rel=1e-9, abs=0)
        assert window.phase(400e-12, load * 1e-15) == pytest.approx(phase_320 * 1e-12, rel=1e-9, abs=0)


# 320 ps between 20% and 80% is a 533.33 ps rising ramp, so the 1410 ps margin gives a 1950 ps
# phase. The probe's phase is its 2100 ps margin at 0.7 V plus that ramp, 2640 ps, and its falling
# ramp, 320 ps between 15% and 85%, is 457.14 ps. D rises over 20 / 0.6 = 33.33 ps and settles
# 310 ps before the second edge, which starts at 10 + 457.14 + 33.33 + 310 = 810.48 ps past
# the phase and reaches VDD 533.33 ps later.
def test_size_window_with_header_levels(kit, tt_corner, dff_netlist):
    large = ((288.84, 413.04), (265.66, 326.36))
    runner = CannedRunner(probe_measures(tt_corner.vdd, large, large))
    window = size_window(runner, kit, tt_corner, DFF, dff_netlist, [320e-12], [46.08e-15],
                         SKEWED)
    assert window.phase(SKEWED.ramp(320e-12, "rise"), 46.08e-15) == \
        pytest.approx(1950e-12, rel=1e-9, abs=0)

    probe = runner.decks[0].text
    assert "trig v(qn) val=0.14 " in probe and "targ v(qn) val=0.56 " in probe
    assert "alterparam high=2.64e-09" in control_lines(probe)
    assert "vclk clk 0 pwl(0 0 1e-11 0 5.43333333e-10 0.7 {1e-11+high} 0.7 " \
        "{4.67142857e-10+high} 0 {8.1047619e-10+high} 0 {1.34380952e-09+high} 0.7)" in probe
    assert "vd d 0 pwl(0 0 {4.67142857e-10+high} 0 {5.0047619e-10+high} 0.7)" in probe


# 320 ps is a 533.3 ps ramp over a 60% span and a 457.1 ps ramp over a 70% span, so a 400 ps
# margin gives a 940 ps phase whichever edge has the narrower span
@pytest.mark.parametrize("levels", [SKEWED, MIRRORED], ids=["rise_longer", "fall_longer"])
def test_phase_holds_the_longer_ramp(kit, tt_corner, dff_netlist, levels):
    deck = clock_to_q_row(kit, tt_corner, DFF, dff_netlist, 320e-12, [0.72e-15],
                          Window(margin_s=400e-12), levels)
    assert "alterparam high=9.4e-10" in control_lines(deck.text)
    assert re.search(r"^\.param .* high=9\.4e-10$", deck.text, re.MULTILINE)
    clock = points(re.search(r"^vclk clk 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1),
                   940e-12)
    assert clock[3][0] - clock[1][0] == pytest.approx(940e-12, rel=1e-9, abs=0)


# At 5 ps the ramps are 6.25 ps and the probes above give phases of 250, 530 and 1420 ps. The
# first edge crosses 50% at 13.125 ps, the clock is idle at 10 + high + 6.25 ps, D rises over
# 25 ps and settles 310 ps before the second edge, which crosses 50% at 354.375 ps + high. Each
# transient ends a phase after that.
def test_row_phase_for_each_load(kit, tt_corner, dff_netlist):
    window = Window(probes=((0.72e-15, 117.76e-12), (46.08e-15, 701.88e-12)))
    deck = clock_to_q_row(kit, tt_corner, DFF, dff_netlist, 5e-12,
                          [load * 1e-15 for load in LOADS], window)
    assert re.search(r"^\.param vdd=0\.7 cl=7\.2e-16 high=2\.5e-10$", deck.text, re.MULTILINE)
    assert re.findall(r"^\.ic .*$", deck.text, re.MULTILINE) == \
        [".ic v(xdut.n_m11_g)=0.7 v(xdut.n_m23_g)=0.7"]

    lines = control_lines(deck.text)
    blocks = []
    while lines:
        end = lines.index("destroy all")
        blocks.append(lines[:end + 1])
        lines = lines[end + 1:]
    assert len(blocks) == deck.transients == 3

    for index, (block, load, high_ps) in enumerate(zip(blocks, LOADS, [250, 530, 1420])):
        high = high_ps * 1e-12
        assert block[0] == f"alterparam cl={load * 1e-15:.6g}"
        assert block[1] == f"alterparam high={high:.6g}"
        assert block[2] == "reset"
        step, stop, start, maximum = (float(word) for word in block[3].split()[1:])
        assert (step, start, maximum) == (0.999e-12, 0.0, 0.999e-12)
        assert stop == pytest.approx(354.375e-12 + 2 * high, rel=1e-5, abs=0)
        assert block[4] == f"meas tran start_{index} find v(qn) at=0"
        assert block[-1] == "destroy all"

        measures = {line.split()[2]: line for line in block[5:-1]}
        assert float(measures[f"end_rise_{index}"].split("at=")[1]) == \
            pytest.approx(13.125e-12 + 0.9 * high, rel=1e-5, abs=0)
        assert float(measures[f"end_fall_{index}"].split("at=")[1]) == \
            pytest.approx(354.375e-12 + 1.9 * high, rel=1e-5, abs=0)
        assert " td=0 " in measures[f"cq_rise_{index}"]
        idle = float(re.search(r" td=(\S+) ", measures[f"cq_fall_{index}"]).group(1))
        assert idle == pytest.approx(16.25e-12 + high, rel=1e-5, abs=0)

    assert [name for name in deck.measures if name.startswith("start")] == \
        ["start_0", "start_1", "start_2"]


@pytest.mark.parametrize("name, message", [("end_rise_0", "point 0 stored 0.350 V"),
                                           ("start_1", "point 1 started at 0.350 V")])
def test_size_window_stored_level(kit, tt_corner, dff_netlist, name, message):
    measures = probe_measures(tt_corner.vdd, ((90.0, 400.0), (90.0, 300.0)),
                              ((90.0, 400.0), (90.0, 300.0)))
    measures[name] = 0.5 * tt_corner.vdd
    with pytest.raises(CharacterisationError, match=message):
        size_window(CannedRunner(measures), kit, tt_corner, DFF, dff_netlist, [320e-12],
                    [46.08e-15])


# Without .ic the operating point sets a state of its own, and the row must fail in a measure
# or in read_row rather than give numbers
@pytest.mark.spice
def test_window_deck_stored_by_ic(kit, tt_corner, dff_netlist, tmp_path, spice_share):
    vdd = tt_corner.vdd
    loads = [load * 1e-15 for load in LOADS_FF]
    deck = window_deck(kit, tt_corner, DFF, dff_netlist, [slew * 1e-12 for slew in SLEWS_PS],
                       loads)
    text, count = re.subn(r"^\.ic .*$", "* no stored state", deck.text, flags=re.MULTILINE)
    assert count == 1
    bare = dataclasses.replace(deck, name=f"{deck.name}_bare", text=text)

    runner = Runner(tmp_path / "build", kit.osdi, jobs=min(2, spice_share), progress=False)
    with pytest.raises((SpiceError, CharacterisationError)) as caught:
        results = runner.run([deck, bare], label="window")
        read_row(results[1], vdd, 2, bare.path)
    assert str(caught.value).startswith(f"{bare.path}: ")
    assert "more decks failed" not in str(caught.value)

    # the stored deck ran in the same batch, so its values come from the cache
    result, = runner.run([deck])
    assert runner.hits == 1
    measures = result["measures"]
    assert abs(measures["start_0"]) < 0.01 * vdd and abs(measures["start_1"]) < 0.01 * vdd
    assert measures["cq_rise_1"] > measures["cq_rise_0"]
    assert measures["cq_fall_1"] > measures["cq_fall_0"]

    window = window_from(result, deck, vdd, loads)
    (small, slow_small), (large, slow_large) = window.probes
    assert [small, large] == pytest.approx([0.72e-15, 46.08e-15], rel=1e-12, abs=0)
    assert slow_large > slow_small > 0
