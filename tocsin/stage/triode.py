import numpy as np

from tocsin.spice import Deck, render, spice_number
from tocsin.stage import device

# of VDD; below -VDD/2 the 3-fin NMOS current falls as |Vds| grows, so the table stops there
LOW_FRACTION = -0.5
STEPS_PER_VDD = 100
HOLDING_COLUMNS = 3                    # swept source, V, I
VOLTAGE_TOLERANCE_V = 1e-6
ZERO_FRACTION = 1e-6                   # of the largest current, the most allowed at 0 V
ANALYTIC_KEYS = ("vth_V", "alpha", "kl_A_per_V_1_plus_half_alpha")

# name in the model, vector file and the voltage and current the deck writes
DEVICES = {"nmos": ("holding_n", "vds_V", "id_A"), "pmos": ("holding_p", "vsd_V", "isd_A")}


class TriodeError(RuntimeError):
    """A holding sweep that cannot give a table or a resistance."""


# DECK
def sweep(vdd):
    step = vdd / STEPS_PER_VDD
    low = LOW_FRACTION * vdd
    return {"low": low, "high": vdd, "step": step,
            "points": round((vdd - low) / step) + 1}


def triode_deck(corner, stage, lines=None):
    """Both devices of the stage with the gate at the on rail and the drain swept.

    lines replaces the two device lines, which a test uses to put known resistors in.
    """
    vdd = corner.vdd
    plan = sweep(vdd)
    length = spice_number(device.LENGTH_M)
    devices = lines or (f"N1 dn vdd 0 0 nmos_rvt L={length} nfin={stage.nfin_n}\n"
                        f"N2 dp 0 vdd vdd pmos_rvt L={length} nfin={stage.nfin_p}")
    text = render("device_triode.sp", cell=stage.cell, corner=corner.name, models=corner.models,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), nfin_n=stage.nfin_n,
                  nfin_p=stage.nfin_p, devices=devices, low=spice_number(plan["low"]),
                  high=spice_number(plan["high"]), step=spice_number(plan["step"]),
                  p_start=spice_number(vdd - plan["low"]), p_stop=spice_number(0.0))
    return Deck(f"{corner.name}/device_triode/{stage.cell}", text, includes=(corner.models,),
                vectors=tuple(name for name, _, _ in DEVICES.values()))


# HOLDING TABLE
def holding_table(rows, vdd, where):
    """V and I of one sweep, checked: the planned points, rising V, through zero, rising I."""
    plan = sweep(vdd)
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise TriodeError(f"{where}: not a table of numbers ({error})") from error
    if table.ndim != 2 or table.shape[1] != HOLDING_COLUMNS:
        raise TriodeError(f"{where}: not {HOLDING_COLUMNS} columns")
    if table.shape[0] != plan["points"]:
        raise TriodeError(f"{where}: {table.shape[0]} points, not {plan['points']}")
    if not np.all(np.isfinite(table)):
        raise TriodeError(f"{where}: a value is not finite")
    swept, voltage, current = table.T
    if not (np.all(np.diff(swept) > 0) or np.all(np.diff(swept) < 0)):
        raise TriodeError(f"{where}: swept source is not in sweep order")
    if np.any(np.diff(voltage) <= 0):
        raise TriodeError(f"{where}: voltage does not rise at every point")
    ends = (voltage[0], voltage[-1])
    if max(abs(ends[0] - plan["low"]), abs(ends[1] - plan["high"])) > VOLTAGE_TOLERANCE_V:
        raise TriodeError(f"{where}: sweep runs {ends[0]:g} V to {ends[1]:g} V, not "
                          f"{plan['low']:g} V to {plan['high']:g} V")
    zero = int(np.argmin(np.abs(voltage)))
    if abs(voltage[zero]) > VOLTAGE_TOLERANCE_V:
        raise TriodeError(f"{where}: no point at 0 V")
    if abs(current[zero]) > ZERO_FRACTION * np.max(np.abs(current)):
        raise TriodeError(f"{where}: current at 0 V is {current[zero]:.4g} A, not zero")
    if np.any(np.diff(current) <= 0):
        first = voltage[1:][np.diff(current) <= 0][0]
        raise TriodeError(f"{where}: current does not rise with voltage at {first:.4g} V")
    voltage = voltage.copy()
    voltage[zero] = 0.0
    return voltage, current


def stored_holding(across, current, across_key, current_key):
    """A holding table as a model file keeps it, as arrays; one that np.interp would read
    wrongly (ragged, unsorted, not numbers or not finite) is refused."""
    try:
        across = np.asarray(across, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        across = current = np.array([])
    if (across.ndim != 1 or across.shape != current.shape or len(across) < 2
            or not np.all(np.isfinite(across)) or not np.all(np.isfinite(current))
            or not np.all(np.diff(across) > 0)):
        raise TriodeError(f"not a rising list {across_key} with one {current_key} for each")
    return across, current


def ron_at_origin(voltage, current):
    """dV/dI at 0 V from the points either side, exact for a resistor."""
    zeros = np.flatnonzero(np.asarray(voltage) == 0.0)
    if zeros.size == 0:
        raise TriodeError("no point at exactly 0 V")
    if zeros.size > 1:
        raise TriodeError(f"{zeros.size} points at exactly 0 V")
    zero = int(zeros[0])
    if zero == 0 or zero == len(voltage) - 1:
        raise TriodeError("0 V is at an end of the sweep, so the slope has no point on one side")
    return float((voltage[zero + 1] - voltage[zero - 1]) / (current[zero + 1] - current[zero - 1]))


# ANALYTIC
def analytic_ron(alpha_model, stage, vdd):
    """(15) and (16): 1 / (kl (VDD - |Vth|)^(alpha/2)), kl scaled to the stage's fins."""
    found = {}
    for which, model, nfin in (("nmos", "nmos_rvt", stage.nfin_n),
                               ("pmos", "pmos_rvt", stage.nfin_p)):
        try:
            fit = alpha_model["devices"][model]
            vth, alpha, kl = (float(fit[key]) for key in ANALYTIC_KEYS)
            scale = nfin / float(alpha_model["nfin"])
        except (KeyError, TypeError, ValueError) as error:
            raise TriodeError(f"alpha-power model lacks {error} for {model}") from None
        except ZeroDivisionError:
            raise TriodeError("alpha-power model was fitted on 0 fins") from None
        if not vdd > vth:
            raise TriodeError(f"({15 if which == 'nmos' else 16}) has no value: VDD {vdd:g} V "
                              f"is not above Vth {vth:g} V")
        found[which] = 1 / (scale * kl * (vdd - vth) ** (alpha / 2))
    return found


def holding_model(result, deck_path, stage, alpha_model, vdd):
    """RON of both devices, simulated and by (15) and (16), and both holding tables."""
    vectors = result.get("vectors", {})
    analytic = analytic_ron(alpha_model, stage, vdd)
    ron = {"simulated": {}, "analytic": {}, "error": {}}
    tables = {}
    for which, (name, volts, amps) in DEVICES.items():
        where = f"{deck_path} {name}"
        if name not in vectors:
            raise TriodeError(f"{where}: sweep is missing")
        voltage, current = holding_table(vectors[name], vdd, where)
        simulated = ron_at_origin(voltage, current)
        key = f"ron_{which[0]}_ohm"
        ron["simulated"][key] = simulated
        ron["analytic"][key] = analytic[which]
        ron["error"][key] = analytic[which] / simulated - 1
        tables[which] = {volts: [float(value) for value in voltage],
                         amps: [float(value) for value in current]}
    return {"ron": ron, "holding": tables}
