import bisect
import math

import numpy as np

from tocsin.spice import Deck, render, spice_number
from tocsin.stage.device import LENGTH_M

# grid of both axes in steps of VDD / 50, from -0.8 VDD to 1.8 VDD
STEPS_PER_VDD = 50
LOW_STEPS = -40
HIGH_STEPS = 90
POINTS = HIGH_STEPS - LOW_STEPS + 1
ZERO_INDEX = -LOW_STEPS
VDD_INDEX = STEPS_PER_VDD - LOW_STEPS

COLUMNS = 4                            # swept drain source, gate, drain, current
VOLTAGE_TOLERANCE_V = 1e-6
ZERO_FRACTION = 1e-6                   # of the table's largest current, the most allowed at 0 V

# vector file and the names of the gate axis, drain axis and current
DEVICES = {"nmos": ("table_n", "vgs_V", "vds_V", "id_A"),
           "pmos": ("table_p", "vsg_V", "vsd_V", "isd_A")}


class DeviceTableError(RuntimeError):
    """A drain-current table that is missing, garbled or cannot answer a lookup."""


def axis(vdd):
    """Planned voltages of both axes, with 0 V and VDD on points exactly."""
    return [steps / STEPS_PER_VDD * vdd for steps in range(LOW_STEPS, HIGH_STEPS + 1)]


# DECK
def table_deck(corner, stage):
    vdd = corner.vdd
    voltages = axis(vdd)
    text = render("device_table.sp", cell=stage.cell, corner=corner.name, models=corner.models,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), nfin_n=stage.nfin_n,
                  nfin_p=stage.nfin_p, length=spice_number(LENGTH_M),
                  low=spice_number(voltages[0]), high=spice_number(voltages[-1]),
                  step=spice_number(vdd / STEPS_PER_VDD))
    return Deck(f"{corner.name}/device_table/{stage.cell}", text, includes=(corner.models,),
                vectors=tuple(name for name, _, _, _ in DEVICES.values()))


# READING
def device_rows(rows, vdd, where):
    """Currents of one sweep as POINTS rows of POINTS, checked against the planned grid."""
    planned = np.array(axis(vdd))
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise DeviceTableError(f"{where}: not a table of numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != COLUMNS:
        raise DeviceTableError(f"{where}: not {COLUMNS} columns")
    if table.shape[0] != POINTS * POINTS:
        raise DeviceTableError(f"{where}: {table.shape[0]} rows, not {POINTS * POINTS}")
    if not np.all(np.isfinite(table)):
        first = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise DeviceTableError(f"{where}: row {first} is not finite")

    # grid, gate outer and drain inner
    swept, gate, drain, current = (column.reshape(POINTS, POINTS) for column in table.T)
    expected = {"gate": planned[:, None], "drain": planned[None, :], "swept drain": planned}
    for label, found in (("gate", gate), ("drain", drain), ("swept drain", swept)):
        miss = np.abs(found - expected[label]) > VOLTAGE_TOLERANCE_V
        if np.any(miss):
            row, column = (int(index[0]) for index in np.nonzero(miss))
            raise DeviceTableError(
                f"{where}: row {row * POINTS + column} has {label} {found[row, column]:.6g} V, "
                f"not {planned[row if label == 'gate' else column]:.6g} V")

    # zero drain and the row held on
    largest = float(np.max(np.abs(current)))
    at_zero = current[:, ZERO_INDEX]
    worst = int(np.argmax(np.abs(at_zero)))
    if abs(at_zero[worst]) > ZERO_FRACTION * largest:
        raise DeviceTableError(f"{where}: current at 0 V drain is {at_zero[worst]:.4g} A at gate "
                               f"{planned[worst]:.4g} V, over {ZERO_FRACTION:g} of "
                               f"{largest:.4g} A")
    falling = np.flatnonzero(np.diff(current[VDD_INDEX]) <= 0)
    if falling.size:
        raise DeviceTableError(f"{where}: current at gate {planned[VDD_INDEX]:.4g} V does not "
                               f"rise with drain voltage at {planned[falling[0] + 1]:.4g} V")
    return current


def read_tables(result, deck_path, vdd):
    """Drain current of both devices on the planned grid, one row for each gate voltage."""
    vectors = result.get("vectors", {})
    voltages = axis(vdd)
    tables = {}
    for which, (name, gate, drain, current) in DEVICES.items():
        where = f"{deck_path} {name}"
        if name not in vectors:
            raise DeviceTableError(f"{where}: vector file is missing")
        rows = device_rows(vectors[name], vdd, where)
        tables[which] = {gate: list(voltages), drain: list(voltages),
                         current: [[float(value) for value in row] for row in rows]}
    return tables


# LOOKUP
def cell_index(voltages, value):
    """Lower corner of the interval that holds value; the top point uses the last interval."""
    return min(bisect.bisect_right(voltages, value) - 1, len(voltages) - 2)


def lookup(table, device, gate, drain):
    """Current and its slopes in gate and drain voltage, bilinear in the cell that holds the
    point."""
    if device not in DEVICES:
        raise DeviceTableError(f"no device {device!r}, only {sorted(DEVICES)}")
    _, gate_name, drain_name, current_name = DEVICES[device]
    try:
        entry = table[device]
        gates, drains, currents = entry[gate_name], entry[drain_name], entry[current_name]
    except (KeyError, TypeError) as error:
        raise DeviceTableError(f"{device} table lacks {error}") from None
    if len(gates) < 2 or len(drains) < 2 or len(currents) != len(gates):
        raise DeviceTableError(f"{device} table has {len(gates)} gate and {len(drains)} "
                               f"drain voltages and {len(currents)} rows")

    gate_label, drain_label = gate_name[:-2].capitalize(), drain_name[:-2].capitalize()
    if not (gates[0] <= gate <= gates[-1] and drains[0] <= drain <= drains[-1]):
        raise DeviceTableError(
            f"{device}: {gate_label} {gate:.6g} V, {drain_label} {drain:.6g} V is outside "
            f"the table, which spans {gate_label} {gates[0]:.6g} to {gates[-1]:.6g} V and "
            f"{drain_label} {drains[0]:.6g} to {drains[-1]:.6g} V")

    row, column = cell_index(gates, gate), cell_index(drains, drain)
    gate_step = gates[row + 1] - gates[row]
    drain_step = drains[column + 1] - drains[column]
    try:
        low, high = currents[row], currents[row + 1]
        corner_00, corner_01 = float(low[column]), float(low[column + 1])
        corner_10, corner_11 = float(high[column]), float(high[column + 1])
    except (IndexError, TypeError, ValueError) as error:
        raise DeviceTableError(f"{device} table rows {row} and {row + 1} are garbled "
                               f"({error})") from None
    t = (gate - gates[row]) / gate_step
    u = (drain - drains[column]) / drain_step

    current = ((1 - t) * (1 - u) * corner_00 + (1 - t) * u * corner_01
               + t * (1 - u) * corner_10 + t * u * corner_11)
    by_gate = ((1 - u) * (corner_10 - corner_00) + u * (corner_11 - corner_01)) / gate_step
    by_drain = ((1 - t) * (corner_01 - corner_00) + t * (corner_11 - corner_10)) / drain_step
    if not all(math.isfinite(value) for value in (current, by_gate, by_drain)):
        raise DeviceTableError(f"{device} table cell at {gate_label} {gates[row]:.6g} V, "
                               f"{drain_label} {drains[column]:.6g} V is not finite")
    return current, by_gate, by_drain
