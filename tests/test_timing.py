import math
from pathlib import Path

import pytest

from tocsin.kit import KitError, read_header, subckt_ports, write_cell_netlist
from tocsin.spice import Deck, Runner, max_step, render, spice_number
from tocsin.timing import (DATA_SLEW_S, FLOPS, RAMP_PER_SLEW, CharacterisationError, Flop,
                           Window, check_thresholds, flop_waves, pin_cap_deck, read_pin_caps,
                           read_row, size_window)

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


def pwl(pairs):
    return " ".join(f"{spice_number(time)} {spice_number(level)}" for time, level in pairs)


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


# PIN CAPACITANCE READER
def charges(**changes):
    values = {"q_d_rise": -0.54e-15 * VDD, "q_d_fall": 0.53e-15 * VDD,
              "q_clk_rise": -0.47e-15 * VDD, "q_clk_fall": 0.46e-15 * VDD, "q_end": VDD}
    values.update(changes)
    return {"measures": values}


def test_read_pin_caps_sign():
    caps = read_pin_caps(charges(), DFF, VDD, "deck.sp")
    assert caps["D"]["rise_capacitance"] == pytest.approx(0.54)
    assert caps["D"]["fall_capacitance"] == pytest.approx(0.53)
    assert caps["CLK"]["rise_capacitance"] == pytest.approx(0.47)
    assert caps["CLK"]["fall_capacitance"] == pytest.approx(0.46)


@pytest.mark.parametrize("name, value", [
    ("q_d_rise", 0.54e-15 * VDD), ("q_d_fall", -0.53e-15 * VDD),
    ("q_clk_rise", 0.0), ("q_clk_fall", 0.0),
])
def test_read_pin_caps_non_positive(name, value):
    with pytest.raises(CharacterisationError, match="drew"):
        read_pin_caps(charges(**{name: value}), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("level", [VDD - 0.0701, 0.0, VDD + 0.0701])
def test_read_pin_caps_output_moved(level):
    with pytest.raises(CharacterisationError, match="output ended"):
        read_pin_caps(charges(q_end=level), DFF, VDD, "deck.sp")


def test_read_pin_caps_output_just_inside():
    read_pin_caps(charges(q_end=VDD - 0.0699), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name", ["q_clk_fall", "q_end"])
def test_read_pin_caps_missing_or_not_a_number(name):
    result = charges()
    del result["measures"][name]
    with pytest.raises(CharacterisationError, match=name):
        read_pin_caps(result, DFF, VDD, "deck.sp")
    with pytest.raises(CharacterisationError, match=name):
        read_pin_caps(charges(**{name: math.nan}), DFF, VDD, "deck.sp")


# SECOND SIMULATIONS OF PIN CAPACITANCE
SERIES_OHM = 20e3          # puts the pin's 10-90% edge near the charge deck's 20 ps slew
STEP_SLEW_S = 1e-12
SETTLE_S = 300e-12
CHARGE_CURRENT_A = 14e-6   # crosses the swing of a 0.5 fF pin in about 25 ps
PULSE_S = 60e-12           # enough charge for 1.2 fF
EDGE_S = 0.1e-12
PHASE_S = 300e-12
PIN_CAP_LOAD_F = 2.88e-15
CASES_BOTH = [("D", "rise"), ("D", "fall"), ("CLK", "rise"), ("CLK", "fall")]

# Estimates that measure part of the swing only. They stay in as listed misses: each is run, and
# its test holds the miss to the figure first measured, so a change in either method shows.
LISTED_MISSES = {
    # t50 of an RC drive sees the lower half of the swing, where the clock input is about
    # 0.33 fF; the internal clock inverter's Miller charge comes above 0.5 V.
    ("rc_delay", "CLK", "rise"): -0.301,
    ("rc_delay", "CLK", "fall"): -0.292,
    # A constant current stops counting when the pin reaches the far rail, before the internal
    # nodes have finished switching and drawn their coupling charge.
    ("constant_current", "D", "rise"): -0.274,
    ("constant_current", "CLK", "rise"): -0.407,
    ("constant_current", "CLK", "fall"): -0.438,
}
MISS_DRIFT = 0.05


def rc_step_deck(kit, corner, netlist):
    """D stepped with CLK low, then CLK stepped with D at the stored 0, each through a resistor.

    The deck gives the 50% delay at the pin and the charge through the resistor over the phase.
    """
    vdd = corner.vdd
    ramp = STEP_SLEW_S * RAMP_PER_SLEW
    events = {"d_rise": 3 * SETTLE_S, "d_fall": 4 * SETTLE_S,
              "clk_rise": 5 * SETTLE_S, "clk_fall": 6 * SETTLE_S}
    stop = 7 * SETTLE_S

    def step(time, start, end):
        return [(time, start), (time + ramp, end)]

    clock = ([(0.0, 0.0)] + step(SETTLE_S, 0.0, vdd) + step(2 * SETTLE_S, vdd, 0.0)
             + step(events["clk_rise"], 0.0, vdd) + step(events["clk_fall"], vdd, 0.0))
    data = [(0.0, 0.0)] + step(events["d_rise"], 0.0, vdd) + step(events["d_fall"], vdd, 0.0)

    # t50 is timed from the midpoint of the source's 1 ps ramp, its equivalent ideal step
    mid = spice_number(vdd / 2)
    lines = []
    for name, time in events.items():
        pin, sense = name.split("_")
        after = spice_number(time - ramp)
        lines.append(f"meas tran t50_{name} trig v({pin}_source) val={mid} td={after} {sense}=1 "
                     f"targ v({pin}) val={mid} td={after} {sense}=1")
        lines.append(f"meas tran q_{name} integ i(v{pin}) from={after} "
                     f"to={spice_number(time + SETTLE_S - ramp)}")
    lines.append(f"meas tran q_end find v(qn) at={spice_number(stop - ramp)}")

    step_s = max_step(STEP_SLEW_S)
    text = render(CASES / "pin_cap_rc.sp", cell=DFF, corner=corner.name,
                  resistance=spice_number(SERIES_OHM), models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), clock_wave=pwl(clock),
                  data_wave=pwl(data),
                  ports=" ".join(port.lower() for port in subckt_ports(netlist, DFF)),
                  output="qn", load=spice_number(PIN_CAP_LOAD_F), step=spice_number(step_s),
                  stop=spice_number(stop), measures="\n".join(lines))
    measures = [f"{kind}_{name}" for name in events for kind in ("t50", "q")] + ["q_end"]
    return Deck(f"{corner.name}/pin_cap_rc/{DFF}", text, includes=(corner.models, netlist),
                measures=tuple(measures), transients=1)


def current_deck(kit, corner, netlist):
    """Each pin released from its source and charged by a constant current over the swing.

    C = I t / VDD, where t runs from the release to the pin's crossing of the far rail. D moves
    with CLK low, and CLK moves with D at the stored 0, as in the charge deck.
    """
    vdd = corner.vdd
    events = {"d_rise": 3 * PHASE_S, "d_fall": 4 * PHASE_S,
              "clk_rise": 5 * PHASE_S, "clk_fall": 6 * PHASE_S}
    stop = 7 * PHASE_S

    def step(time, start, end):
        return [(time, start), (time + EDGE_S, end)]

    waves = {"clk": [(0.0, 0.0)] + step(PHASE_S, 0.0, vdd) + step(2 * PHASE_S, vdd, 0.0),
             "d": [(0.0, 0.0)]}
    holds = {"clk": [(0.0, 1.0)], "d": [(0.0, 1.0)]}
    currents = {"clk": [(0.0, 0.0)], "d": [(0.0, 0.0)]}
    lines = []
    for name, time in events.items():
        pin, sense = name.split("_")
        start, end = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
        current = CHARGE_CURRENT_A if sense == "rise" else -CHARGE_CURRENT_A
        waves[pin] += step(time, start, end)
        holds[pin] += step(time, 1.0, 0.0) + step(time + PHASE_S / 2, 0.0, 1.0)
        currents[pin] += step(time, 0.0, current) + step(time + PULSE_S, current, 0.0)
        lines.append(f"meas tran t_{name} when v({pin})={spice_number(end)} "
                     f"td={spice_number(time)} {sense}=1")
    lines.append(f"meas tran q_end find v(qn) at={spice_number(stop - EDGE_S)}")
    for pin in ("clk", "d"):
        waves[pin].append((stop, waves[pin][-1][1]))

    step_s = max_step(20e-12)
    text = render(CASES / "pin_cap_current.sp", cell=DFF, corner=corner.name,
                  current=spice_number(CHARGE_CURRENT_A), models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), clock_wave=pwl(waves["clk"]),
                  data_wave=pwl(waves["d"]), clock_hold=pwl(holds["clk"]),
                  data_hold=pwl(holds["d"]), clock_current=pwl(currents["clk"]),
                  data_current=pwl(currents["d"]),
                  ports=" ".join(port.lower() for port in subckt_ports(netlist, DFF)),
                  output="qn", load=spice_number(PIN_CAP_LOAD_F), step=spice_number(step_s),
                  stop=spice_number(stop), measures="\n".join(lines))
    return Deck(f"{corner.name}/pin_cap_current/{DFF}", text, includes=(corner.models, netlist),
                measures=tuple(f"t_{name}" for name in events) + ("q_end",), transients=1)


@pytest.fixture(scope="module")
def pin_cap_runs(kit, tt_corner, tmp_path_factory):
    build = tmp_path_factory.mktemp("pin_cap")
    netlist = write_cell_netlist(kit, DFF, build / "netlist")
    decks = [rc_step_deck(kit, tt_corner, netlist), current_deck(kit, tt_corner, netlist),
             pin_cap_deck(kit, tt_corner, DFF, netlist, PIN_CAP_LOAD_F, 100e-12)]
    runner = Runner(build, kit.osdi, jobs=2, progress=False)
    rc, current, charge = runner.run(decks, label="pin cap")
    return (rc["measures"], current["measures"],
            read_pin_caps(charge, DFF, tt_corner.vdd, decks[2].path))


@pytest.mark.spice
@pytest.mark.parametrize("pin, sense", CASES_BOTH)
def test_pin_cap_charge_under_rc_drive(pin_cap_runs, tt_corner, pin, sense):
    """The charge over the swing, drawn through 20 kohm from a step, equals the ramp figure."""
    rc, _, caps = pin_cap_runs
    assert rc["q_end"] == pytest.approx(tt_corner.vdd, abs=0.1 * tt_corner.vdd)
    charge = rc[f"q_{pin.lower()}_{sense}"]
    from_rc = (-charge if sense == "rise" else charge) / tt_corner.vdd * 1e15
    assert from_rc == pytest.approx(caps[pin][f"{sense}_capacitance"], rel=0.05)


def _check_estimate(method, pin, sense, estimate, reference):
    error = estimate / reference - 1
    listed = LISTED_MISSES.get((method, pin, sense))
    if listed is None:
        assert abs(error) <= 0.25, f"{method} {pin} {sense}: {estimate:.4f} fF against " \
                                   f"{reference:.4f} fF"
    else:
        assert abs(error) > 0.25 and abs(error - listed) <= MISS_DRIFT, \
            f"listed miss {method} {pin} {sense} moved: {error:+.3f} against {listed:+.3f}"


@pytest.mark.spice
@pytest.mark.parametrize("pin, sense", CASES_BOTH)
def test_pin_cap_from_rc_delay(pin_cap_runs, tt_corner, pin, sense):
    rc, _, caps = pin_cap_runs
    from_delay = rc[f"t50_{pin.lower()}_{sense}"] / (math.log(2) * SERIES_OHM) * 1e15
    _check_estimate("rc_delay", pin, sense, from_delay, caps[pin][f"{sense}_capacitance"])


@pytest.mark.spice
@pytest.mark.parametrize("pin, sense", CASES_BOTH)
def test_pin_cap_from_constant_current(pin_cap_runs, tt_corner, pin, sense):
    _, times, caps = pin_cap_runs
    assert times["q_end"] == pytest.approx(tt_corner.vdd, abs=0.1 * tt_corner.vdd)
    release = {"d_rise": 3, "d_fall": 4, "clk_rise": 5, "clk_fall": 6}[f"{pin.lower()}_{sense}"]
    elapsed = times[f"t_{pin.lower()}_{sense}"] - release * PHASE_S
    from_current = CHARGE_CURRENT_A * elapsed / tt_corner.vdd * 1e15
    _check_estimate("constant_current", pin, sense, from_current, caps[pin][f"{sense}_capacitance"])
