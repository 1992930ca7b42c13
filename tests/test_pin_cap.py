import math
from pathlib import Path

import pytest

from tocsin.kit import subckt_ports, write_cell_netlist
from tocsin.pin_cap import pin_cap_deck, read_pin_caps
from tocsin.spice import Deck, Runner, max_step, render, spice_number
from tocsin.timing import RAMP_PER_SLEW, CharacterisationError

CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7


def pwl(pairs):
    return " ".join(f"{spice_number(time)} {spice_number(level)}" for time, level in pairs)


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
