import hashlib
import math
from pathlib import Path

from tocsin.kit import write_if_changed
from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.stage.device_table import DEVICES
from tocsin.xtalk.glitch import XtalkError, route_lines, segment_values
from tocsin.xtalk.nets import route
from tocsin.xtalk.switch import SwitchError, levels

OUTPUT = "out"
MEASURES = ("pin", "far", "in_low", "in_high", "out_low", "out_high")
STAGE_KEYS = ("start_s", "length_s", "ohm", "gate_f")

# table2d builds ENO slopes of order 3, and ngspice 45 crashed on a table of 3 by 3 points
MIN_POINTS = 4


# TABLE FILES
def table_text(tables, device):
    """The device's table in table2d's format: x the drain voltage, y the gate voltage, one line
    of currents per gate voltage."""
    if device not in DEVICES:
        raise XtalkError(f"no device {device!r}, only {sorted(DEVICES)}")
    _, gate_key, drain_key, current_key = DEVICES[device]
    try:
        entry = tables[device]
        gates = [float(value) for value in entry[gate_key]]
        drains = [float(value) for value in entry[drain_key]]
        rows = [[float(value) for value in row] for row in entry[current_key]]
    except (KeyError, TypeError, ValueError) as error:
        raise XtalkError(f"{device} table: {error!r}") from None

    for label, voltages in ((gate_key, gates), (drain_key, drains)):
        if len(voltages) < MIN_POINTS:
            raise XtalkError(f"{device} table: {len(voltages)} values of {label}, table2d "
                             f"needs {MIN_POINTS}")
        if not all(math.isfinite(value) for value in voltages):
            raise XtalkError(f"{device} table: {label} holds a value that is not finite")
        if not all(high > low for low, high in zip(voltages, voltages[1:])):
            raise XtalkError(f"{device} table: {label} not strictly increasing")
    if len(rows) != len(gates):
        raise XtalkError(f"{device} table: {len(rows)} rows of {current_key} for {len(gates)} "
                         f"values of {gate_key}")
    for index, row in enumerate(rows):
        if len(row) != len(drains):
            raise XtalkError(f"{device} table: row {index} of {current_key} holds {len(row)} "
                             f"values for {len(drains)} values of {drain_key}")
        if not all(math.isfinite(value) for value in row):
            raise XtalkError(f"{device} table: row {index} of {current_key} holds a value that "
                             "is not finite")

    # repr, so that every point reads back as exactly the table's value
    lines = [f"* {device} {current_key}, x {drain_key}, y {gate_key}", str(len(drains)),
             str(len(gates)), " ".join(repr(value) for value in drains),
             " ".join(repr(value) for value in gates)]
    lines += [" ".join(repr(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_tables(tables, folder):
    """Both table files, named by their contents so that decks sharing a folder never overwrite
    each other's tables.

    Decks run in a worker folder, so the paths are absolute. The deck lists them as includes,
    which puts their contents in its cache key.
    """
    texts = {device: table_text(tables, device) for device in DEVICES}
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for device, text in texts.items():
        digest = hashlib.sha256(text.encode()).hexdigest()[:16]
        paths[device] = folder / f"{device}_{digest}.table"
        write_if_changed(paths[device], text)
    return paths


# DECK
def network_deck(point, layers, far_load_f, cout_hold_f, cgd_f, tables, stage, edge, aggressor,
                 offset_s, corner, stop_s, name, folder):
    """The network of predict_switch in ngspice, each output-stage device a table2d source read
    from a file written to folder."""
    try:
        victim, stage_input, other = levels(edge, aggressor, corner.vdd)
    except SwitchError as error:
        raise XtalkError(f"{point.label}: {error}") from None
    if not 0 < cgd_f < cout_hold_f:
        raise XtalkError(f"{point.label}: Cgd {cgd_f:.4g} F must lie between 0 and cout_hold "
                         f"{cout_hold_f:.4g} F")
    if not far_load_f >= 0:
        raise XtalkError(f"{point.label}: far load {far_load_f:g} F")
    try:
        start_s, length_s, ohm, gate_f = (float(stage[key]) for key in STAGE_KEYS)
    except (KeyError, TypeError, ValueError) as error:
        raise XtalkError(f"{point.label}: stage input {stage!r}: {error!r}") from None
    if not (ohm > 0 and gate_f > 0 and length_s > 0):
        raise XtalkError(f"{point.label}: stage input {stage} needs a positive resistance, "
                         "capacitance and ramp")

    # pwl() needs its times to rise from t = 0
    slew_s = point.slew_ps * 1e-12
    if aggressor == "quiet":
        aggressor_start = stop_s
    elif offset_s is None:
        raise XtalkError(f"{point.label}: aggressor {aggressor} needs an offset")
    else:
        aggressor_start = offset_s - slew_s / 2
    if not start_s > 0 or not aggressor_start > 0:
        raise XtalkError(f"{point.label}: the input ramp starts at {start_s:.4g} s and the "
                         f"aggressor's at {aggressor_start:.4g} s, not both after t = 0")
    if not start_s + length_s < stop_s:
        raise XtalkError(f"{point.label}: the input ramp ends at {start_s + length_s:.4g} s, "
                         f"not before the stop at {stop_s:.4g} s")

    paths = write_tables(tables, folder)
    elements = route(point, layers, far_load_f)
    lines, far = route_lines(elements, OUTPUT)
    values = segment_values(point, layers, far_load_f)
    step = max_step(min(slew_s, length_s))
    text = render("xtalk_switch_network.sp", edge=edge, form=point.form, aggressor=aggressor,
                  corner=corner.name, temp=f"{corner.temp:g}", vdd=spice_number(corner.vdd),
                  **{key: spice_number(value) for key, value in values.items()},
                  cout=spice_number(cout_hold_f - cgd_f), cgd=spice_number(cgd_f),
                  cgate=spice_number(gate_f), rin=spice_number(ohm),
                  afrom=spice_number(other[0]), ato=spice_number(other[1]),
                  astart=spice_number(aggressor_start), route=lines,
                  infrom=spice_number(stage_input[0]), into=spice_number(stage_input[1]),
                  instart=spice_number(start_s), inend=spice_number(start_s + length_s),
                  nmos=paths["nmos"], pmos=paths["pmos"], step=spice_number(step),
                  stop=spice_number(stop_s), half=spice_number(corner.vdd / 2), far=far)
    return Deck(name, text, includes=(paths["nmos"], paths["pmos"]), measures=MEASURES,
                transients=1)


# READING
def read_network(result, deck_path, point, tables, vdd):
    """Pin and far-end last 50% crossings in s from t = 0, once both devices are found to have
    stayed inside their tables."""
    values = {}
    measures = result.get("measures", {})
    for name in MEASURES:
        if name not in measures:
            raise XtalkError(f"{deck_path}: {point.label}: no value of {name}")
        try:
            values[name] = float(measures[name])
        except (TypeError, ValueError):
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise XtalkError(f"{deck_path}: {point.label}: {name} is {measures[name]!r}, not a "
                             "number")

    # gate and drain ranges of each device, from the input and output nodes
    inputs, outputs = (values["in_low"], values["in_high"]), (values["out_low"],
                                                               values["out_high"])
    ranges = {"nmos": (inputs, outputs),
              "pmos": ((vdd - inputs[1], vdd - inputs[0]), (vdd - outputs[1], vdd - outputs[0]))}
    for device, (_, gate_key, drain_key, _) in DEVICES.items():
        for key, (low, high) in zip((gate_key, drain_key), ranges[device]):
            try:
                voltages = tables[device][key]
                first, last = float(voltages[0]), float(voltages[-1])
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise XtalkError(f"{deck_path}: {point.label}: {device} table: {error!r}") from None
            if low < first or high > last:
                raise XtalkError(f"{deck_path}: {point.label}: the {device}'s {key[:-2]} went "
                                 f"from {low:.4f} V to {high:.4f} V, outside its table's "
                                 f"{first:g} V to {last:g} V")
    return values["pin"], values["far"]
