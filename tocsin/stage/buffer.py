import json
import math
import re
from pathlib import Path

import numpy as np

from tocsin.cell.timing import pwl
from tocsin.kit import trace_output_stage
from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.stage import device, triode

# (8) and (9) are written with Ln(2), which the paper rounds to 0.69
LN2 = math.log(2)

# RAMP SWEEP
RAMP_TIMES_PS = (20, 40, 80, 160)           # tr, the input's whole 0 to VDD time
LOADS_FF = (0.72, 2.88, 11.52)
EPSILON_FRACTION = 0.01                     # of tr
RAMP_DELAY_S = 10e-12
RAMP_SAMPLES = 200                          # time steps per ramp, at least
RAMP_COLUMNS = 5                            # time, v(in), v(out), id_n, id_p
END_TOLERANCE_S = 1e-15

# STEP INPUT
STEP_EDGE_S = 0.1e-12
STEP_DELAY_S = 10e-12
PHASE_S = 150e-12
CHECK_LOAD_FF = 2.88
GATE_RAMP_S = 20e-12
INPUT_FRACTION = 0.1                        # of VDD, the ramp's input from its final level
# of VDD from the rail at the end of a phase, because the next edge must start from the rail
SETTLE_FRACTION = 0.01

# CHECKS
DELAY_TOLERANCE = 0.10                      # ln 2 Rout (CL + Cout) against the step delay
CHARGE_TOLERANCE = 0.30                     # Cin by (9) against the gate charge
REBUILT_FRACTION = 0.01

# The NMOS conducts while the input rises and the output falls
CONDUCTING = {"rise": "rnmos", "fall": "rpmos"}                # by input edge
OUTPUT_EDGES = ("fall", "rise")


class BufferError(RuntimeError):
    """A buffer deck whose waveforms or measures cannot give the figures, or a model that cannot."""


# STAGE
def stage_lines(stage, drain_n, drain_p, node_in="in"):
    """Device lines of the buffer: the stage's fin counts on the kit's RVT devices."""
    models = {device_.model for device_ in stage.devices}
    if models - set(device.DEVICES):
        raise BufferError(f"{stage.cell}: output stage uses {sorted(models)}, not the fitted "
                          f"{sorted(device.DEVICES)}")
    length = spice_number(device.LENGTH_M)
    return (f"N1 {drain_n} {node_in} 0 0 nmos_rvt L={length} nfin={stage.nfin_n}\n"
            f"N2 {drain_p} {node_in} vdd vdd pmos_rvt L={length} nfin={stage.nfin_p}")


def _header(stage, corner):
    return {"cell": stage.cell, "corner": corner.name, "models": corner.models,
            "temp": f"{corner.temp:g}", "vdd": spice_number(corner.vdd),
            "nfin_n": stage.nfin_n, "nfin_p": stage.nfin_p}


# RAMP DECK
def ramp_points():
    """Input edge, tr and CL of every transient of the ramp deck, in deck order."""
    return [(edge, tr * 1e-12, load * 1e-15) for edge in CONDUCTING
            for tr in RAMP_TIMES_PS for load in LOADS_FF]


def ramp_step(tr):
    return min(max_step(tr), tr / RAMP_SAMPLES)


def ramp_deck(corner, stage, lines=None, netlist=None):
    """Every ramp of the sweep into every load, rising and falling input, in one deck.

    lines replaces the two device lines, which a test uses to put known resistors in. netlist,
    a ProbedNetlist, puts a kit cell with its own drain probes in place of the bare devices.
    """
    vdd = corner.vdd
    if netlist is None:
        stage_text = "vn out dn 0\nvp out dp 0\n" + (lines or stage_lines(stage, "dn", "dp"))
        include = "* no cell netlist, the stage is the two devices below"
        currents = ("i(vn)", "i(vp)")
        includes = (corner.models,)
    else:
        stage_text = netlist.instance("x1", "in", "out")
        include = f'.include "{netlist.path}"'
        currents = netlist.currents("x1")
        includes = (corner.models, netlist.path)
    control = []
    vectors = []
    for index, (edge, tr, load) in enumerate(ramp_points()):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        step = spice_number(ramp_step(tr))
        name = f"ramp_{index}"
        control += [f"alterparam tr={spice_number(tr)}", f"alterparam cl={spice_number(load)}",
                    f"alterparam v0={spice_number(start)}", f"alterparam v1={spice_number(end)}",
                    "reset", f"tran {step} {spice_number(RAMP_DELAY_S + tr)} 0 {step}",
                    f"let id_n = {currents[0]}", f"let id_p = {currents[1]}",
                    f"wrdata {name}.dat v(in) v(out) id_n id_p"]
        vectors.append(name)
    text = render("buffer_ramp.sp", **_header(stage, corner),
                  first_ramp=spice_number(RAMP_TIMES_PS[0] * 1e-12),
                  first_load=spice_number(LOADS_FF[0] * 1e-15),
                  delay=spice_number(RAMP_DELAY_S), netlist=include, stage=stage_text,
                  control="\n".join(control))
    return Deck(f"{corner.name}/buffer_ramp/{stage.cell}", text, includes=includes,
                vectors=tuple(vectors), transients=len(vectors))


# AVERAGING
def ramp_window(tr, vth, vdd, delay=RAMP_DELAY_S):
    """Window of (4) and (5): from tr Vth/VDD + epsilon after the ramp starts to its end."""
    return delay + tr * vth / vdd + EPSILON_FRACTION * tr, delay + tr


def window_samples(time, columns, start, end):
    """Sample times inside [start, end] with both ends added, and each column there."""
    time = np.asarray(time, dtype=float)
    if not start < end:
        raise BufferError(f"window {start:g} s to {end:g} s is empty")
    if start < time[0] or end > time[-1] + END_TOLERANCE_S:
        raise BufferError(f"window {start * 1e12:.4g} ps to {end * 1e12:.4g} ps lies outside the "
                          f"samples, {time[0] * 1e12:.4g} ps to {time[-1] * 1e12:.4g} ps")
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    knots = np.concatenate(([start], time[inside], [end]))
    values = [np.concatenate(([np.interp(start, time, column)], np.asarray(column)[inside],
                              [np.interp(end, time, column)])) for column in columns]
    return knots, values


def trapezoid_average(knots, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(knots)) / 2
                 / (knots[-1] - knots[0]))


def window_average(time, values, start, end):
    """Time average of sampled values over [start, end], linear between samples."""
    knots, (levels,) = window_samples(time, [np.asarray(values, dtype=float)], start, end)
    return trapezoid_average(knots, levels)


def _waveform(rows, where):
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise BufferError(f"{where}: not a table of numbers ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2:
        raise BufferError(f"{where}: fewer than two samples")
    if table.shape[1] != RAMP_COLUMNS:
        raise BufferError(f"{where}: {table.shape[1]} columns, not {RAMP_COLUMNS}")
    if not np.all(np.isfinite(table)):
        raise BufferError(f"{where}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0) or not table[-1, 0] > table[0, 0]:
        raise BufferError(f"{where}: time does not increase")
    return table.T


def point_resistance(rows, edge, tr, vdd, vth, where):
    """Average |Vds/Id| of the conducting device over the window, from one ramp's samples."""
    time, vin, vout, current_n, current_p = _waveform(rows, where)
    start, end = ramp_window(tr, vth, vdd)
    if time[-1] < end - END_TOLERANCE_S:
        raise BufferError(f"{where}: samples end at {time[-1] * 1e12:.4g} ps, before the ramp "
                          f"ends at {end * 1e12:.4g} ps")
    final = vdd if edge == "rise" else 0.0
    if abs(vin[-1] - final) > INPUT_FRACTION * vdd:
        raise BufferError(f"{where}: input ends at {vin[-1]:.3f} V, not the {edge} ramp's "
                          f"{final:g} V")

    # the conducting current is positive into the NMOS drain and out of the PMOS drain
    if edge == "rise":
        vds, current = vout, current_n
    else:
        vds, current = vout - vdd, -current_p
    knots, (vds, current) = window_samples(time, [vds, current], start, end)
    if np.any(current <= 0):
        first = knots[current <= 0][0]
        raise BufferError(f"{where}: drain current is not in the conducting sense at "
                          f"{first * 1e12:.4g} ps, inside the window")
    return trapezoid_average(knots, np.abs(vds / current))


def read_ramp(result, deck_path, vdd, vth):
    """RNMOS and RPMOS at every point, as tables by tr row and CL column, in ohm."""
    tables = {}
    vectors = result.get("vectors", {})
    index = 0
    for edge, which in CONDUCTING.items():
        tables[which] = []
        for tr_ps in RAMP_TIMES_PS:
            row = []
            for load_ff in LOADS_FF:
                name = f"ramp_{index}"
                where = f"{deck_path} {name} ({edge} input, tr {tr_ps:g} ps, CL {load_ff:g} fF)"
                if name not in vectors:
                    raise BufferError(f"{where}: waveform is missing")
                row.append(point_resistance(vectors[name], edge, tr_ps * 1e-12, vdd, vth[which],
                                            where))
                index += 1
            tables[which].append(row)
    return tables


# ANALYTIC
def ramp_resistance(vdd, vth, alpha, ks, kl, vdsat, epsilon=EPSILON_FRACTION):
    """(4) for the NMOS, and (5) for the PMOS with |Vtp|: |Vds/Id| over the window.

    The output is taken as the inverted input with no delay, and the device leaves saturation
    where Vds falls to the Vdsat it has at Vgs = VDD.
    """
    top = vdd - vdsat - vth
    start = epsilon * vdd
    if not (top > start and vdsat > 0):
        raise BufferError(f"(4) has no value: VDD - Vdsat - Vth is {top:.4g} V, at or below "
                          f"epsilon VDD = {start:.4g} V")
    if min(abs(alpha - 1), abs(alpha - 2)) < 1e-6:
        raise BufferError(f"(4) has no value at alpha = {alpha:g}")
    saturated = (top ** (1 - alpha) * (vdd - (alpha - 1) * vdsat - vth)
                 / (vdd * ks * (alpha - 2) * (alpha - 1)))
    early = (start ** (1 - alpha) * ((alpha - 2) * vth + vdd * (alpha * (epsilon - 1) + 2 - epsilon))
             / (vdd * ks * (alpha - 2) * (alpha - 1)))
    linear = ((2 * top ** (1 - alpha / 2) - 2 * (vdd - vth) ** (1 - alpha / 2))
              / (vdd * (alpha - 2) * kl))
    return (saturated - early + linear) / (1 - vth / vdd - epsilon)


def analytic_rout(alpha_model, stage, vdd):
    """RNMOS and RPMOS of (4) and (5) with the fitted parameters scaled to the stage's fins."""
    found = {}
    for which, model, nfin in (("rnmos", "nmos_rvt", stage.nfin_n),
                               ("rpmos", "pmos_rvt", stage.nfin_p)):
        try:
            fit = alpha_model["devices"][model]
            scale = nfin / alpha_model["nfin"]
            found[which] = ramp_resistance(vdd, fit["vth_V"], fit["alpha"],
                                           fit["ks_A_per_V_alpha"] * scale,
                                           fit["kl_A_per_V_1_plus_half_alpha"] * scale,
                                           fit["vdsat_at_vdd_V"])
        except (KeyError, TypeError) as error:
            raise BufferError(f"alpha-power model lacks {error} for {model}") from None
    return found


def buffer_rout(rnmos, rpmos):
    """(6) and (7). Each device is taken at the same resistance on both edges, as in (4)."""
    value = (rnmos + rpmos) / 2
    return {"fall": value, "rise": value}


# STEP DECKS
def step_wave(vdd):
    """Input low, a rising step at STEP_DELAY_S and a falling one a phase later."""
    rise, fall = STEP_DELAY_S, STEP_DELAY_S + PHASE_S
    return pwl([(0.0, 0.0), (rise, 0.0), (rise + STEP_EDGE_S, vdd), (fall, vdd),
                (fall + STEP_EDGE_S, 0.0)]), (rise, fall)


def _delay_measures(name, output, vdd, edges):
    """Input 50% to output 50% for the falling output, then the rising one."""
    half = spice_number(vdd / 2)
    rise, fall = edges
    lines = []
    for edge_out, at, sense_in in (("fall", rise, "rise"), ("rise", fall, "fall")):
        after = spice_number(at - STEP_DELAY_S / 2)
        lines.append(f"meas tran {name}_{edge_out} trig v(in) val={half} td={after} "
                     f"{sense_in}=1 targ v({output}) val={half} td={after} {edge_out}=1")
        lines.append(f"meas tran {name}_{edge_out}_end find v({output}) "
                     f"at={spice_number(at + PHASE_S - STEP_DELAY_S / 2)}")
    return lines


def self_deck(corner, stage, lines=None):
    vdd = corner.vdd
    wave, edges = step_wave(vdd)
    measures = _delay_measures("tpd_self", "self", vdd, edges)
    measures += _delay_measures("tpd_load", "loaded", vdd, edges)
    step = spice_number(max_step(STEP_EDGE_S))
    text = render("buffer_self.sp", **_header(stage, corner), check_load_ff=f"{CHECK_LOAD_FF:g}",
                  check_load=spice_number(CHECK_LOAD_FF * 1e-15), input_wave=wave,
                  stage=lines or stage_lines(stage, "out", "out"), step=step,
                  stop=spice_number(STEP_DELAY_S + 2 * PHASE_S), measures="\n".join(measures))
    return Deck(f"{corner.name}/buffer_self/{stage.cell}", text, includes=(corner.models,),
                measures=tuple(line.split()[2] for line in measures), transients=1)


def chain_deck(corner, stage, lines=None):
    vdd = corner.vdd
    wave, edges = step_wave(vdd)
    measures = _delay_measures("tpd_chain", "mid", vdd, edges)
    rise, fall = edges
    gate = pwl([(0.0, 0.0), (rise, 0.0), (rise + GATE_RAMP_S, vdd), (fall, vdd),
                (fall + GATE_RAMP_S, 0.0)])
    step = max_step(STEP_EDGE_S)
    # the integral starts a step before the ramp, because one started on the ramp's breakpoint
    # can drop the step after it
    for edge, at in (("rise", rise), ("fall", fall)):
        measures.append(f"meas tran gate_charge_{edge} integ i(vq) from={spice_number(at - step)} "
                        f"to={spice_number(at + GATE_RAMP_S)}")
    text = render("buffer_chain.sp", **_header(stage, corner), input_wave=wave, gate_wave=gate,
                  stage=lines or stage_lines(stage, "out", "out"), step=spice_number(step),
                  stop=spice_number(STEP_DELAY_S + 2 * PHASE_S), measures="\n".join(measures))
    return Deck(f"{corner.name}/buffer_chain/{stage.cell}", text, includes=(corner.models,),
                measures=tuple(line.split()[2] for line in measures), transients=1)


def read_delays(result, name, vdd, deck_path):
    """Step delays in s by output edge; an output that has not settled at its rail fails."""
    values = result.get("measures", {})
    delays = {}
    for edge in OUTPUT_EDGES:
        for key in (f"{name}_{edge}", f"{name}_{edge}_end"):
            if not math.isfinite(values.get(key, math.nan)):
                raise BufferError(f"{deck_path}: no finite value of {key}")
        rail = 0.0 if edge == "fall" else vdd
        end = values[f"{name}_{edge}_end"]
        if abs(end - rail) > SETTLE_FRACTION * vdd:
            raise BufferError(f"{deck_path}: {name} {edge} output ends at {end:.3f} V, not at "
                              f"{rail:g} V")
        if not values[f"{name}_{edge}"] > 0:
            raise BufferError(f"{deck_path}: {name}_{edge} is not positive")
        delays[edge] = values[f"{name}_{edge}"]
    return delays


def read_gate_charge(result, vdd, deck_path):
    """Gate charge over each ramp of the copy's input, over VDD, in F by the input's edge."""
    values = result.get("measures", {})
    found = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        key = f"gate_charge_{edge}"
        value = values.get(key, math.nan)
        if not math.isfinite(value):
            raise BufferError(f"{deck_path}: no finite value of {key}")
        if not sign * value > 0:
            raise BufferError(f"{deck_path}: {key} is {value:.4g} C, drawn the wrong way")
        found[edge] = sign * value / vdd
    return found


# (8) AND (9)
def cout_from_self(tpd_self, rout):
    """(8): Cout = tpd-self / (ln 2 Rout), by output edge."""
    return {edge: tpd_self[edge] / (LN2 * rout[edge]) for edge in OUTPUT_EDGES}


def cin_from_chain(tpd_chain, rout, cout):
    """(9): tpd = ln 2 Rout (Cin + 2 Cout), by the edge of the driver's output."""
    return {edge: tpd_chain[edge] / (LN2 * rout[edge]) - 2 * cout[edge] for edge in OUTPUT_EDGES}


def delay_check(delays, rout, cout, load):
    """ln 2 Rout (CL + Cout) against the simulated step delay at one load, by output edge."""
    found = {}
    for edge in OUTPUT_EDGES:
        model = LN2 * rout[edge] * (load + cout[edge])
        found[edge] = {"simulated_ps": delays[edge] * 1e12, "model_ps": model * 1e12,
                       "error": model / delays[edge] - 1}
    return found


def charge_check(cin, charge):
    """Cin by (9) against the gate charge, by edge, as a signed fraction."""
    return {edge: cin[edge] / charge[edge] - 1 for edge in OUTPUT_EDGES}


# MODEL
def buffer_decks(kit, corner, cell):
    stage = trace_output_stage(kit.cdl_netlist, cell)
    return stage, [ramp_deck(corner, stage), self_deck(corner, stage), chain_deck(corner, stage),
                   triode.triode_deck(corner, stage)]


def buffer_model(stage, corner, alpha_model, decks, results, run_id):
    """Rout, Cout, Cin, RON and the holding tables of one stage from its four decks."""
    vdd = corner.vdd
    ramp, self_, chain, held = decks
    ramp_result, self_result, chain_result, held_result = results
    vth = {"rnmos": alpha_model["devices"]["nmos_rvt"]["vth_V"],
           "rpmos": alpha_model["devices"]["pmos_rvt"]["vth_V"]}
    points = read_ramp(ramp_result, ramp.path, vdd, vth)
    simulated = {which: float(np.mean(table)) for which, table in points.items()}
    analytic = analytic_rout(alpha_model, stage, vdd)
    rout = buffer_rout(simulated["rnmos"], simulated["rpmos"])

    tpd_self = read_delays(self_result, "tpd_self", vdd, self_.path)
    tpd_load = read_delays(self_result, "tpd_load", vdd, self_.path)
    tpd_chain = read_delays(chain_result, "tpd_chain", vdd, chain.path)
    charge = read_gate_charge(chain_result, vdd, chain.path)
    cout = cout_from_self(tpd_self, rout)
    cin = cin_from_chain(tpd_chain, rout, cout)
    check = delay_check(tpd_load, rout, cout, CHECK_LOAD_FF * 1e-15)
    try:
        holding = triode.holding_model(held_result, held.path, stage, alpha_model, vdd)
    except triode.TriodeError as error:
        raise BufferError(str(error)) from None

    versions = {result["version"] for result in results}
    if len(versions) != 1:
        raise BufferError(f"{stage.cell}: buffer decks ran on ngspice versions {sorted(versions)}")
    femto = 1e15
    return {
        "cell": stage.cell,
        "corner": {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                   "models": corner.models.name},
        "stage": {"output": stage.output, "nfin_n": stage.nfin_n, "nfin_p": stage.nfin_p,
                  "k": stage.k, "length_m": device.LENGTH_M},
        "ramp": {"input_ramp_ps": list(RAMP_TIMES_PS), "loads_fF": list(LOADS_FF),
                 "epsilon_fraction": EPSILON_FRACTION, "vth_n_V": vth["rnmos"],
                 "vth_p_V": vth["rpmos"]},
        "rout": {
            "simulated": {"rnmos_ohm": simulated["rnmos"], "rpmos_ohm": simulated["rpmos"],
                          "fall_ohm": rout["fall"], "rise_ohm": rout["rise"],
                          "rnmos_by_ramp_and_load_ohm": points["rnmos"],
                          "rpmos_by_ramp_and_load_ohm": points["rpmos"]},
            "analytic": {"rnmos_ohm": analytic["rnmos"], "rpmos_ohm": analytic["rpmos"],
                         **{f"{edge}_ohm": value for edge, value in
                            buffer_rout(analytic["rnmos"], analytic["rpmos"]).items()}},
        },
        "step_input": {"edge_ps": STEP_EDGE_S * 1e12, "check_load_fF": CHECK_LOAD_FF,
                       "gate_ramp_ps": GATE_RAMP_S * 1e12},
        "cout": {"tpd_self_fall_ps": tpd_self["fall"] * 1e12,
                 "tpd_self_rise_ps": tpd_self["rise"] * 1e12,
                 "fall_fF": cout["fall"] * femto, "rise_fF": cout["rise"] * femto,
                 "buffer_fF": (cout["fall"] + cout["rise"]) / 2 * femto},
        "cin": {"tpd_chain_fall_ps": tpd_chain["fall"] * 1e12,
                "tpd_chain_rise_ps": tpd_chain["rise"] * 1e12,
                "fall_fF": cin["fall"] * femto, "rise_fF": cin["rise"] * femto,
                "buffer_fF": (cin["fall"] + cin["rise"]) / 2 * femto,
                "gate_charge_fall_fF": charge["fall"] * femto,
                "gate_charge_rise_fF": charge["rise"] * femto,
                "against_gate_charge": charge_check(cin, charge)},
        "delay_check": {"load_fF": CHECK_LOAD_FF, **check},
        "ron": {"gate_V": vdd, "step_V": triode.sweep(vdd)["step"], **holding["ron"]},
        "holding": holding["holding"],
        "decks": [deck.name for deck in decks],
        "ngspice": versions.pop(),
        "run_id": run_id,
    }


NUMBER_LIST = re.compile(r"\[\s*((?:-?[0-9][0-9.eE+-]*,\s*)*-?[0-9][0-9.eE+-]*)\s*\]")


def model_text(model):
    """The model as JSON, each list of plain numbers on one line, so that a device table keeps
    one line a gate voltage."""
    return NUMBER_LIST.sub(lambda match: "[" + ", ".join(
        item.strip() for item in match.group(1).split(",")) + "]", device.alpha_text(model))


# REBUILT SAMPLE
def _leaves(value, prefix=""):
    if isinstance(value, dict):
        for key in sorted(value):
            yield from _leaves(value[key], f"{prefix}.{key}" if prefix else str(key))
    elif isinstance(value, list):
        yield f"{prefix}.length", len(value)
        for index, item in enumerate(value):
            yield from _leaves(item, f"{prefix}[{index}]")
    else:
        yield prefix, value


# A model built from the training lists alone has no verdicts of these kinds, which are judged
# on the held-out lists
HELD_OUT_ONLY = ("verdicts.glitch", "verdicts.switching")


def compare_models(committed, built, fraction=REBUILT_FRACTION, ignore=("run_id",)):
    """Figures of a rebuilt buffer model more than a fraction from the committed ones.

    A model built from the training lists alone is held to every figure of a full model but
    the verdicts judged on the held-out lists.
    """
    models = []
    for path in (committed, built):
        path = Path(path)
        try:
            model = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise BufferError(f"{path}: cannot read the model ({error})") from error
        if not isinstance(model, dict):
            raise BufferError(f"{path}: not a model")
        models.append(model)
    lists = [model.get("lists") for model in models]
    skipped = tuple(ignore)
    if lists == [["training", "held-out"], ["training"]]:
        skipped += ("lists",) + HELD_OUT_ONLY
    elif lists[0] != lists[1]:
        raise BufferError(f"{committed} is built from the lists {lists[0]} and {built} from "
                          f"{lists[1]}")
    leaves = [{key: value for key, value in _leaves(model)
               if not any(key == skip or key.startswith((skip + ".", skip + "["))
                          for skip in skipped)}
              for model in models]
    old, new = leaves
    if set(old) != set(new):
        only = sorted(set(old) ^ set(new))
        raise BufferError(f"{committed} and {built} hold different figures: {', '.join(only[:5])}")
    misses = []
    for key in sorted(old):
        before, after = old[key], new[key]
        numbers = all(isinstance(item, (int, float)) and not isinstance(item, bool)
                      for item in (before, after))
        if numbers:
            if abs(after - before) > fraction * abs(before):
                misses.append(f"{key}: committed {before:g}, rebuilt {after:g}")
        elif before != after:
            misses.append(f"{key}: committed {before!r}, rebuilt {after!r}")
    return misses


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] != "compare":
        sys.exit("usage: python -m tocsin.stage.buffer compare COMMITTED BUILT")
    try:
        found = compare_models(sys.argv[2], sys.argv[3])
    except BufferError as error:
        sys.exit(f"tocsin.stage.buffer: {error}")
    if found:
        sys.exit("rebuilt buffer model differs by more than 1%:\n  " + "\n  ".join(found))
    print(f"{sys.argv[3]} holds every figure within 1% of {sys.argv[2]}")
