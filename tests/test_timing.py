import math
from pathlib import Path

import pytest

from tocsin.kit import KitError, read_header, write_cell_netlist
from tocsin.timing import (FLOPS, RAMP_PER_SLEW, CharacterisationError, Flop,
                           Window, check_thresholds, flop_waves, read_row, size_window)

CASES = Path(__file__).resolve().parent / "cases"


# THRESHOLDS
def test_shipped_thresholds_are_the_measured_ones(kit):
    check_thresholds(read_header(kit.header_file))


def test_other_slew_thresholds_stop_the_run():
    header = read_header(CASES / "header_good.lib")
    assert header.attributes["slew_lower_threshold_pct_rise"] == 20
    with pytest.raises(KitError, match="slew_lower_threshold_pct_rise"):
        check_thresholds(header)
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
SLEWS_PS = [5, 10, 20, 40, 80, 160, 320]
LOADS_FF = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

RISING_QN = FLOPS[DFF]
FALLING_Q = Flop("CLK", "D", "Q", "fall", False)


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
@pytest.mark.parametrize("flop", [RISING_QN, FALLING_Q], ids=["rising_qn", "falling_q"])
@pytest.mark.parametrize("slew_ps, margin_ps", [(5, 1410), (320, 1410), (320, 400), (20, 100)])
def test_flop_waves(flop, slew_ps, margin_ps):
    slew = slew_ps * 1e-12
    half = Window(margin_s=margin_ps * 1e-12).half_period(slew)
    clock_text, data_text, edges, stop = flop_waves(flop, VDD, slew, half)
    clock, data = points(clock_text), points(data_text)

    for wave in (clock, data):
        times = [time for time, _ in wave]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[0] == 0.0

    # measured edges are capturing 50% crossings
    capture = "rise" if flop.clock_edge == "rise" else "fall"
    clock_50 = crossings(clock, VDD / 2)
    captures = [time for time, sense in clock_50 if sense == capture]
    assert len(edges) == len(captures) == 3
    assert edges == pytest.approx(captures, abs=1e-15)

    # data crosses 50% in the middle half of a non-capturing phase
    data_50 = crossings(data, VDD / 2)
    assert len(data_50) == 2
    for time, _ in data_50:
        before = max(crossing for crossing in clock_50 if crossing[0] < time)
        after = min(crossing for crossing in clock_50 if crossing[0] > time)
        assert before[1] != capture and after[1] == capture
        assert time - before[0] >= half / 4
        assert after[0] - time >= half / 4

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
    assert window.half_period(5e-12) == pytest.approx(half_5_ps * 1e-12, rel=1e-9)
    assert window.half_period(320e-12) == pytest.approx(half_320_ps * 1e-12, rel=1e-9)
    for slew in SLEWS_PS:
        ramp = slew * 1e-12 * RAMP_PER_SLEW
        half = window.half_period(slew * 1e-12)
        assert ramp + 2 * slowest <= half < ramp + 2 * slowest + 20e-12


def test_size_window_stored_level(kit, tt_corner, dff_netlist):
    runner = CannedRunner({"cq_rise_0": 90e-12, "tr_rise_0": 400e-12, "cq_fall_0": 90e-12,
                           "tr_fall_0": 300e-12, "end_rise_0": 0.5 * tt_corner.vdd,
                           "end_fall_0": 0.0})
    with pytest.raises(CharacterisationError, match="not the rails"):
        size_window(runner, kit, tt_corner, DFF, dff_netlist, [320e-12], [46.08e-15])
