import re
from dataclasses import dataclass
from pathlib import Path

from tocsin.kit import KitError

LAYERS = ("M2", "M3")
FORMS = ("pi", "rc")
RC_SEGMENTS = 10
PREFIX = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
SET_LAYER_RC = re.compile(r"^\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+"
                          r"-capacitance\s+(\S+)\s*$")


class NetError(ValueError):
    """A route or list point that cannot be built."""


@dataclass(frozen=True)
class Layer:
    name: str
    ohm_per_um: float
    farad_per_um: float


@dataclass(frozen=True)
class Point:
    """A victim and aggressor pair: parallel lines of one length on one layer."""
    form: str
    layer: str
    length_um: float
    share: float                   # part of each line's capacitance that couples to the other
    slew_ps: float                 # aggressor ramp, 0 to 100%
    driver_ohm: float              # aggressor driver

    @property
    def label(self):
        return (f"{self.form} {self.layer} {self.length_um:g} um, share {self.share:g}, "
                f"{self.slew_ps:g} ps, {self.driver_ohm:g} ohm")


# LISTS
# The held-out values lie between and beyond the training values. The held-out list carries a
# glitch above 20% of VDD (200 um of M2 at share 0.6) and the point where the NMOS and PMOS
# holding tables part most (20 um, share 0.75, 10 ps).
TRAINING = (
    Point("rc", "M2", 40, 0.3, 20, 400),
    Point("rc", "M2", 100, 0.5, 40, 400),
    Point("rc", "M2", 160, 0.3, 80, 1000),
    Point("pi", "M2", 40, 0.5, 80, 1000),
    Point("pi", "M3", 100, 0.3, 20, 400),
    Point("rc", "M3", 160, 0.5, 40, 1000),
)
HELD_OUT = (
    Point("rc", "M2", 20, 0.75, 10, 200),
    Point("rc", "M2", 20, 0.6, 10, 200),
    Point("rc", "M2", 70, 0.4, 30, 600),
    Point("rc", "M2", 130, 0.2, 60, 2000),
    Point("rc", "M2", 200, 0.6, 10, 200),
    Point("rc", "M2", 200, 0.4, 160, 600),
    Point("pi", "M2", 70, 0.6, 30, 200),
    Point("pi", "M3", 130, 0.4, 10, 600),
    Point("rc", "M3", 20, 0.4, 60, 2000),
    Point("rc", "M3", 200, 0.2, 30, 200),
)


# LAYERS
def unit_value(value, unit):
    """A Liberty unit such as "1kohm" or [1, 'ff'] in ohm or farad."""
    text = "".join(str(part) for part in value) if isinstance(value, list) else str(value)
    match = re.fullmatch(rf"\s*\"?([0-9.]+)\s*(meg|[mkfpnu]?){unit}\"?\s*", text, re.IGNORECASE)
    if match is None:
        raise NetError(f"unit {text!r} is not a multiple of {unit}")
    return float(match.group(1)) * PREFIX[match.group(2).lower()]


def read_layers(setrc, header):
    """Resistance and capacitance per um of each routing layer from setRC.tcl.

    set_layer_rc gives them per um in the header's pulling_resistance_unit and
    capacitive_load_unit.
    """
    path = Path(setrc)
    if not path.is_file():
        raise KitError(path, "setRC.tcl not found")
    ohm = unit_value(header.attributes["pulling_resistance_unit"], "ohm")
    farad = unit_value(header.attributes["capacitive_load_unit"], "f")
    layers = {}
    for line in path.read_text(errors="replace").splitlines():
        match = SET_LAYER_RC.match(line)
        if match is None:
            continue
        try:
            layers[match.group(1)] = Layer(match.group(1), float(match.group(2)) * ohm,
                                           float(match.group(3)) * farad)
        except ValueError:
            raise KitError(path, f"numbers in {line.strip()!r}") from None
    missing = [name for name in LAYERS if name not in layers]
    if missing:
        raise KitError(path, f"set_layer_rc of {', '.join(missing)}")
    return layers


# ELEMENTS
def check_point(point):
    if point.form not in FORMS:
        raise NetError(f"{point.label}: form {point.form!r} is not one of {', '.join(FORMS)}")
    if point.layer not in LAYERS:
        raise NetError(f"{point.label}: layer {point.layer!r} is not one of {', '.join(LAYERS)}")
    if not point.length_um > 0 or not 0 < point.share < 1:
        raise NetError(f"{point.label}: length must be positive and share between 0 and 1")
    if not point.slew_ps > 0 or not point.driver_ohm > 0:
        raise NetError(f"{point.label}: slew and driver resistance must be positive")


def route(point, layers, far_load_f):
    """Nodes and elements of the two lines.

    Nodes are v0 to vN on the victim and a0 to aN on the aggressor, 0 at the driven end. A pi
    route has one resistor per line and half of each capacitance at either end. An rc route has
    RC_SEGMENTS resistors per line, each node holding the capacitance of half of each segment
    beside it. Returns the node count per line, the resistance of one segment, and per node the
    ground and coupling capacitance; far_load_f is added to both far ends.
    """
    check_point(point)
    layer = layers[point.layer]
    segments = 1 if point.form == "pi" else RC_SEGMENTS
    resistance = layer.ohm_per_um * point.length_um / segments
    total = layer.farad_per_um * point.length_um
    weights = [0.5] + [1.0] * (segments - 1) + [0.5]
    ground = [(1 - point.share) * total / segments * weight for weight in weights]
    coupling = [point.share * total / segments * weight for weight in weights]
    ground[-1] += far_load_f
    return {"nodes": segments + 1, "resistance": resistance, "ground": ground,
            "coupling": coupling}
