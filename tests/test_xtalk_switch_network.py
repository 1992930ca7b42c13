import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from test_xtalk_network import stamp
from tocsin.kit import read_header, trace_output_stage
from tocsin.spice import Deck, Runner, deck_key, digests
from tocsin.stage import device_table
from tocsin.xtalk import glitch
from tocsin.xtalk.glitch import XtalkError
from tocsin.xtalk.nets import Point, read_layers
from tocsin.xtalk.switch import predicted_arrivals
from tocsin.xtalk.switch_network import MEASURES, network_deck, read_network, table_text

DFF = "DFFHQNx1_ASAP7_75t_R"
POINT = Point("rc", "M2", 70, 0.4, 30, 600)
FAR_LOAD_F = 0.5119e-15                          # D pin of our DFFHQNx1 Liberty at tt
# test inputs, the capacitances rounded from models/tt/DFFHQNx1_ASAP7_75t_R.json
STAGE = {"start_s": 230e-12, "length_s": 25e-12, "ohm": 30e3, "gate_f": 0.324e-15}
CGD_F = 0.114e-15
COUT_HOLD_F = 0.30e-15
STOP_S = 500e-12
# 3 ps before the quiet far-end crossings that predicted_arrivals gives, 336.0 ps and 325.0 ps
OFFSET_S = {"rise": 333e-12, "fall": 322e-12}
AGREEMENT_PS = 0.2
VDD = 0.7

CONTINUED = re.compile(r"\n\+ ?")
PARAMETERS = re.compile(r"^\.param (.*)$", re.MULTILINE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
DEVICE = re.compile(r"^(a\w+) %(vd?)\(([\w ]+)\) %(vd?)\(([\w ]+)\) %(id?)\(([\w ]+)\) (\w+)$",
                    re.MULTILINE)
MODEL = re.compile(r'^\.model (\w+) table2d \(file="([^"]+)"\)$', re.MULTILINE)
SOURCE = re.compile(r"^(v\w+) (\w+) 0 pwl\((.*)\)$", re.MULTILINE)
MEASURE = re.compile(r"^meas tran (\w+) (.*)$", re.MULTILINE)


# SYNTHETIC TABLES
# Each current is bilinear in its two voltages, so bilinear interpolation gives it exactly off
# the grid, and no two corners of a cell are equal. The axes have unequal lengths and ends, so a
# table written transposed or against the other device's axes is caught.
def nmos_current(gate, drain):
    return 1e-4 * (gate + 0.3) * drain + 2e-6 * gate + 5e-6 * drain + 1e-7


def pmos_current(gate, drain):
    return 0.7e-4 * (gate + 0.25) * drain + 3e-6 * gate + 4e-6 * drain - 2e-7


def synthetic_tables(nmos_axes=((-0.3, 1.0, 7), (-0.25, 1.05, 6)),
                     pmos_axes=((-0.2, 1.1, 8), (-0.15, 1.15, 5))):
    tables = {}
    for device, (gate_axis, drain_axis), current in (("nmos", nmos_axes, nmos_current),
                                                      ("pmos", pmos_axes, pmos_current)):
        _, gate_key, drain_key, current_key = device_table.DEVICES[device]
        gates = np.linspace(*gate_axis).tolist()
        drains = np.linspace(*drain_axis).tolist()
        tables[device] = {gate_key: gates, drain_key: drains,
                          current_key: [[current(gate, drain) for drain in drains]
                                        for gate in gates]}
    return tables


@pytest.fixture(scope="module")
def layers(kit):
    return read_layers(kit.setrc_file, read_header(kit.header_file))


def deck_of(layers, corner, folder, tables=None, edge="rise", aggressor="against", **changes):
    arguments = dict(point=POINT, layers=layers, far_load_f=FAR_LOAD_F, cout_hold_f=COUT_HOLD_F,
                     cgd_f=CGD_F, tables=tables or synthetic_tables(), stage=STAGE, edge=edge,
                     aggressor=aggressor, offset_s=OFFSET_S.get(edge), corner=corner,
                     stop_s=STOP_S, name=f"tt/xtalk_switch_network/{edge}_{aggressor}",
                     folder=folder)
    arguments.update(changes)
    return network_deck(**arguments)


# TEXT READERS
def parameters_of(text):
    return {name: float(value) for line in PARAMETERS.findall(text)
            for name, value in PARAMETER.findall(line)}


def value_of(word, parameters):
    """A pwl word: a number, or a {name} or {name+name} of the deck's parameters."""
    if word.startswith("{"):
        return sum(parameters[name] for name in word.strip("{}").split("+"))
    return float(word)


def pwl_of(text, source):
    """Time and level of each corner of a pwl source, in turn."""
    found = {name: (node, words) for name, node, words in SOURCE.findall(text)}
    words = found[source][1].split()
    parameters = parameters_of(text)
    return [value_of(word, parameters) for word in words]


def read_table2d(path):
    """x values, y values and rows of a table2d file, read by its format."""
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    columns, rows = int(lines[0]), int(lines[1])
    x = [float(word) for word in lines[2].split()]
    y = [float(word) for word in lines[3].split()]
    values = [[float(word) for word in line.split()] for line in lines[4:]]
    assert (len(x), len(y)) == (columns, rows)
    assert len(values) == rows and all(len(row) == columns for row in values)
    return x, y, values


def devices_of(text):
    """Each A device with its ports and the table file of its model."""
    models = dict(MODEL.findall(text))
    found = []
    for name, x_type, x_nodes, y_type, y_nodes, out_type, out_nodes, model in DEVICE.findall(text):
        ports = []
        for kind, nodes in ((x_type, x_nodes), (y_type, y_nodes), (out_type, out_nodes)):
            nodes = nodes.split()
            assert len(nodes) == (2 if kind.endswith("d") else 1), name
            ports.append(nodes if len(nodes) == 2 else nodes + ["0"])
        found.append({"name": name, "x": ports[0], "y": ports[1], "out": ports[2],
                      "file": models[model]})
    return found


def current_into(text, node, volts):
    """Current the deck's A devices put into node, each from its own table file.

    A table2d current output flows from its first node through the source to its second.
    """
    total = 0.0
    for device in devices_of(text):
        x, y, values = read_table2d(device["file"])
        interpolate = RegularGridInterpolator((y, x), np.array(values))
        x_volts = volts[device["x"][0]] - volts[device["x"][1]]
        y_volts = volts[device["y"][0]] - volts[device["y"][1]]
        current = float(interpolate([[y_volts, x_volts]])[0])
        first, second = device["out"]
        if second == node:
            total += current
        if first == node:
            total -= current
    return total


# TABLE FILES
@pytest.mark.parametrize("device, gate_key, drain_key, current_key",
                         [("nmos", "vgs_V", "vds_V", "id_A"), ("pmos", "vsg_V", "vsd_V", "isd_A")])
def test_table_file_is_the_table(layers, tt_corner, tmp_path, device, gate_key, drain_key,
                                 current_key):
    tables = synthetic_tables()
    deck = deck_of(layers, tt_corner, tmp_path, tables)
    models = dict(MODEL.findall(deck.text))
    path = models["ntable" if device == "nmos" else "ptable"]
    assert Path(path).is_absolute() and Path(path).parent == tmp_path
    assert str(path) in [str(include) for include in deck.includes]
    x, y, values = read_table2d(path)
    assert x == tables[device][drain_key]
    assert y == tables[device][gate_key]
    assert values == tables[device][current_key]


# (gate, output) node voltages off the grid in both axes of both tables, between them in the
# last interval of every axis
NODE_POINTS = [(0.213, 0.517), (-0.25, -0.2), (0.88, 0.82), (0.61, 0.07)]


def test_node_points_reach_every_last_interval():
    tables = synthetic_tables()
    voltages = {"vgs_V": [gate for gate, _ in NODE_POINTS],
                "vds_V": [output for _, output in NODE_POINTS],
                "vsg_V": [VDD - gate for gate, _ in NODE_POINTS],
                "vsd_V": [VDD - output for _, output in NODE_POINTS]}
    for device in ("nmos", "pmos"):
        for key in [key for key in tables[device] if key.endswith("_V")]:
            axis = np.array(tables[device][key])
            points = np.array(voltages[key])
            assert np.all((points > axis[0]) & (points < axis[-1])), key
            assert np.min(np.abs(points[:, None] - axis[None, :])) > 1e-3, key
            assert np.any((points > axis[-2]) & (points < axis[-1])), key


@pytest.mark.parametrize("gate, output", NODE_POINTS)
def test_devices_feed_the_output(layers, tt_corner, tmp_path, gate, output):
    text = deck_of(layers, tt_corner, tmp_path).text
    assert sorted(device["name"] for device in devices_of(text)) == ["an", "ap"]
    volts = {"out": output, "in": gate, "vdd": VDD, "0": 0.0}
    expected = pmos_current(VDD - gate, VDD - output) - nmos_current(gate, output)
    assert current_into(text, "out", volts) == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert current_into(text, "in", volts) == 0.0


# NETWORK
def stamped(text, count):
    """Capacitance and conductance of the deck's R and C elements: victim nodes, aggressor
    nodes, then the stage's input. Source nodes are taken as ground."""
    circuit = text.split("\n.control")[0]
    parameters = parameters_of(circuit)
    index = {"out": 0, "in": 2 * count}
    index.update({f"vic{node}": node for node in range(1, count)})
    index.update({f"agg{node}": count + node for node in range(count)})
    return stamp(circuit, parameters, index, 2 * count + 1)


@pytest.mark.parametrize("point", [POINT, Point("pi", "M2", 70, 0.6, 30, 200)], ids=["rc", "pi"])
def test_deck_is_the_network(layers, tt_corner, tmp_path, point):
    text = deck_of(layers, tt_corner, tmp_path, point=point).text
    net = glitch.network(point, layers, FAR_LOAD_F, COUT_HOLD_F - CGD_F)
    count = net.count
    capacitance = np.zeros((2 * count + 1, 2 * count + 1))
    conductance = np.zeros_like(capacitance)
    capacitance[:-1, :-1] = net.capacitance
    conductance[:-1, :-1] = net.conductance
    capacitance[0, 0] += CGD_F
    capacitance[-1, -1] += CGD_F + STAGE["gate_f"]
    capacitance[0, -1] -= CGD_F
    capacitance[-1, 0] -= CGD_F
    conductance[-1, -1] += 1 / STAGE["ohm"]
    found_c, found_g = stamped(text, count)
    assert found_c == pytest.approx(capacitance, rel=1e-5, abs=1e-21)
    assert found_g == pytest.approx(conductance, rel=1e-5, abs=1e-9)


# SOURCES
# (victim, stage input, aggressor) as (start, end) levels for each edge and aggressor
LEVELS = {("rise", "against"): ((0.0, VDD), (VDD, 0.0), (VDD, 0.0)),
          ("rise", "with"): ((0.0, VDD), (VDD, 0.0), (0.0, VDD)),
          ("rise", "quiet"): ((0.0, VDD), (VDD, 0.0), (0.0, 0.0)),
          ("fall", "against"): ((VDD, 0.0), (0.0, VDD), (0.0, VDD)),
          ("fall", "with"): ((VDD, 0.0), (0.0, VDD), (VDD, 0.0)),
          ("fall", "quiet"): ((VDD, 0.0), (0.0, VDD), (VDD, VDD))}


@pytest.mark.parametrize("edge, aggressor", list(LEVELS))
def test_sources(layers, tt_corner, tmp_path, edge, aggressor):
    _, stage_input, other = LEVELS[(edge, aggressor)]
    text = deck_of(layers, tt_corner, tmp_path, edge=edge, aggressor=aggressor).text
    start, end = STAGE["start_s"], STAGE["start_s"] + STAGE["length_s"]
    assert pwl_of(text, "vin") == pytest.approx(
        [0.0, stage_input[0], start, stage_input[0], end, stage_input[1]], rel=1e-6, abs=0)

    slew_s = POINT.slew_ps * 1e-12
    if aggressor == "quiet":
        ramp_start = STOP_S
    else:
        ramp_start = OFFSET_S[edge] - slew_s / 2
    assert pwl_of(text, "vagg") == pytest.approx(
        [0.0, other[0], ramp_start, other[0], ramp_start + slew_s, other[1]], rel=1e-6, abs=0)
    assert re.search(r"^vdd vdd 0 \{vdd\}$", text, re.MULTILINE)
    assert parameters_of(text)["vdd"] == tt_corner.vdd == VDD


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measures(layers, tt_corner, tmp_path, edge):
    deck = deck_of(layers, tt_corner, tmp_path, edge=edge)
    count = glitch.network(POINT, layers, FAR_LOAD_F, COUT_HOLD_F).count
    found = dict(MEASURE.findall(deck.text))
    assert found == {"pin": f"when v(out)=0.35 {edge}=last",
                     "far": f"when v(vic{count - 1})=0.35 {edge}=last",
                     "in_low": "min v(in) from=0 to=5e-10", "in_high": "max v(in) from=0 to=5e-10",
                     "out_low": "min v(out) from=0 to=5e-10",
                     "out_high": "max v(out) from=0 to=5e-10"}
    assert deck.measures == MEASURES
    assert re.search(r"^tran 9\.99e-13 5e-10 0 9\.99e-13$", deck.text, re.MULTILINE)


# CACHE KEY
def test_key_covers_the_tables(kit, layers, tt_corner, tmp_path):
    tables = synthetic_tables()
    first = deck_of(layers, tt_corner, tmp_path / "first", tables)
    moved = deck_of(layers, tt_corner, tmp_path / "second" / "folder", tables)
    changed = synthetic_tables()
    changed["pmos"]["isd_A"][3][2] *= 1 + 1e-12
    edited = deck_of(layers, tt_corner, tmp_path / "first", changed)

    def key(deck):
        return deck_key(deck.text, digests(deck.includes, kit.osdi), "ngspice")

    assert moved.text != first.text
    assert key(moved) == key(first)
    assert key(edited) != key(first)
    # both versions of the PMOS table stay side by side, so neither deck reads the other's
    assert edited.includes[1] != first.includes[1]
    assert first.includes[1].is_file() and edited.includes[1].is_file()


# INPUTS
SLEW_S = POINT.slew_ps * 1e-12
NUDGE_S = 1e-15


@pytest.mark.parametrize("changes", [
    {"edge": "middle"},
    {"aggressor": "nokit"},
    {"cgd_f": 0.0},
    {"cgd_f": COUT_HOLD_F},
    {"stage": dict(STAGE, ohm=0.0)},
    {"stage": dict(STAGE, gate_f=0.0)},
    {"stage": dict(STAGE, length_s=0.0)},
    {"stage": {key: value for key, value in STAGE.items() if key != "ohm"}},
    {"stage": dict(STAGE, ohm="garbled")},
    {"stage": dict(STAGE, start_s=0.0)},
    {"offset_s": SLEW_S / 2},
    {"offset_s": SLEW_S / 2 - NUDGE_S},
    {"offset_s": None},
    {"stop_s": STAGE["start_s"] + STAGE["length_s"]},
    {"far_load_f": -1e-18},
], ids=["edge", "aggressor", "cgd_zero", "cgd_cout", "ohm", "gate_f", "length", "no_ohm",
        "text_ohm", "input_at_zero", "aggressor_at_zero", "aggressor_before_zero", "no_offset",
        "ramp_at_stop", "far_load"])
def test_bad_input(layers, tt_corner, tmp_path, changes):
    with pytest.raises(XtalkError, match=re.escape(POINT.label)):
        deck_of(layers, tt_corner, tmp_path, **changes)


@pytest.mark.parametrize("changes", [
    {"cgd_f": 1e-21},
    {"cgd_f": COUT_HOLD_F - 1e-21},
    {"stage": dict(STAGE, start_s=NUDGE_S)},
    {"offset_s": SLEW_S / 2 + NUDGE_S},
    {"stop_s": STAGE["start_s"] + STAGE["length_s"] + NUDGE_S},
    {"aggressor": "quiet", "offset_s": None},
], ids=["cgd_small", "cgd_large", "input_after_zero", "aggressor_after_zero", "ramp_before_stop",
        "quiet"])
def test_input_just_inside(layers, tt_corner, tmp_path, changes):
    deck_of(layers, tt_corner, tmp_path, **changes)


def garbled(change):
    tables = synthetic_tables()
    change(tables)
    return tables


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables.pop("pmos"), "pmos table"),
    (lambda tables: tables["nmos"].pop("vds_V"), "nmos table"),
    (lambda tables: tables["nmos"].update(vgs_V=[0.0, 0.1, 0.2], id_A=[[0.0] * 6] * 3),
     "nmos table: 3 values of vgs_V, table2d needs 4"),
    (lambda tables: tables["nmos"]["id_A"][2].pop(), "nmos table: row 2 of id_A holds 5 values"),
    (lambda tables: tables["nmos"]["id_A"].pop(), "nmos table: 6 rows of id_A for 7 values"),
    (lambda tables: tables["pmos"]["isd_A"][1].__setitem__(3, float("nan")),
     "pmos table: row 1 of isd_A holds a value that is not finite"),
    (lambda tables: tables["pmos"]["isd_A"][1].__setitem__(3, "garbled"), "pmos table"),
    (lambda tables: tables["pmos"]["vsd_V"].__setitem__(2, tables["pmos"]["vsd_V"][1]),
     "pmos table: vsd_V not strictly increasing"),
    (lambda tables: tables["pmos"]["vsg_V"].__setitem__(0, float("-inf")),
     "pmos table: vsg_V holds a value that is not finite"),
], ids=["no_device", "no_axis", "three_gates", "short_row", "missing_row", "nan", "text",
        "flat_axis", "infinite_axis"])
def test_garbled_tables(layers, tt_corner, tmp_path, change, message):
    with pytest.raises(XtalkError, match=re.escape(message)):
        deck_of(layers, tt_corner, tmp_path, garbled(change))
    assert not list(tmp_path.glob("*.table"))


def test_table_text_unknown_device():
    with pytest.raises(XtalkError, match="no device 'nokit'"):
        table_text(synthetic_tables(), "nokit")


# READER
GOOD = {"pin": 312.7e-12, "far": 383.3e-12, "in_low": 0.0, "in_high": VDD, "out_low": 0.0,
        "out_high": VDD}
WIDE = ((-1.0, 2.0, 5), (-1.0, 2.0, 5))


def one_end(device, axis, end, value):
    """Tables from -1 V to 2 V on every axis but one, whose end is moved to value."""
    axes = {"nmos": [list(WIDE[0]), list(WIDE[1])], "pmos": [list(WIDE[0]), list(WIDE[1])]}
    axes[device][0 if axis == "gate" else 1][0 if end == "low" else 1] = value
    return synthetic_tables(nmos_axes=axes["nmos"], pmos_axes=axes["pmos"])


# (device, axis, end, the axis's end, measure, the measure's limit, sign of the way out, name)
LIMITS = [
    ("nmos", "gate", "low", -0.3, "in_low", -0.3, -1, "vgs"),
    ("nmos", "gate", "high", 1.0, "in_high", 1.0, 1, "vgs"),
    ("nmos", "drain", "low", -0.25, "out_low", -0.25, -1, "vds"),
    ("nmos", "drain", "high", 1.05, "out_high", 1.05, 1, "vds"),
    ("pmos", "gate", "low", -0.2, "in_high", VDD + 0.2, 1, "vsg"),
    ("pmos", "gate", "high", 1.1, "in_low", VDD - 1.1, -1, "vsg"),
    ("pmos", "drain", "low", -0.15, "out_high", VDD + 0.15, 1, "vsd"),
    ("pmos", "drain", "high", 1.15, "out_low", VDD - 1.15, -1, "vsd"),
]


@pytest.mark.parametrize("device, axis, end, value, measure, limit, sign, name", LIMITS,
                         ids=[f"{row[0]}_{row[1]}_{row[2]}" for row in LIMITS])
def test_range_limit(device, axis, end, value, measure, limit, sign, name):
    tables = one_end(device, axis, end, value)
    inside = {"measures": dict(GOOD, **{measure: limit - sign * 1e-6})}
    assert read_network(inside, "deck.sp", POINT, tables, VDD) == (GOOD["pin"], GOOD["far"])
    past = {"measures": dict(GOOD, **{measure: limit + sign * 1e-6})}
    with pytest.raises(XtalkError, match=rf"^deck\.sp: .*the {device}'s {name} went from .* "
                                         rf"outside its table's"):
        read_network(past, "deck.sp", POINT, tables, VDD)


def test_reader_returns_crossings():
    result = {"measures": dict(GOOD)}
    assert read_network(result, "deck.sp", POINT, synthetic_tables(), VDD) == (312.7e-12,
                                                                               383.3e-12)


@pytest.mark.parametrize("name", MEASURES)
def test_reader_missing_measure(name):
    values = dict(GOOD)
    del values[name]
    with pytest.raises(XtalkError, match=rf"^deck\.sp: .*: no value of {name}$"):
        read_network({"measures": values}, "deck.sp", POINT, synthetic_tables(), VDD)


@pytest.mark.parametrize("value", ["garbled", float("nan"), None, float("inf")],
                         ids=["text", "nan", "none", "inf"])
@pytest.mark.parametrize("name", ["pin", "far", "out_high"])
def test_reader_garbled_measure(name, value):
    values = dict(GOOD, **{name: value})
    with pytest.raises(XtalkError, match=rf"^deck\.sp: .*: {name} is .*, not a number$"):
        read_network({"measures": values}, "deck.sp", POINT, synthetic_tables(), VDD)


def test_reader_no_measures():
    with pytest.raises(XtalkError, match=r"^deck\.sp: .*: no value of pin$"):
        read_network({}, "deck.sp", POINT, synthetic_tables(), VDD)


def test_reader_garbled_table():
    tables = synthetic_tables()
    del tables["pmos"]["vsd_V"]
    with pytest.raises(XtalkError, match=r"^deck\.sp: .*: pmos table"):
        read_network({"measures": dict(GOOD)}, "deck.sp", POINT, tables, VDD)


# TABLE2D INTERPOLATION
# f = x^2 + 10 y^2 + x y on x = 0..4 and y = 0..3, so no two corners of a cell are equal and a
# bilinear value differs from f itself between the grid points
PROBE_X = [0.0, 1.0, 2.0, 3.0, 4.0]
PROBE_Y = [0.0, 1.0, 2.0, 3.0]


def probe_function(x, y):
    return x * x + 10 * y * y + x * y


def bilinear_hand(x, y):
    """Hand calculation from the four corners of the unit cell that holds (x, y)."""
    column, row = min(int(x), 3), min(int(y), 2)
    u, t = x - column, y - row
    corners = [[probe_function(column + i, row + j) for i in (0, 1)] for j in (0, 1)]
    return ((1 - t) * ((1 - u) * corners[0][0] + u * corners[0][1])
            + t * ((1 - u) * corners[1][0] + u * corners[1][1]))


# off the grid in both axes, the last one in the last interval of each
PROBE_POINTS = [(0.5, 0.25), (1.3, 1.8), (3.7, 2.6)]


@pytest.mark.spice
def test_table2d_is_bilinear(tmp_path):
    lines = ["* probe", str(len(PROBE_X)), str(len(PROBE_Y)), " ".join(map(str, PROBE_X)),
             " ".join(map(str, PROBE_Y))]
    lines += [" ".join(repr(probe_function(x, y)) for x in PROBE_X) for y in PROBE_Y]
    (tmp_path / "probe.table").write_text("\n".join(lines) + "\n")
    deck = ["* table2d probe", "vx x 0 0", "vy y 0 0", "rload o 0 1", "aprobe x y o probe",
            '.model probe table2d (file="probe.table")', ".control"]
    for index, (x, y) in enumerate(PROBE_POINTS):
        deck += [f"alter vx {x}", f"alter vy {y}", "op", f"let out_{index} = -v(o)",
                 f"print out_{index}"]
    deck += [".endc", ".end"]
    (tmp_path / "probe.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    for index, (x, y) in enumerate(PROBE_POINTS):
        found = re.search(rf"^out_{index} = (\S+)", run.stdout, re.MULTILINE)
        assert found, run.stdout[-2000:] + run.stderr[-2000:]
        value = float(found.group(1))
        print(f"({x}, {y}): table2d {value:.6g}, bilinear {bilinear_hand(x, y):.6g}, "
              f"f {probe_function(x, y):.6g}")
        assert value == pytest.approx(bilinear_hand(x, y), rel=1e-5, abs=0)
        assert abs(value - probe_function(x, y)) > 0.05


# NGSPICE
def reversed_aggressor(text):
    """Deliberate test bug: the aggressor's levels are swapped, so it moves with the victim."""
    lines = text.splitlines()
    lines.insert(1, "* deliberate test bug: the aggressor's levels are swapped")
    copy, count = re.subn(r"^(\.param afrom=)(\S+) ato=(\S+)", r"\1\3 ato=\2", "\n".join(lines),
                          flags=re.MULTILINE)
    assert count == 1
    return copy + "\n"


def swapped_tables(text):
    """Deliberate test bug: each device reads the other's table."""
    models = dict(MODEL.findall(text))
    nmos, pmos = models["ntable"], models["ptable"]
    lines = text.replace(nmos, "<nmos>").replace(pmos, nmos).replace("<nmos>", pmos).splitlines()
    lines.insert(1, "* deliberate test bug: the NMOS and PMOS tables are swapped")
    return "\n".join(lines) + "\n"


PLANTS = {"reversed_aggressor": reversed_aggressor, "swapped_tables": swapped_tables}


@pytest.fixture(scope="module")
def network_runs(kit, tt_corner, layers, tmp_path_factory, deck_cache, spice_share):
    build = tmp_path_factory.mktemp("xtalk_switch_network")
    runner = Runner(build / "build", kit.osdi, jobs=min(2, spice_share), progress=False,
                    cache=deck_cache)
    stage = trace_output_stage(kit.cdl_netlist, DFF)
    table = device_table.table_deck(tt_corner, stage)
    table_result, = runner.run([table], label="device table")
    tables = device_table.read_tables(table_result, table.path, tt_corner.vdd)

    decks = {edge: deck_of(layers, tt_corner, build / "tables", tables, edge=edge)
             for edge in ("rise", "fall")}
    for plant, change in PLANTS.items():
        kept = decks["rise"]
        decks[plant] = Deck(f"{kept.name}_{plant}", change(kept.text), includes=kept.includes,
                            measures=kept.measures, transients=1)
    results = runner.run(list(decks.values()), label="network")
    found = {name: read_network(result, deck.path, POINT, tables, tt_corner.vdd)
             for (name, deck), result in zip(decks.items(), results)}
    predictions = {edge: predicted_arrivals(POINT, layers, FAR_LOAD_F, COUT_HOLD_F, CGD_F,
                                            tables, STAGE, edge, "against", OFFSET_S[edge],
                                            tt_corner.vdd, STOP_S)
                   for edge in ("rise", "fall")}
    return found, predictions


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_network_agrees_with_prediction(network_runs, edge):
    found, predictions = network_runs
    misses = [(ngspice - scipy) * 1e12 for ngspice, scipy in zip(found[edge], predictions[edge])]
    print(f"{edge}, against, {POINT.label}: pin ngspice {found[edge][0] * 1e12:.3f} ps, scipy "
          f"{predictions[edge][0] * 1e12:.3f} ps ({misses[0]:+.3f} ps); far end ngspice "
          f"{found[edge][1] * 1e12:.3f} ps, scipy {predictions[edge][1] * 1e12:.3f} ps "
          f"({misses[1]:+.3f} ps)")
    assert all(abs(miss) <= AGREEMENT_PS for miss in misses)


@pytest.mark.xdist_group("dff_device_table")
@pytest.mark.spice
@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_change_disagrees(network_runs, plant):
    found, predictions = network_runs
    far_miss = (found[plant][1] - predictions["rise"][1]) * 1e12
    kept_miss = (found["rise"][1] - predictions["rise"][1]) * 1e12
    print(f"{plant}: far end {found[plant][1] * 1e12:.3f} ps against scipy "
          f"{predictions['rise'][1] * 1e12:.3f} ps ({far_miss:+.3f} ps), kept {kept_miss:+.3f} ps")
    assert abs(kept_miss) <= AGREEMENT_PS
    assert abs(far_miss) > AGREEMENT_PS
