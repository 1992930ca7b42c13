from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from tocsin.cell.timing import FLOPS
from tocsin.xtalk.nets import NetError, unit_value

UNIT_ATTRIBUTES = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                   "leakage_power_unit"]
THRESHOLD_ATTRIBUTES = [
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]
TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


class LibertyError(ValueError):
    """A group that is missing or repeated, or a lookup off a table's grid."""


def _quoted(text):
    return EscapedString(text)


def _number(value, digits=4):
    return float(f"{value:.{digits}f}")


def pin_capacitance(caps):
    """The capacitance attribute a pin is written with, in fF: the larger of rise and fall."""
    return _number(max(caps["rise_capacitance"], caps["fall_capacitance"]))


def _indices(group, index_1, index_2):
    for name, values in (("index_1", index_1), ("index_2", index_2)):
        group.attributes.append(Attribute(name, [_quoted(", ".join(f"{v:g}" for v in values))]))


def _table(name, template, slews, loads, rows):
    group = Group(name, [template])
    _indices(group, slews, loads)
    values = np.array(rows, dtype=float)
    if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: table of shape {values.shape} or with non-finite entries")
    group.attributes.append(Attribute("values", [_quoted(", ".join(f"{v:.3f}" for v in row))
                                                 for row in values]))
    return group


def _template(name, header):
    variables = {
        "delay_template_7x7": ("input_net_transition", "total_output_net_capacitance"),
        "constraint_template_7x7": ("constrained_pin_transition", "related_pin_transition"),
    }[name]
    index_1, index_2 = header.indices[name]
    group = Group("lu_table_template", [name])
    group.attributes += [Attribute("variable_1", variables[0]), Attribute("variable_2", variables[1])]
    _indices(group, index_1, index_2)
    return group


def operating_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "P")
    return f"PVT_{volts}V_{corner.temp:g}C"


def library_group(cell, corner, header):
    library = Group("library", [f"tocsin_{cell}_{corner.name}"])
    attributes = library.attributes
    attributes.append(Attribute("delay_model", "table_lookup"))
    for name in UNIT_ATTRIBUTES:
        attributes.append(Attribute(name, header.attributes[name]))
    attributes.append(Attribute("capacitive_load_unit", list(header.attributes["capacitive_load_unit"])))
    for name in THRESHOLD_ATTRIBUTES:
        attributes.append(Attribute(name, header.attributes[name]))
    attributes += [
        Attribute("nom_process", 1),
        Attribute("nom_temperature", corner.temp),
        Attribute("nom_voltage", corner.vdd),
        Attribute("voltage_map", ["VDD", corner.vdd]),
        Attribute("voltage_map", ["VSS", 0]),
        Attribute("default_operating_conditions", operating_name(corner)),
        Attribute("default_max_transition", max(header.indices["delay_template_7x7"][0])),
    ]
    conditions = Group("operating_conditions", [operating_name(corner)])
    conditions.attributes += [Attribute("process", 1), Attribute("temperature", corner.temp),
                              Attribute("voltage", corner.vdd)]
    library.groups.append(conditions)
    for name in ("delay_template_7x7", "constraint_template_7x7"):
        library.groups.append(_template(name, header))
    return library


def _power_pins(cell_group):
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        pin = Group("pg_pin", [name])
        pin.attributes += [Attribute("voltage_name", name), Attribute("pg_type", kind)]
        cell_group.groups.append(pin)


def _input_pin(name, caps, clock=False):
    pin = Group("pin", [name])
    pin.attributes.append(Attribute("direction", "input"))
    if clock:
        pin.attributes.append(Attribute("clock", "true"))
    rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
    pin.attributes += [Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS"),
                       Attribute("capacitance", pin_capacitance(caps)),
                       Attribute("rise_capacitance", _number(rise)),
                       Attribute("fall_capacitance", _number(fall))]
    return pin


def clock_timing_type(flop):
    return "rising_edge" if flop.clock_edge == "rise" else "falling_edge"


def flop_cell_group(cell, area, caps, arcs):
    flop = FLOPS[cell]
    group = Group("cell", [cell])
    group.attributes.append(Attribute("area", _number(area, 5)))
    _power_pins(group)

    state = Group("ff", ["IQ", "IQN"])
    clocked_on = flop.clock if flop.clock_edge == "rise" else f"!{flop.clock}"
    state.attributes += [Attribute("clocked_on", _quoted(clocked_on)),
                         Attribute("next_state", _quoted(flop.data))]
    group.groups.append(state)

    group.groups.append(_input_pin(flop.clock, caps[flop.clock], clock=True))
    group.groups.append(_input_pin(flop.data, caps[flop.data]))

    output = Group("pin", [flop.output])
    # the largest load characterised, so STA flags a load past the table in place of extrapolating
    output.attributes += [Attribute("direction", "output"),
                          Attribute("max_capacitance", max(arcs.loads_ff)),
                          Attribute("function", _quoted("IQN" if flop.inverting else "IQ")),
                          Attribute("related_power_pin", "VDD"),
                          Attribute("related_ground_pin", "VSS")]
    timing = Group("timing", [])
    timing.attributes += [Attribute("related_pin", _quoted(flop.clock)),
                          Attribute("timing_sense", "non_unate"),
                          Attribute("timing_type", clock_timing_type(flop))]
    for name in TABLES:
        timing.groups.append(_table(name, "delay_template_7x7", arcs.slews_ps, arcs.loads_ff,
                                    getattr(arcs, name)))
    output.groups.append(timing)
    group.groups.append(output)
    return group


def library_text(library, banner):
    return "/* " + "\n   ".join(banner) + " */\n" + str(library) + "\n"


def parse_library(text):
    return parse_liberty(text)


def read_library(path):
    return parse_library(Path(path).read_text())


def read_pin_capacitance_f(path, cell, pin):
    """The capacitance attribute of a cell's pin in a Liberty file, in F by the file's own
    capacitive_load_unit; it must be positive."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty not found")
    try:
        library = read_library(path)
        unit = unit_value(library["capacitive_load_unit"], "f")
    except LibertyParserError as error:
        raise LibertyError(f"{path}: does not parse ({' '.join(str(error).split())})") from None
    except (KeyError, IndexError, NetError):
        raise LibertyError(f"{path}: no capacitive_load_unit in farads") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
    pins = [group for found in cells for group in found.get_groups("pin")
            if str(group.args[0]) == pin]
    if len(cells) != 1 or len(pins) != 1:
        raise LibertyError(f"{path}: {len(pins)} pins {pin} of {cell}, not one")
    try:
        value = float(pins[0]["capacitance"])
    except (KeyError, TypeError, ValueError):
        value = float("nan")
    if not value > 0 or value == float("inf"):
        raise LibertyError(f"{path}: no positive capacitance of pin {pin} of {cell}")
    return value * unit


def _only(parent, kind, where, name=None):
    groups = parent.get_groups(kind, name)
    if len(groups) != 1:
        label = kind if name is None else f"{kind} ({name})"
        raise LibertyError(f"{where}: {len(groups)} {label} groups, not one")
    return groups[0]


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _values(group, name):
    return [_text(value) for value in group.get_attributes(name)]


def timing_group(library, cell, pin, related_pin, timing_type):
    """The one timing group of a pin with this related_pin and timing_type."""
    where = f"library {_text(library.args[0])}" if library.args else "library"
    pin_group = _only(_only(library, "cell", where, cell), "pin", f"cell {cell}", pin)

    # A group that holds either attribute twice matches on neither copy, so it is reported
    # as missing rather than read.
    matches = [timing for timing in pin_group.get_groups("timing")
               if _values(timing, "related_pin") == [related_pin]
               and _values(timing, "timing_type") == [timing_type]]
    if len(matches) != 1:
        raise LibertyError(f"cell {cell} pin {pin}: {len(matches)} timing groups with related_pin "
                           f"{related_pin} and timing_type {timing_type}, not one")
    return matches[0]


def table_entry(library, cell, pin, related_pin, timing_type, table, slew, load):
    """A table value at one of its grid points; a point off the grid is an error."""
    timing = timing_group(library, cell, pin, related_pin, timing_type)
    group = _only(timing, table, f"cell {cell} pin {pin} {timing_type} arc from {related_pin}")
    index_1 = list(group.get_array("index_1").flatten())
    index_2 = list(group.get_array("index_2").flatten())
    values = group.get_array("values")
    try:
        row = next(i for i, v in enumerate(index_1) if abs(v - slew) < 1e-9)
        column = next(i for i, v in enumerate(index_2) if abs(v - load) < 1e-9)
    except StopIteration:
        raise LibertyError(f"{cell} {pin} {table}: ({slew}, {load}) is not a grid point")
    return float(values[row][column])
