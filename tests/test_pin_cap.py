import dataclasses
import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tocsin.cell import pin_cap
from tocsin.cell.pin_cap import pin_cap_deck, pin_charges, read_pin_caps
from tocsin.cell.timing import FLOPS, RAMP_PER_SLEW, CharacterisationError
from tocsin.kit import subckt_ports, write_cell_netlist
from tocsin.spice import Deck, Runner, max_step, render, spice_number

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FAULTS = TESTS / "faults"
DFF = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7


def pwl(pairs):
    return " ".join(f"{spice_number(time)} {spice_number(level)}" for time, level in pairs)


# PIN CAPACITANCE READER
def charges(held=VDD, **changes):
    values = {"q_d_open_rise": -0.51e-15 * VDD, "q_d_open_fall": 0.50e-15 * VDD,
              "q_d_closed_rise": -0.49e-15 * VDD, "q_d_closed_fall": 0.43e-15 * VDD,
              "q_clk_rise": -0.40e-15 * VDD, "q_clk_fall": 0.39e-15 * VDD,
              "out_max": held, "out_min": held}
    values.update(changes)
    return {"measures": values}


@pytest.fixture
def stores_low(monkeypatch):
    """The same flop with a non-inverting output, so the stored D = 0 holds the output at 0 V."""
    monkeypatch.setitem(FLOPS, DFF, dataclasses.replace(FLOPS[DFF], inverting=False))


def test_read_pin_caps_sign():
    caps = read_pin_caps(charges(), DFF, VDD, "deck.sp")
    assert caps["D"]["rise_capacitance"] == pytest.approx(0.51)
    assert caps["D"]["fall_capacitance"] == pytest.approx(0.50)
    assert caps["CLK"]["rise_capacitance"] == pytest.approx(0.40)
    assert caps["CLK"]["fall_capacitance"] == pytest.approx(0.39)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("open_ff, closed_ff", [(0.45, 0.52), (0.52, 0.45)])
def test_read_pin_caps_data_takes_larger_state(sense, open_ff, closed_ff):
    sign = -1 if sense == "rise" else 1
    result = charges(**{f"q_d_open_{sense}": sign * open_ff * 1e-15 * VDD,
                        f"q_d_closed_{sense}": sign * closed_ff * 1e-15 * VDD})
    caps = read_pin_caps(result, DFF, VDD, "deck.sp")
    assert caps["D"][f"{sense}_capacitance"] == pytest.approx(0.52)
    other = "fall" if sense == "rise" else "rise"
    assert caps["D"][f"{other}_capacitance"] == pytest.approx(0.50 if other == "fall" else 0.51)


WINDOWS = ["q_d_open_rise", "q_d_open_fall", "q_d_closed_rise", "q_d_closed_fall",
           "q_clk_rise", "q_clk_fall"]


@pytest.mark.parametrize("name", WINDOWS)
@pytest.mark.parametrize("charge_ff", [0.0, -0.01])
def test_read_pin_caps_non_positive(name, charge_ff):
    sign = -1 if name.endswith("_rise") else 1
    with pytest.raises(CharacterisationError, match=f"{name} drew"):
        read_pin_caps(charges(**{name: sign * charge_ff * 1e-15 * VDD}), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name", WINDOWS)
def test_read_pin_caps_small_positive(name):
    sign = -1 if name.endswith("_rise") else 1
    caps = pin_charges(charges(**{name: sign * 1e-6 * 1e-15 * VDD}), DFF, VDD, "deck.sp")
    assert caps[name] == pytest.approx(1e-6)


# Output excursion, just past and just inside 10% of VDD, both ways from each stored level
PAST = [("out_max", 0.0701), ("out_min", -0.0701)]
INSIDE = [("out_max", 0.0699), ("out_min", -0.0699)]


@pytest.mark.parametrize("name, offset", PAST)
def test_read_pin_caps_output_moved_from_high(name, offset):
    with pytest.raises(CharacterisationError, match=f"output reached .*{name}"):
        read_pin_caps(charges(**{name: VDD + offset}), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name, offset", PAST)
def test_read_pin_caps_output_moved_from_low(stores_low, name, offset):
    with pytest.raises(CharacterisationError, match=f"output reached .*{name}"):
        read_pin_caps(charges(held=0.0, **{name: offset}), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name, offset", INSIDE)
def test_read_pin_caps_output_inside_high(name, offset):
    read_pin_caps(charges(**{name: VDD + offset}), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name, offset", INSIDE)
def test_read_pin_caps_output_inside_low(stores_low, name, offset):
    read_pin_caps(charges(held=0.0, **{name: offset}), DFF, VDD, "deck.sp")


def test_read_pin_caps_glitch_that_recovered():
    """A dip to the far rail fails although the output is back at VDD when the deck ends."""
    with pytest.raises(CharacterisationError, match="output reached 0.000 V"):
        read_pin_caps(charges(out_min=0.0, out_max=VDD), DFF, VDD, "deck.sp")


def test_read_pin_caps_wrong_stored_level(stores_low):
    with pytest.raises(CharacterisationError, match="stored level 0.00 V"):
        read_pin_caps(charges(), DFF, VDD, "deck.sp")


@pytest.mark.parametrize("name", ["q_d_closed_fall", "q_clk_fall", "out_max", "out_min"])
def test_read_pin_caps_missing_or_not_a_number(name):
    result = charges()
    del result["measures"][name]
    with pytest.raises(CharacterisationError, match=name):
        read_pin_caps(result, DFF, VDD, "deck.sp")
    with pytest.raises(CharacterisationError, match=name):
        read_pin_caps(charges(**{name: math.nan}), DFF, VDD, "deck.sp")


# CHARGE DECK
def wave_of(text, source):
    """Times and levels of a source's PWL, in turn."""
    words = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    return [float(word) for word in words]


@pytest.fixture(scope="module")
def dff_netlist(kit, tmp_path_factory):
    return write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("netlist"))


# A 20 ps slew is a 25 ps ramp, so with 100 ps to settle each event is 125 ps after the last:
# D warm at 125 and 250 ps, D open at 375 and 500 ps, the clock at 625 ps, D closed at 750 and
# 875 ps, the clock back at 1000 ps and the end at 1125 ps. Nothing moves the clock before 625 ps.
def test_pin_cap_deck_from_the_operating_point(kit, tt_corner, dff_netlist):
    deck = pin_cap_deck(kit, tt_corner, DFF, dff_netlist, PIN_CAP_LOAD_F, 100e-12)
    text = deck.text

    assert not re.search(r"\buic\b", text)
    assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 9.99e-13 1.125e-09 0 9.99e-13"]

    # D = 0 stored, so QN is high and the latch node that drives its stage is low
    assert re.findall(r"^\.ic .*$", text, re.MULTILINE) == \
        [".ic v(xdut.n_m11_g)=0 v(xdut.n_m23_g)=0"]

    assert wave_of(text, "vclk") == pytest.approx(
        [0, 0, 625e-12, 0, 650e-12, 0.7, 1000e-12, 0.7, 1025e-12, 0], abs=1e-16)
    data = [0, 0]
    for index, time in enumerate([125, 250, 375, 500, 750, 875]):
        start, end = (0.0, 0.7) if index % 2 == 0 else (0.7, 0.0)
        data += [time * 1e-12, start, (time + 25) * 1e-12, end]
    assert wave_of(text, "vd") == pytest.approx(data, abs=1e-16)

    # the output is watched from t = 0, where the stored level is set
    assert "meas tran out_max max v(qn) from=0 to=1.125e-09" in text
    assert "meas tran out_min min v(qn) from=0 to=1.125e-09" in text


# SECOND SIMULATIONS OF PIN CAPACITANCE
SERIES_OHM = 20e3          # puts the pin's 10-90% edge near the charge deck's 20 ps slew
STEP_SLEW_S = 1e-12
SETTLE_S = 300e-12
CHARGE_CURRENT_A = 14e-6   # crosses the swing of a 0.5 fF pin in about 25 ps
PULSE_S = 40e-12           # enough charge for 0.8 fF
EDGE_S = 0.1e-12
RELEASE_S = 1e-12          # the hold switch is open before the current starts
PHASE_S = 300e-12
PIN_CAP_LOAD_F = 2.88e-15
WARM_UP = ["d_warm_rise", "d_warm_fall"]
ORDER = ["d_open_rise", "d_open_fall", "clk_rise", "d_closed_rise", "d_closed_fall", "clk_fall"]


def event_times(span):
    """The charge deck's order of edges, after a clock pulse from span to 2 span stores D = 0."""
    names = WARM_UP + ORDER
    return {name: (index + 3) * span for index, name in enumerate(names)}, (len(names) + 3) * span


def output_lines(settled, stop):
    return [f"meas tran out_{kind} {kind} v(qn) from={spice_number(settled)} "
            f"to={spice_number(stop)}" for kind in ("max", "min")]


def rc_step_deck(kit, corner, netlist):
    """Each pin stepped through a resistor, in the charge deck's order.

    The deck gives the 50% delay at the pin and the charge through the resistor over the phase.
    """
    vdd = corner.vdd
    ramp = STEP_SLEW_S * RAMP_PER_SLEW
    events, stop = event_times(SETTLE_S)

    def step(time, start, end):
        return [(time, start), (time + ramp, end)]

    waves = {"clk": [(0.0, 0.0)] + step(SETTLE_S, 0.0, vdd) + step(2 * SETTLE_S, vdd, 0.0),
             "d": [(0.0, 0.0)]}

    # t50 is timed from the midpoint of the source's 1 ps ramp, its equivalent ideal step
    mid = spice_number(vdd / 2)
    lines = []
    for name, time in events.items():
        pin, sense = name.split("_")[0], name.split("_")[-1]
        start, end = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
        waves[pin] += step(time, start, end)
        if name in WARM_UP:
            continue
        after = spice_number(time - ramp)
        lines.append(f"meas tran t50_{name} trig v({pin}_source) val={mid} td={after} {sense}=1 "
                     f"targ v({pin}) val={mid} td={after} {sense}=1")
        lines.append(f"meas tran q_{name} integ i(v{pin}) from={after} "
                     f"to={spice_number(time + SETTLE_S - ramp)}")
    lines += output_lines(2 * SETTLE_S, stop)

    step_s = max_step(STEP_SLEW_S)
    text = render(CASES / "pin_cap_rc.sp", cell=DFF, corner=corner.name,
                  resistance=spice_number(SERIES_OHM), models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), clock_wave=pwl(waves["clk"]),
                  data_wave=pwl(waves["d"]),
                  ports=" ".join(port.lower() for port in subckt_ports(netlist, DFF)),
                  output="qn", load=spice_number(PIN_CAP_LOAD_F), step=spice_number(step_s),
                  stop=spice_number(stop), measures="\n".join(lines))
    measures = [f"{kind}_{name}" for name in ORDER for kind in ("t50", "q")]
    return Deck(f"{corner.name}/pin_cap_rc/{DFF}", text, includes=(corner.models, netlist),
                measures=tuple(measures) + ("out_max", "out_min"), transients=1)


def current_deck(kit, corner, netlist):
    """Each pin released from its source and charged by a constant current, in charge deck order.

    C = I t / VDD, where t runs from the current's start to the pin's crossing of the far rail.
    The hold switch opens with the source at the pin's start rail, and the source moves to the
    far rail only while the switch is open, so the pin is not precharged.
    """
    vdd = corner.vdd
    events, stop = event_times(PHASE_S)

    def step(time, start, end):
        return [(time, start), (time + EDGE_S, end)]

    waves = {"clk": [(0.0, 0.0)] + step(PHASE_S, 0.0, vdd) + step(2 * PHASE_S, vdd, 0.0),
             "d": [(0.0, 0.0)]}
    holds = {"clk": [(0.0, 1.0)], "d": [(0.0, 1.0)]}
    currents = {"clk": [(0.0, 0.0)], "d": [(0.0, 0.0)]}
    lines = []
    for name, time in events.items():
        pin, sense = name.split("_")[0], name.split("_")[-1]
        start, end = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
        current = CHARGE_CURRENT_A if sense == "rise" else -CHARGE_CURRENT_A
        holds[pin] += step(time - RELEASE_S, 1.0, 0.0) + step(time + PULSE_S, 0.0, 1.0)
        waves[pin] += step(time + PULSE_S / 2, start, end)
        currents[pin] += step(time, 0.0, current) + step(time + PULSE_S, current, 0.0)
        if name in WARM_UP:
            continue
        lines.append(f"meas tran t_{name} when v({pin})={spice_number(end)} "
                     f"td={spice_number(time)} {sense}=1")
    lines += output_lines(2 * PHASE_S, stop)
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
                measures=tuple(f"t_{name}" for name in ORDER) + ("out_max", "out_min"),
                transients=1)


def linear_caps_ff():
    """The stand-in's capacitors, read from its netlist in fF."""
    caps = {}
    for line in (CASES / "pin_cap_linear.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("cclk", "cd"):
            caps[words[1].lower()] = float(words[3].rstrip("fF"))
    return caps


def stand_in_deck(kit, corner, netlist):
    """The charge deck on a stand-in netlist.

    A stand-in has no extracted output stage for .ic to set, and nothing to store, so its
    .ic line is replaced by a comment.
    """
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pin_cap, "stored_state", lambda *args: "* the stand-in stores no state")
        return pin_cap_deck(kit, corner, DFF, netlist, PIN_CAP_LOAD_F, 100e-12)


def batch(kit, corner, netlist, suffix, charge_deck):
    decks = [rc_step_deck(kit, corner, netlist), current_deck(kit, corner, netlist),
             charge_deck(kit, corner, netlist)]
    return [dataclasses.replace(deck, name=deck.name + suffix) for deck in decks]


def cell_deck(kit, corner, netlist):
    return pin_cap_deck(kit, corner, DFF, netlist, PIN_CAP_LOAD_F, 100e-12)


@pytest.fixture(scope="module")
def pin_cap_runs(kit, tt_corner, tmp_path_factory, deck_cache, spice_share):
    build = tmp_path_factory.mktemp("pin_cap")
    netlist = write_cell_netlist(kit, DFF, build / "netlist")
    decks = (batch(kit, tt_corner, netlist, "", cell_deck)
             + batch(kit, tt_corner, CASES / "pin_cap_linear.sp", "_linear", stand_in_deck))
    glitch = stand_in_deck(kit, tt_corner, CASES / "pin_cap_glitch.sp")
    glitch.name += "_glitch"
    runner = Runner(build, kit.osdi, jobs=min(4, spice_share), progress=False, cache=deck_cache)
    results = runner.run(decks + [glitch], label="pin cap")
    runs = {"glitch": (results[6], glitch.path)}
    for kind, (rc, current, charge), deck in (("cell", results[:3], decks[2]),
                                              ("linear", results[3:6], decks[5])):
        runs[kind] = {"rc": rc["measures"], "current": current["measures"],
                      "charge": pin_charges(charge, DFF, tt_corner.vdd, deck.path),
                      "caps": read_pin_caps(charge, DFF, tt_corner.vdd, deck.path)}
    return runs


def capacitance(name, charge, vdd):
    """fF from the charge a source delivered; a rising pin draws a negative source current."""
    return (-charge if name.endswith("_rise") else charge) / vdd * 1e15


def estimates(runs, name, vdd):
    """Each second simulation's figure for one window of the charge deck, in fF."""
    events, _ = event_times(PHASE_S)
    elapsed = runs["current"][f"t_{name}"] - (events[name] + EDGE_S / 2)
    return {"constant_current": CHARGE_CURRENT_A * elapsed / vdd * 1e15,
            "rc_charge": capacitance(name, runs["rc"][f"q_{name}"], vdd),
            "rc_delay": runs["rc"][f"t50_{name}"] / (math.log(2) * SERIES_OHM) * 1e15}


# Bounds on each estimate's error against the charge figure. The constant current draws its
# charge over the pin's own swing, as the charge deck's window does.
TOLERANCES = {"constant_current": 0.05, "rc_charge": 0.05, "rc_delay": 0.25}

# Estimates that miss their bound. They stay in as listed misses: each is run, and its test
# holds the miss to the figure measured, so a change in either method shows.
LISTED_MISSES = {
    # The charge through the resistor is taken over the whole 300 ps phase. It counts the Miller
    # charge drawn after the pin has reached its rail, which the ramp window leaves out.
    ("rc_charge", "d_open_rise"): +0.069,
    ("rc_charge", "d_open_fall"): +0.093,
    ("rc_charge", "clk_rise"): +0.173,
    ("rc_charge", "clk_fall"): +0.206,
}
MISS_DRIFT = 0.01


def check_estimate(method, name, estimate, reference):
    error = estimate / reference - 1
    listed = LISTED_MISSES.get((method, name))
    if listed is None:
        assert abs(error) <= TOLERANCES[method], \
            f"{method} {name}: {estimate:.4f} fF against {reference:.4f} fF ({error:+.3f})"
    else:
        assert abs(error) > TOLERANCES[method] and abs(error - listed) <= MISS_DRIFT, \
            f"listed miss {method} {name} moved: {error:+.3f} against {listed:+.3f}"


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
def test_pin_cap_output_quiet(pin_cap_runs, tt_corner):
    for kind in ("cell", "linear"):
        for deck in ("rc", "current"):
            for name in ("out_max", "out_min"):
                level = pin_cap_runs[kind][deck][name]
                assert level == pytest.approx(tt_corner.vdd, abs=0.1 * tt_corner.vdd), \
                    f"{kind} {deck} {name}"


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
def test_pin_cap_glitch_that_recovered(pin_cap_runs, tt_corner):
    """The stand-in's QN drops while D is high and is back at VDD when the deck ends."""
    result, path = pin_cap_runs["glitch"]
    assert result["measures"]["out_min"] < 0.1 * tt_corner.vdd
    with pytest.raises(CharacterisationError, match=r"output reached .*\(out_min\)"):
        read_pin_caps(result, DFF, tt_corner.vdd, path)


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
@pytest.mark.parametrize("name", ORDER)
def test_pin_cap_linear_stand_in(pin_cap_runs, tt_corner, name):
    """Every method reads the stand-in's linear capacitor, checked with a hand calculation.

    The charge deck's window must span the whole ramp, and the constant-current deck must not
    precharge the pin, for both to give C. A resistor's t50 is ln 2 R C.
    """
    runs = pin_cap_runs["linear"]
    vdd = tt_corner.vdd
    farads = linear_caps_ff()[name.split("_")[0]] * 1e-15
    assert runs["charge"][f"q_{name}"] == pytest.approx(farads * 1e15, rel=0.005, abs=0)
    events, _ = event_times(PHASE_S)
    elapsed = runs["current"][f"t_{name}"] - (events[name] + EDGE_S / 2)
    assert elapsed == pytest.approx(farads * vdd / CHARGE_CURRENT_A, rel=0.005, abs=0)
    assert runs["rc"][f"t50_{name}"] == pytest.approx(math.log(2) * SERIES_OHM * farads, rel=0.01, abs=0)
    for method, value in estimates(runs, name, vdd).items():
        assert value == pytest.approx(farads * 1e15, rel=0.01, abs=0), method


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
@pytest.mark.parametrize("name", ORDER)
@pytest.mark.parametrize("method", list(TOLERANCES))
def test_pin_cap_estimate(pin_cap_runs, tt_corner, method, name):
    runs = pin_cap_runs["cell"]
    estimate = estimates(runs, name, tt_corner.vdd)[method]
    check_estimate(method, name, estimate, runs["charge"][f"q_{name}"])


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_pin_cap_written_figures(pin_cap_runs, sense):
    """D is written from the larger of its two latch states, CLK from its own window."""
    runs = pin_cap_runs["cell"]
    data = max(runs["charge"][f"q_d_{state}_{sense}"] for state in ("open", "closed"))
    assert runs["caps"]["D"][f"{sense}_capacitance"] == data
    assert runs["caps"]["CLK"][f"{sense}_capacitance"] == runs["charge"][f"q_clk_{sense}"]


# PLANTED FAULTS
FAULT_NAMES = ["pin_cap_window_late", "pin_cap_window_settle", "pin_cap_window_tail"]


def test_pin_cap_faults_present():
    assert sorted(path.stem for path in FAULTS.glob("pin_cap_*.patch")) == FAULT_NAMES


def patched_module(patch, folder):
    """tocsin/cell/pin_cap.py with a fault patch applied, loaded from a copy in folder."""
    copy = folder / "pin_cap.py"
    shutil.copy(TESTS.parent / "tocsin" / "cell" / "pin_cap.py", copy)
    subprocess.run(["patch", "--quiet", str(copy), str(patch)], check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location(f"pin_cap_{patch.stem}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.xdist_group("pin_cap_runs")
@pytest.mark.spice
@pytest.mark.parametrize("fault", FAULT_NAMES)
def test_pin_cap_fault_caught(pin_cap_runs, kit, tt_corner, tmp_path, fault):
    """A planted fault in the charge window runs clean but fails the constant-current check."""
    patch = FAULTS / f"{fault}.patch"
    module = patched_module(patch, tmp_path)
    netlist = write_cell_netlist(kit, DFF, tmp_path / "netlist")
    deck = module.pin_cap_deck(kit, tt_corner, DFF, netlist, PIN_CAP_LOAD_F, 100e-12)
    result, = Runner(tmp_path / "build", kit.osdi, jobs=1, progress=False).run([deck])
    charges_ff = module.pin_charges(result, DFF, tt_corner.vdd, deck.path)
    caught = []
    for name in ORDER:
        estimate = estimates(pin_cap_runs["cell"], name, tt_corner.vdd)["constant_current"]
        try:
            check_estimate("constant_current", name, estimate, charges_ff[f"q_{name}"])
        except AssertionError:
            caught.append(name)
    assert caught, f"{patch.name} passed every window"
