from pathlib import Path

import pytest

from tocsin.kit import Header, KitError, read_header
from tocsin.xtalk.nets import (HELD_OUT, TRAINING, Layer, NetError, Point, check_point,
                               read_layers, route, unit_value)

CASES = Path(__file__).resolve().parent / "cases"


def close(value, rel=1e-9):
    # no absolute floor, which would pass any two values in fF
    return pytest.approx(value, rel=rel, abs=0)


def header(resistance="1kohm", capacitance=(1, "ff")):
    return Header(None, {"pulling_resistance_unit": resistance,
                         "capacitive_load_unit": list(capacitance)}, {}, "units")


# UNITS
@pytest.mark.parametrize("value, unit, expected", [
    ("1kohm", "ohm", 1e3),
    ("1ohm", "ohm", 1.0),
    ('"1kohm"', "ohm", 1e3),
    ([1, "ff"], "f", 1e-15),
    ([1, "pf"], "f", 1e-12),
])
def test_unit_value(value, unit, expected):
    assert unit_value(value, unit) == close(expected)


@pytest.mark.parametrize("value, unit", [
    ("1kohm", "f"),
    ([1, "ff"], "ohm"),
    ("1ns", "ohm"),
    ("kohm", "ohm"),
    ("1xohm", "ohm"),
])
def test_unit_value_wrong_unit(value, unit):
    with pytest.raises(NetError, match="is not a multiple of"):
        unit_value(value, unit)


# LAYERS
def test_read_layers_shipped(kit):
    layers = read_layers(kit.setrc_file, read_header(kit.header_file))

    # set_layer_rc of M2: 4.62311E-02 kohm/um and 1.84542E-01 fF/um
    metal = layers["M2"]
    assert metal.ohm_per_um * 100 == close(4623.11, rel=1e-5)
    assert metal.farad_per_um * 100 == close(18.4542e-15, rel=1e-5)

    # M3: 3.63251E-02 kohm/um and 1.53955E-01 fF/um
    assert layers["M3"].ohm_per_um == close(36.3251, rel=1e-5)
    assert layers["M3"].farad_per_um == close(0.153955e-15, rel=1e-5)


def test_read_layers_small_file():
    layers = read_layers(CASES / "setrc_small.tcl", header())

    assert sorted(layers) == ["M2", "M3"]
    assert layers["M2"] == Layer("M2", close(50.0), close(0.2e-15))
    assert layers["M3"] == Layer("M3", close(40.0), close(0.15e-15))


def test_read_layers_follows_header_units():
    layers = read_layers(CASES / "setrc_small.tcl", header("1ohm", (1, "pf")))

    assert layers["M2"].ohm_per_um == close(0.05)
    assert layers["M2"].farad_per_um == close(0.2e-12)


def test_read_layers_missing_layer():
    with pytest.raises(KitError, match=r"set_layer_rc of M3$"):
        read_layers(CASES / "setrc_no_m3.tcl", header())


def test_read_layers_garbled_number():
    with pytest.raises(KitError, match=r"numbers in .*2,0E-01"):
        read_layers(CASES / "setrc_garbled.tcl", header())


def test_read_layers_no_file(tmp_path):
    with pytest.raises(KitError, match="setRC.tcl not found"):
        read_layers(tmp_path / "setRC.tcl", header())


# ROUTES
LAYERS = {"M2": Layer("M2", 50.0, 0.2e-15), "M3": Layer("M3", 40.0, 0.15e-15)}
FAR_F = 0.5e-15


def test_route_rc():
    elements = route(Point("rc", "M2", 100, 0.3, 20, 400), LAYERS, FAR_F)

    # 100 um of 50 ohm/um and 0.2 fF/um in ten segments: 500 ohm, 1.4 fF to ground and 0.6 fF
    # coupled per segment
    assert elements["nodes"] == 11
    assert elements["resistance"] == close(500.0)
    ground = [0.7e-15] + [1.4e-15] * 9 + [0.7e-15 + FAR_F]
    coupling = [0.3e-15] + [0.6e-15] * 9 + [0.3e-15]
    assert elements["ground"] == close(ground)
    assert elements["coupling"] == close(coupling)
    assert sum(elements["ground"]) == close(14e-15 + FAR_F)
    assert sum(elements["coupling"]) == close(6e-15)


def test_route_pi():
    elements = route(Point("pi", "M3", 70, 0.6, 30, 200), LAYERS, FAR_F)

    # 70 um of 40 ohm/um and 0.15 fF/um: 2800 ohm, 4.2 fF to ground and 6.3 fF coupled
    assert elements["nodes"] == 2
    assert elements["resistance"] == close(2800.0)
    assert elements["ground"] == close([2.1e-15, 2.1e-15 + FAR_F])
    assert elements["coupling"] == close([3.15e-15, 3.15e-15])


def test_route_without_far_load():
    elements = route(Point("pi", "M3", 70, 0.6, 30, 200), LAYERS, 0.0)

    assert elements["ground"] == close([2.1e-15, 2.1e-15])


GOOD = Point("rc", "M2", 100, 0.3, 20, 400)


@pytest.mark.parametrize("change, message", [
    ({"form": "lc"}, "form 'lc'"),
    ({"form": "PI"}, "form 'PI'"),
    ({"layer": "M1"}, "layer 'M1'"),
    ({"layer": "M4"}, "layer 'M4'"),
    ({"share": 0.0}, "share between 0 and 1"),
    ({"share": 1.0}, "share between 0 and 1"),
    ({"share": -0.01}, "share between 0 and 1"),
    ({"length_um": 0.0}, "length must be positive"),
    ({"length_um": -1e-3}, "length must be positive"),
    ({"slew_ps": 0.0}, "slew and driver resistance must be positive"),
    ({"slew_ps": -1e-3}, "slew and driver resistance must be positive"),
    ({"driver_ohm": 0.0}, "slew and driver resistance must be positive"),
    ({"driver_ohm": -1e-3}, "slew and driver resistance must be positive"),
])
def test_check_point_rejects(change, message):
    point = Point(**{**GOOD.__dict__, **change})
    with pytest.raises(NetError, match=message):
        check_point(point)
    with pytest.raises(NetError, match=message):
        route(point, LAYERS, FAR_F)


@pytest.mark.parametrize("change", [
    {"share": 1e-3}, {"share": 0.999}, {"length_um": 1e-3}, {"slew_ps": 1e-3},
    {"driver_ohm": 1e-3}, {"form": "pi"}, {"layer": "M3"},
])
def test_check_point_accepts(change):
    check_point(Point(**{**GOOD.__dict__, **change}))


# LISTS
@pytest.mark.parametrize("name", ["length_um", "share", "slew_ps", "driver_ohm"])
def test_held_out_between_and_beyond(name):
    trained = sorted({getattr(point, name) for point in TRAINING})
    held = {getattr(point, name) for point in HELD_OUT}

    between = [value for value in held
               if trained[0] < value < trained[-1] and value not in trained]
    beyond = [value for value in held if value < trained[0] or value > trained[-1]]
    print(f"{name}: training {trained}, held-out values between {sorted(between)}, "
          f"beyond {sorted(beyond)}")
    assert between, f"no held-out {name} between training values {trained}"
    assert beyond, f"no held-out {name} beyond training values {trained}"


def test_held_out_apart_from_training():
    shared = set(TRAINING) & set(HELD_OUT)
    assert not shared, f"held-out points also in training: {[p.label for p in shared]}"
    for point in TRAINING + HELD_OUT:
        check_point(point)


def test_held_out_has_the_parting_point():
    assert Point("rc", "M2", 20, 0.75, 10, 200) in HELD_OUT
