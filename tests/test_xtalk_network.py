import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tocsin.kit import read_header
from tocsin.spice import Runner, max_step
from tocsin.xtalk import glitch
from tocsin.xtalk.glitch import XtalkError
from tocsin.xtalk.nets import HELD_OUT, Point, read_layers
from tocsin.xtalk.network import holding_table, network_deck, read_network

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "tt" / "DFFHQNx1_ASAP7_75t_R.json"
POINT = Point("rc", "M2", 70, 0.4, 30, 600)
FAR_LOAD_F = 0.5119e-15                          # D pin of our DFFHQNx1 Liberty at tt
COUT_HOLD_F = {"low": 0.295e-15, "high": 0.302e-15}
PEAK_AGREEMENT_PCT_VDD = 0.3
WIDTH_AGREEMENT_PS = 0.5
OFF_RAIL_V = 0.1
CONTINUED = re.compile(r"\n\+ ?")
HOLDER = re.compile(r"^bhold (\S+) (\S+) i = (-?)pwl\((.*)\)$", re.MULTILINE)
NEAR = re.compile(r"^chold (\S+) 0 ", re.MULTILINE)
CONTROL = re.compile(r"v\((\w+)\)(?:-v\((\w+)\))?")
PARAMETERS = re.compile(r"^\.param (.*)$", re.MULTILINE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
ELEMENT = re.compile(r"([rc]\w*) (\w+) (\w+) \{(?:([0-9.]+)\*)?(\w+)\}")
AGGRESSOR = re.compile(r"^vagg asrc 0 pwl\((\S+) (\S+) (\S+) (\S+) \{(\S+)\+tr\} (\S+)\)$",
                       re.MULTILINE)
PEAK = re.compile(r"^peak_0\s*=\s*(\S+)", re.MULTILINE)


@pytest.fixture(scope="module")
def model():
    return json.loads(MODEL.read_text())


@pytest.fixture(scope="module")
def layers(kit):
    return read_layers(kit.setrc_file, read_header(kit.header_file))


def stop_of(model, layers, held):
    return glitch.window(POINT, layers, FAR_LOAD_F, glitch.window_resistance(model, held))


def deck_of(model, layers, tt_corner, held, point=POINT, **changes):
    arguments = dict(point=point, layers=layers, far_load_f=FAR_LOAD_F,
                     cout_hold_f=COUT_HOLD_F[held], model=model, held=held, corner=tt_corner,
                     stop_s=stop_of(model, layers, held), name=f"tt/xtalk_network/{held}")
    arguments.update(changes)
    return network_deck(**arguments)


def predicted(model, layers, tt_corner, held):
    hold = glitch.holding_current(model, held, tt_corner.vdd)
    return glitch.predicted_glitch(POINT, layers, FAR_LOAD_F, COUT_HOLD_F[held], hold, held,
                                  tt_corner.vdd, stop_of(model, layers, held))


# B SOURCE
def holder_of(text):
    """Terminals, sign, control and points of the holding B source, with the near-end node."""
    joined = CONTINUED.sub(" ", text)
    found = HOLDER.findall(joined)
    assert len(found) == 1, "not exactly one bhold line"
    plus, minus, negated, arguments = found[0]
    words = [word.strip() for word in arguments.split(",")]
    numbers = [float(word) for word in words[1:]]
    assert len(numbers) % 2 == 0
    near = NEAR.search(text).group(1)
    return {"plus": plus, "minus": minus, "negated": negated == "-", "control": words[0],
            "across": numbers[0::2], "current": numbers[1::2], "near": near}


def current_into_near(holder, victim, vdd):
    """Current the B source puts into the near end, read from its text: the source's current
    enters it at its first node and leaves at its second."""
    volts = {holder["near"]: victim, "vdd": vdd, "0": 0.0}
    control = CONTROL.fullmatch(holder["control"])
    assert control, holder["control"]
    across = volts[control.group(1)] - (volts[control.group(2)] if control.group(2) else 0.0)
    value = float(np.interp(across, holder["across"], holder["current"]))
    if holder["negated"]:
        value = -value
    if holder["near"] == holder["minus"]:
        return value
    assert holder["near"] == holder["plus"], "the B source is not on the near end"
    return -value


@pytest.mark.parametrize("held, device, across_key, current_key",
                         [("low", "nmos", "vds_V", "id_A"), ("high", "pmos", "vsd_V", "isd_A")])
def test_holder_is_the_table(model, layers, tt_corner, held, device, across_key, current_key):
    holder = holder_of(deck_of(model, layers, tt_corner, held).text)
    table = model["holding"][device]
    assert holder["across"] == table[across_key]
    assert holder["current"] == table[current_key]


@pytest.mark.parametrize("held", ["low", "high"])
def test_holder_restores_the_rail(model, layers, tt_corner, held):
    vdd = tt_corner.vdd
    holder = holder_of(deck_of(model, layers, tt_corner, held).text)
    rail = 0.0 if held == "low" else vdd
    above = current_into_near(holder, rail + OFF_RAIL_V, vdd)
    below = current_into_near(holder, rail - OFF_RAIL_V, vdd)
    assert above < 0 < below

    # the same current the prediction puts into the near end
    hold = glitch.holding_current(model, held, vdd)
    for victim in np.linspace(rail - 0.3, rail + 0.3, 13).tolist():
        assert current_into_near(holder, victim, vdd) == pytest.approx(hold(victim), rel=1e-9,
                                                                       abs=1e-15)


# NETWORK
def stamped(text, count):
    """Capacitance and conductance matrices of the deck's R and C elements, victim nodes first.

    The aggressor's source node is taken as ground, which leaves its driver's conductance on
    agg0 alone, as the drive of the prediction's network does.
    """
    circuit = text.split("\n.control")[0]
    parameters = {name: float(value) for name, value in
                  PARAMETER.findall(PARAMETERS.search(circuit).group(1))}
    index = {f"vic{node}": node for node in range(count)}
    index.update({f"agg{node}": count + node for node in range(count)})
    return stamp(circuit, parameters, index, 2 * count) + (parameters,)


def stamp(circuit, parameters, index, size):
    """Capacitance and conductance matrices of a circuit's R and C elements over the nodes of
    index; a node not in it is taken as ground."""
    matrices = {"c": np.zeros((size, size)), "r": np.zeros((size, size))}
    for line in circuit.splitlines():
        if line[:1] not in ("r", "c"):
            continue
        element = ELEMENT.fullmatch(line)
        assert element, line
        name, first, second, weight, parameter = element.groups()
        value = float(weight or 1) * parameters[parameter]
        admittance = value if name[0] == "c" else 1 / value
        matrix = matrices[name[0]]
        ends = [index.get(node) for node in (first, second)]
        for end in ends:
            if end is not None:
                matrix[end, end] += admittance
        if None not in ends:
            matrix[ends[0], ends[1]] -= admittance
            matrix[ends[1], ends[0]] -= admittance
    return matrices["c"], matrices["r"]


@pytest.mark.parametrize("point", [POINT, Point("pi", "M2", 70, 0.6, 30, 200)],
                         ids=["rc", "pi"])
@pytest.mark.parametrize("held", ["low", "high"])
def test_deck_is_the_network(model, layers, tt_corner, point, held):
    text = deck_of(model, layers, tt_corner, held, point=point).text
    net = glitch.network(point, layers, FAR_LOAD_F, COUT_HOLD_F[held])
    capacitance, conductance, parameters = stamped(text, net.count)
    assert capacitance == pytest.approx(net.capacitance, rel=1e-5, abs=1e-21)
    assert conductance == pytest.approx(net.conductance, rel=1e-5, abs=1e-9)

    ramp = AGGRESSOR.search(text)
    start, end = (0.0, tt_corner.vdd) if held == "low" else (tt_corner.vdd, 0.0)
    assert [float(word) for word in ramp.group(1, 2, 3, 4, 6)] == [0, start, glitch.LEAD_S, start,
                                                                    end]
    assert float(ramp.group(5)) + parameters["tr"] == pytest.approx(
        glitch.LEAD_S + point.slew_ps * 1e-12, rel=1e-6, abs=0)


# INPUTS
def garbled(model, change):
    copy = json.loads(json.dumps(model))
    change(copy["holding"])
    return copy


@pytest.mark.parametrize("change", [
    lambda holding: holding.pop("nmos"),
    lambda holding: holding["nmos"].pop("id_A"),
    lambda holding: holding["nmos"]["id_A"].pop(),
    lambda holding: holding["nmos"].update(vds_V=[0.0], id_A=[0.0]),
    lambda holding: holding["nmos"]["vds_V"].__setitem__(3, holding["nmos"]["vds_V"][2]),
    lambda holding: holding["nmos"]["id_A"].__setitem__(3, "nan"),
    lambda holding: holding["nmos"]["id_A"].__setitem__(3, "garbled"),
], ids=["no_device", "no_current", "short_current", "one_point", "flat_voltage", "nan", "text"])
def test_garbled_table(model, change):
    with pytest.raises(XtalkError):
        holding_table(garbled(model, change), "low")


def test_unknown_held(model):
    with pytest.raises(XtalkError):
        holding_table(model, "middle")


def test_window_limit(model, layers, tt_corner):
    step = max_step(POINT.slew_ps * 1e-12)
    ramp_end = glitch.LEAD_S + POINT.slew_ps * 1e-12
    with pytest.raises(XtalkError):
        deck_of(model, layers, tt_corner, "low", stop_s=ramp_end + 2 * step - 0.01e-12)
    deck_of(model, layers, tt_corner, "low", stop_s=ramp_end + 2 * step + 0.01e-12)


@pytest.mark.parametrize("cout_hold_f, far_load_f", [(0.0, FAR_LOAD_F), (0.3e-15, -1e-18)])
def test_loads_limit(model, layers, tt_corner, cout_hold_f, far_load_f):
    with pytest.raises(XtalkError):
        deck_of(model, layers, tt_corner, "low", cout_hold_f=cout_hold_f, far_load_f=far_load_f)


# READER
def measures(held, vdd, near_low, near_high):
    rail, sign = (0.0, 1) if held == "low" else (vdd, -1)
    return {"measures": {"far0_0": rail, "peak_0": rail + sign * 0.14, "up_0": 20e-12,
                         "down_0": 90e-12, "end_0": rail, "near_low_0": near_low,
                         "near_high_0": near_high}}


# The tables run from -0.35 V to 0.7 V across the device, so the held-high near end may run
# from 0 V to 1.05 V
@pytest.mark.parametrize("held, near_low, near_high, inside", [
    ("low", -0.35, 0.7, True),
    ("low", -0.35 - 1e-6, 0.1, False),
    ("low", 0.0, 0.7 + 1e-6, False),
    ("high", 0.0, 1.05 - 1e-6, True),
    ("high", -1e-6, 0.7, False),
    ("high", 0.6, 1.05 + 1e-6, False),
])
def test_near_end_inside_table(model, tt_corner, held, near_low, near_high, inside):
    result = measures(held, tt_corner.vdd, near_low, near_high)
    if inside:
        figures = read_network(result, "deck.sp", POINT, model, held, tt_corner.vdd)
        assert figures == pytest.approx({"peak_pct_vdd": 20.0 if held == "low" else -20.0,
                                         "width_ps": 70.0})
    else:
        with pytest.raises(XtalkError, match="outside its table"):
            read_network(result, "deck.sp", POINT, model, held, tt_corner.vdd)


@pytest.mark.parametrize("name", ["near_low_0", "near_high_0"])
def test_near_end_missing(model, tt_corner, name):
    result = measures("low", tt_corner.vdd, 0.0, 0.1)
    del result["measures"][name]
    with pytest.raises(XtalkError, match=name):
        read_network(result, "deck.sp", POINT, model, "low", tt_corner.vdd)


# AGREEMENT
def misses(network, prediction):
    found = []
    peak = network["peak_pct_vdd"] - prediction["peak_pct_vdd"]
    width = network["width_ps"] - prediction["width_ps"]
    if not abs(peak) <= PEAK_AGREEMENT_PCT_VDD:
        found.append(f"peak {peak:+.3f}% of VDD")
    if not abs(width) <= WIDTH_AGREEMENT_PS:
        found.append(f"width {width:+.3f} ps")
    return found


@pytest.fixture(scope="module")
def network_runs(kit, tt_corner, model, layers, tmp_path_factory, deck_cache, spice_share):
    decks = {held: deck_of(model, layers, tt_corner, held) for held in ("low", "high")}
    runner = Runner(tmp_path_factory.mktemp("xtalk_network") / "build", kit.osdi,
                    jobs=min(2, spice_share), progress=False, cache=deck_cache)
    results = runner.run(list(decks.values()), label="network")
    return {held: read_network(result, deck.path, POINT, model, held, tt_corner.vdd)
            for (held, deck), result in zip(decks.items(), results)}


def test_point_is_held_out():
    assert POINT in HELD_OUT


@pytest.mark.spice
@pytest.mark.parametrize("held", ["low", "high"])
def test_network_agrees_with_prediction(model, layers, tt_corner, network_runs, held):
    network = network_runs[held]
    prediction = predicted(model, layers, tt_corner, held)
    print(f"held {held}, {POINT.label}: ngspice {network['peak_pct_vdd']:+.3f}% of VDD "
          f"{network['width_ps']:.3f} ps, scipy {prediction['peak_pct_vdd']:+.3f}% of VDD "
          f"{prediction['width_ps']:.3f} ps")
    assert not misses(network, prediction)


# PLANTED SIGN
def reversed_sign(text):
    """Deliberate test bug: the holding current's sign is reversed, so the device pushes the
    victim away from its rail."""
    lines = text.splitlines()
    lines.insert(1, "* deliberate test bug: the holding current's sign is reversed")
    copy, count = re.subn(r"^(bhold \S+ \S+ i = )pwl\(", r"\1-pwl(", "\n".join(lines) + "\n",
                          flags=re.MULTILINE)
    assert count == 1
    return copy


def peak_pct_of(text, folder, name, held, vdd):
    """Far-end peak in % of VDD from a deck run in ngspice alone."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    found = PEAK.search(run.stdout)
    assert found, run.stdout[-2000:] + run.stderr[-2000:]
    rail = 0.0 if held == "low" else vdd
    return (float(found.group(1)) - rail) / vdd * 100


# The reversed copy runs away from the rail and past the table, and its far end never comes back
# through half its peak, so its width has no value and its peak alone is compared. The unchanged
# text is run the same way beside it.
@pytest.mark.spice
@pytest.mark.parametrize("held", ["low", "high"])
def test_reversed_holder_disagrees(model, layers, tt_corner, tmp_path, held):
    vdd = tt_corner.vdd
    text = deck_of(model, layers, tt_corner, held).text
    prediction = predicted(model, layers, tt_corner, held)["peak_pct_vdd"]
    kept = peak_pct_of(text, tmp_path, "kept", held, vdd)
    planted = peak_pct_of(reversed_sign(text), tmp_path, "reversed", held, vdd)
    print(f"held {held}: scipy {prediction:+.3f}%, kept {kept:+.3f}%, reversed {planted:+.3f}% "
          "of VDD")
    assert abs(kept - prediction) <= PEAK_AGREEMENT_PCT_VDD
    assert abs(planted - prediction) > PEAK_AGREEMENT_PCT_VDD
