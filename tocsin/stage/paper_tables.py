import json
import sys
from pathlib import Path

from tocsin.kit import CELLS
from tocsin.stage.buffer import LN2
from tocsin.stage.triode import DEVICES

COMMAND = "python -m tocsin.stage.paper_tables"
SUFFIX = "_ASAP7_75t_R"


class ReportError(RuntimeError):
    """A model the report needs is missing or cannot be read."""


def read_models(folder):
    folder = Path(folder)
    models = {}
    for name in ["alpha", "sizing"] + list(CELLS):
        path = folder / f"{name}.json"
        try:
            models[name] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ReportError(f"{path}: cannot read the model ({error})") from None
        if not isinstance(models[name], dict):
            raise ReportError(f"{path}: not a model")
    runs = {models[cell].get("run_id") for cell in CELLS}
    if len(runs) != 1 or None in runs:
        raise ReportError(f"{folder}: the buffer models come from runs {sorted(map(str, runs))}, "
                          "not one")
    if models["sizing"].get("run_id") is None:
        raise ReportError(f"{folder / 'sizing.json'}: no run named")
    return models


def implied_rout(model, edge):
    """Rout that the step delays imply: the load's share of the delay over ln 2 CL."""
    check = model["delay_check"]
    extra = (check[edge]["simulated_ps"] - model["cout"][f"tpd_self_{edge}_ps"]) * 1e-12
    return extra / (LN2 * check["load_fF"] * 1e-15)


def _row(label, values):
    return f"| {label} | " + " | ".join(values) + " |"


def _table(models, rows):
    cells = list(CELLS)
    lines = [_row("", [cell.removesuffix(SUFFIX) for cell in cells]),
             "|---|" + "---:|" * len(cells)]
    for label, figure in rows:
        lines.append(_row(label, [figure(models[cell]) for cell in cells]))
    return lines


def _kohm(value):
    return f"{value / 1e3:.2f}"


def _ff(value):
    return f"{value:.4f}"


def _percent(value):
    return f"{value * 100:+.1f}%"


def _error(simulated, analytic):
    return (simulated - analytic) / simulated


def report_text(models, folder, report):
    first = models[CELLS[0]]
    alpha = models["alpha"]
    corner = first["corner"]
    ramp = first["ramp"]
    step = first["step_input"]
    run = first["run_id"]
    simulated = lambda model: model["rout"]["simulated"]
    analytic = lambda model: model["rout"]["analytic"]

    lines = [
        f"# Buffer tables of the paper at {corner['name']}",
        "",
        f"Written by `{COMMAND} {folder} {report}` from the buffer models of run {run}, whose "
        f"device fit is `{folder}/alpha.json` (run {alpha.get('run_id')}). The sizing laws are "
        f"`{folder}/sizing.json` (run {models['sizing']['run_id']}).",
        "",
        "We apply Sections II and III of *New Approach to VLSI Buffer Modeling, Considering "
        "Overshooting Effect* to the output stage of each cell, an inverter of the kit's "
        f"nmos_rvt and pmos_rvt (L = {first['stage']['length_m'] * 1e9:g} nm) with the stage's "
        f"fin counts, at {corner['vdd_V']:.2f} V and {corner['temp_C']:g} C. Every figure is "
        "from those runs. The tables are reported, never pass marks.",
        "",
        "- Rout: ramps of tr = " + ", ".join(f"{value:g}" for value in ramp["input_ramp_ps"])
        + " ps (the whole 0 to VDD time) into CL = "
        + ", ".join(f"{value:g}" for value in ramp["loads_fF"])
        + f" fF. |Vds/Id| of the conducting device is averaged from tr·Vth/VDD + ε to tr, with "
        f"ε = {ramp['epsilon_fraction'] * 100:g}% of tr and Vth from the device fit "
        f"({ramp['vth_n_V']:.3f} V NMOS, {ramp['vth_p_V']:.3f} V PMOS). RNMOS comes from the "
        "rising input and RPMOS from the falling one, and a table entry is the mean over the "
        f"{len(ramp['input_ramp_ps']) * len(ramp['loads_fF'])} points.",
        "- (6) and (7) take each device at the same resistance on both edges, as (4) and (5) do, "
        "so Rout,fall equals Rout,rise.",
        f"- Cout and Cin: a {step['edge_ps']:g} ps input step, unloaded for (8) and into a copy "
        "for (9). The falling output comes from the rising input. Cin is checked against the "
        f"charge a copy's gate draws over a {step['gate_ramp_ps']:g} ps ramp.",
        "- (4) and (5) use the fitted ks, kl, alpha and Vth, with Vdsat at Vgs = VDD, scaled by "
        "the fin count. They have no lambda term.",
        "- The sizing laws are fitted to the kit's inverters, simulated from the extracted `.sp` "
        "with its parasitics by the same ramps and loads, with a 0 V source in every drain.",
        f"- RON: each device of the stage with its gate at the on rail and Vds swept from "
        f"{first['holding']['nmos']['vds_V'][0]:g} V to {corner['vdd_V']:g} V in "
        f"{first['ron']['step_V'] * 1e3:g} mV steps. RON is the slope dVds/dId at 0 V from the "
        "points either side.",
        "",
        "## Table II, simulated",
        "",
    ]
    lines += _table(models, [
        ("fins NMOS/PMOS", lambda m: f"{m['stage']['nfin_n']}/{m['stage']['nfin_p']}"),
        ("Cout,fall (fF)", lambda m: _ff(m["cout"]["fall_fF"])),
        ("Cout,rise (fF)", lambda m: _ff(m["cout"]["rise_fF"])),
        ("Cout,buffer (fF)", lambda m: _ff(m["cout"]["buffer_fF"])),
        ("Cin,fall (fF)", lambda m: _ff(m["cin"]["fall_fF"])),
        ("Cin,rise (fF)", lambda m: _ff(m["cin"]["rise_fF"])),
        ("Cin,buffer (fF)", lambda m: _ff(m["cin"]["buffer_fF"])),
        ("Cin from gate charge, fall (fF)", lambda m: _ff(m["cin"]["gate_charge_fall_fF"])),
        ("Cin from gate charge, rise (fF)", lambda m: _ff(m["cin"]["gate_charge_rise_fF"])),
        ("RNMOS (kohm)", lambda m: _kohm(simulated(m)["rnmos_ohm"])),
        ("RPMOS (kohm)", lambda m: _kohm(simulated(m)["rpmos_ohm"])),
        ("Rbuffer (kohm)", lambda m: _kohm(simulated(m)["fall_ohm"])),
        ("RNMOS over the points (kohm)",
         lambda m: _span(simulated(m)["rnmos_by_ramp_and_load_ohm"])),
        ("RPMOS over the points (kohm)",
         lambda m: _span(simulated(m)["rpmos_by_ramp_and_load_ohm"])),
    ])
    lines += ["", "## Table III, analytic", ""]
    lines += _table(models, [
        ("RNMOS,fall = RNMOS,rise (kohm)", lambda m: _kohm(analytic(m)["rnmos_ohm"])),
        ("RPMOS,fall = RPMOS,rise (kohm)", lambda m: _kohm(analytic(m)["rpmos_ohm"])),
        ("Rout,fall (kohm)", lambda m: _kohm(analytic(m)["fall_ohm"])),
        ("Rout,rise (kohm)", lambda m: _kohm(analytic(m)["rise_ohm"])),
    ])
    lines += ["", "## Table IV, (4) to (7) against simulation", "",
              "The error is (simulated − analytic) / simulated, as in the paper.", ""]
    lines += _table(models, [
        ("RNMOS", lambda m: _percent(_error(simulated(m)["rnmos_ohm"], analytic(m)["rnmos_ohm"]))),
        ("RPMOS", lambda m: _percent(_error(simulated(m)["rpmos_ohm"], analytic(m)["rpmos_ohm"]))),
        ("Rbuffer", lambda m: _percent(_error(simulated(m)["fall_ohm"], analytic(m)["fall_ohm"]))),
    ])
    load = first["delay_check"]["load_fF"]
    lines += ["", "## Delay at one load (finding O1)", "",
              f"ln 2·Rout·(CL + Cout) against the simulated delay of a {step['edge_ps']:g} ps "
              f"step into {load:g} fF. The last rows give the Rout that the step delays imply, "
              f"(delay at {load:g} fF − tpd-self) / (ln 2·CL).", ""]
    lines += _table(models, [
        ("simulated, fall (ps)", lambda m: f"{m['delay_check']['fall']['simulated_ps']:.2f}"),
        ("model, fall (ps)", lambda m: f"{m['delay_check']['fall']['model_ps']:.2f}"),
        ("error, fall", lambda m: _percent(m["delay_check"]["fall"]["error"])),
        ("simulated, rise (ps)", lambda m: f"{m['delay_check']['rise']['simulated_ps']:.2f}"),
        ("model, rise (ps)", lambda m: f"{m['delay_check']['rise']['model_ps']:.2f}"),
        ("error, rise", lambda m: _percent(m["delay_check"]["rise"]["error"])),
        ("Rout implied, fall (kohm)", lambda m: _kohm(implied_rout(m, "fall"))),
        ("Rout implied, rise (kohm)", lambda m: _kohm(implied_rout(m, "rise"))),
    ])
    lines += ["", "## Cin by (9) against the gate charge", ""]
    lines += _table(models, [
        ("error, fall", lambda m: _percent(m["cin"]["against_gate_charge"]["fall"])),
        ("error, rise", lambda m: _percent(m["cin"]["against_gate_charge"]["rise"])),
    ])
    lines += sizing_lines(models)
    lines += ron_lines(models, corner["vdd_V"])
    lines += overshoot_lines(models)
    return "\n".join(lines) + "\n"


def _law(law):
    return f"({law})"


def sizing_lines(models):
    sizing = models["sizing"]
    laws = sizing["laws"]
    names = list(laws)
    lines = ["", "## Table V, sizing laws on the kit's inverters", "",
             "Each law is fitted with its own Rout0 and a by least squares on the relative error "
             f"over the {len(sizing['inverters'])} inverters. The error is (law − simulated) / "
             "simulated, and the minimum, maximum and average are of its size.", "",
             _row("", [_law(law) for law in names]), "|---|" + "---:|" * len(names),
             _row("law", [laws[law]["formula"] for law in names]),
             _row("a", [_a(laws[law]["a"]) for law in names]),
             _row("Rout0 (kohm)", [_kohm(laws[law]["rout0_ohm"]) for law in names]),
             _row("min error", [_size(laws[law]["min"], laws[law]["min_at_k"]) for law in names]),
             _row("max error", [_size(laws[law]["max"], laws[law]["max_at_k"]) for law in names]),
             _row("average error", [f"{laws[law]['average'] * 100:.2f}%" for law in names]),
             "", f"The least average error is that of ({sizing['best_law']}).", "",
             "### Rout of each inverter and the error of each law", "",
             _row("inverter", ["fins", "k", "RNMOS (kohm)", "RPMOS (kohm)", "Rbuffer (kohm)",
                               "k·Rbuffer (kohm)"] + [_law(law) for law in names]),
             "|---|" + "---:|" * (6 + len(names))]
    for index, row in enumerate(sizing["inverters"]):
        lines.append(_row(row["cell"].removesuffix(SUFFIX), [
            f"{row['nfin_n']}/{row['nfin_p']}", f"{row['k']:.3g}", _kohm(row["rnmos_ohm"]),
            _kohm(row["rpmos_ohm"]), _kohm(row["rbuffer_ohm"]),
            _kohm(row["k"] * row["rbuffer_ohm"])]
            + [_percent(laws[law]["error_by_k"][index]) for law in names]))
    lines += ["", "### Each law against the six output stages", "",
              "The stages are the bare devices of Table II, without the inverters' parasitics. "
              "The error is (law − simulated) / simulated.", ""]
    rows = [("k", lambda m: f"{m['sizing']['k']:g}"),
            ("simulated Rbuffer (kohm)", lambda m: _kohm(m["sizing"]["simulated_ohm"]))]
    for law in names:
        rows.append((f"{_law(law)} (kohm)",
                     lambda m, law=law: _kohm(m["sizing"]["laws"][law]["rout_ohm"])))
        rows.append((f"{_law(law)} error",
                     lambda m, law=law: _percent(m["sizing"]["laws"][law]["error"])))
    rows.append(("best law", lambda m: _law(m["sizing"]["best_law"])))
    return lines + _table(models, rows)


def ron_lines(models, vdd):
    lines = ["", "## Table VI, RON against (15) and (16)", "",
             "The error is (analytic − simulated) / simulated, as in the paper. Vds/Id at 5% and "
             "20% of VDD shows how far the holding device departs from RON (finding O3).", ""]
    rows = []
    for which, name, equation in (("n", "nmos", 15), ("p", "pmos", 16)):
        key = f"ron_{which}_ohm"
        device = f"RON_{which.upper()}"
        rows += [
            (f"{device} simulated (kohm)", lambda m, key=key: f"{m['ron']['simulated'][key] / 1e3:.3f}"),
            (f"{device} by ({equation}) (kohm)",
             lambda m, key=key: f"{m['ron']['analytic'][key] / 1e3:.3f}"),
            (f"{device} error", lambda m, key=key: _percent(m["ron"]["error"][key])),
        ]
        for fraction in (0.05, 0.20):
            rows.append((f"{name.upper()} Vds/Id at {fraction * 100:g}% of VDD (kohm)",
                         lambda m, name=name, fraction=fraction:
                         f"{chord(m['holding'][name], name, fraction * vdd) / 1e3:.3f}"))
    return lines + _table(models, rows)


def overshoot_lines(models):
    first = models[CELLS[0]]
    cgd = first["cgd"]
    wave = first["waveform"]
    reference = wave["reference_load_fF"]
    smallest = min(wave["held_out_loads_fF"])
    lines = ["", "## Section IV, Cgd and the overshoot of (17) to (22)", "",
             "Cgd is the zero-ramp intercept of the charge that the clamped drain draws over gate "
             "ramps of " + " and ".join(f"{value:g}" for value in cgd["ramps_ps"]) + " ps, over "
             "the swing. The drain is held at 0 V with the gate falling, for the rising output, and "
             f"at VDD with the gate rising, for the falling one. The .ac figure is the mean of Im(I)/ω at {cgd['ac_points']} gate "
             f"biases over the swing, at {cgd['ac_frequency_Hz'] / 1e9:g} GHz.", "",
             f"The stage is driven by a {wave['edge_ps']:g} ps input edge, and (17) and (18) count "
             "from the end of the edge. Here we depart from (19) as printed. Its "
             "k = Cout/(Cout + CL + Cgd) makes the output's jump follow a fitted Cout, and no "
             "single Cout follows the simulated peaks from the training loads to the smallest "
             "held-out load once Cgd is large. The input edge shares its charge between Cgd and "
             "the whole output node before either device moves it, so we take (17) and (18) with "
             "k = Cgd/(Cgd + Cx + CL), b = 1/(R (Cgd + Cx + CL)) and a at its limit above b. The "
             "peak of (21) and (22) is then k·VDD, and (20) places it at the end of the edge. The "
             "paper takes a, b and k by intuition and curve fitting, and (17), (18) and (20) to "
             "(22) are used as printed.", "",
             "R is the driving device's resistance over the half swing at full gate, the integral "
             "of dV/Id from VDD/2 to VDD over ln 2, read from its holding table (the NMOS for the "
             "falling output, the PMOS for the rising one). It sets b alone and moves no peak. Cx "
             "is the one fitted figure of each edge, fitted to the simulated peaks at the training "
             "loads (" + ", ".join(f"{v:g}" for v in wave["training_loads_fF"]) + " fF) only, and "
             "is given as it comes out. It stands for whatever else the step's charge meets at "
             "the output: the drain junctions, which add to it, and any gate-drain charge that the "
             "fast edge couples beyond the Cgd of the ramps, which takes from it. A negative Cx "
             "says that the second outweighs the first.", "",
             "Rout and Cout of (19) as printed are fitted as before, Cout to the simulated peaks "
             "and Rout to the simulated outputs at the training loads, and are reported beside "
             "the derived form. The held-out loads are the Liberty grid's ("
             + ", ".join(f"{v:g}" for v in wave["held_out_loads_fF"]) + " fF). A peak error is "
             "(model − simulated) in % of VDD, and its bound is "
             f"{wave['limit_pct_vdd']:g}%.", ""]
    rows = [("Cgd, drain at 0 V (fF)", lambda m: _ff(m["cgd"]["low"]["intercept_fF"])),
            ("Cgd by .ac, drain at 0 V (fF)", lambda m: _ff(m["cgd"]["low"]["ac_fF"])),
            ("Cgd, drain at VDD (fF)", lambda m: _ff(m["cgd"]["high"]["intercept_fF"])),
            ("Cgd by .ac, drain at VDD (fF)", lambda m: _ff(m["cgd"]["high"]["ac_fF"]))]
    for edge in ("fall", "rise"):
        rows += [
            (f"Cx, {edge} (fF)", lambda m, e=edge: f"{m['waveform'][e]['cx_fF']:+.4f}"),
            (f"R, {edge} (kohm)", lambda m, e=edge: _kohm(m["waveform"][e]["r_ohm"])),
            (f"k at {reference:g} fF, {edge}", lambda m, e=edge: f"{m['waveform'][e]['k']:.4f}"),
            (f"b at {reference:g} fF, {edge} (1/ps)",
             lambda m, e=edge: f"{m['waveform'][e]['b_per_ps']:.4f}"),
            (f"Rout of (19) as printed, {edge} (kohm)",
             lambda m, e=edge: _kohm(m["waveform"][e]["printed"]["rout_ohm"])),
            (f"Cout of (19) as printed, {edge} (fF)",
             lambda m, e=edge: _ff(m["waveform"][e]["printed"]["cout_fF"])),
            (f"a, b and k of (19) as printed at {reference:g} fF, {edge} (1/ps)",
             lambda m, e=edge: "{a_per_ps:.3f}, {b_per_ps:.4f}, {k:.4f}".format(
                 **m["waveform"][e]["printed"])),
            (f"simulated peak at {smallest:g} fF, {edge} (% of VDD)",
             lambda m, e=edge: f"{_held_out(m, e, smallest)['simulated_pct_vdd']:.2f}"),
            (f"derived peak at {smallest:g} fF, {edge} (% of VDD)",
             lambda m, e=edge: f"{_held_out(m, e, smallest)['model_pct_vdd']:.2f}"),
            (f"peak of (19) as printed at {smallest:g} fF, {edge} (% of VDD)",
             lambda m, e=edge: f"{_held_out(m, e, smallest, 'printed')['model_pct_vdd']:.2f}")]
    lines += _table(models, rows)

    loads = wave["held_out_loads_fF"]
    lines += ["", "### Held-out peak errors", "",
              "Every error in % of VDD, by cell, output edge and form, with the run whose step "
              "simulation and fit it compares. The time error is that of (20), in ps.", "",
              "| cell | edge | form | " + " | ".join(f"{load:g} fF" for load in loads)
              + " | worst | time error | run |",
              "|---|---|---|" + "---:|" * (len(loads) + 2) + "---|"]
    for cell in CELLS:
        model = models[cell]
        for edge in ("fall", "rise"):
            for form, entry in (("derived", model["waveform"][edge]),
                                ("(19) as printed", model["waveform"][edge]["printed"])):
                errors = {row["load_fF"]: row["error_pct_vdd"] for row in entry["held_out"]}
                worst = entry["held_out_worst"]
                lines.append(f"| {cell.removesuffix(SUFFIX)} | {edge} | {form} | "
                             + " | ".join(f"{errors[load]:+.2f}" for load in loads)
                             + f" | {worst['error_pct_vdd']:+.2f} at {worst['load_fF']:g} fF | "
                             f"{worst['time_error_ps']:+.3f} | {model['run_id']} |")
    return lines


def _held_out(model, edge, load, form=None):
    entry = model["waveform"][edge]
    for row in (entry[form] if form else entry)["held_out"]:
        if row["load_fF"] == load:
            return row
    raise ReportError(f"{model['cell']}: no held-out row at {load:g} fF")


def chord(table, name, voltage, tolerance=1e-6):
    """V/I of a holding table at one of its own voltage points."""
    _, volts, amps = DEVICES[name]
    for value, current in zip(table[volts], table[amps]):
        if abs(value - voltage) <= tolerance:
            return value / current
    raise ReportError(f"holding table has no point at {voltage:g} V")


def _a(value):
    return "none" if value is None else f"{value:.4g}"


def _size(value, k):
    return f"{value * 100:.2f}% at k = {k:.3g}"


def _span(table):
    values = [value for row in table for value in row]
    return f"{min(values) / 1e3:.2f} to {max(values) / 1e3:.2f}"


def write_report(folder, report):
    models = read_models(folder)
    try:
        text = report_text(models, folder, report)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ReportError(f"{folder}: a model lacks a figure the report needs ({error!r})") from None
    except ReportError as error:
        raise ReportError(f"{folder}: {error}") from None
    report = Path(report)
    scratch = report.with_name(f".{report.name}.tmp")
    try:
        scratch.write_text(text)
        scratch.replace(report)
    finally:
        scratch.unlink(missing_ok=True)
    return text


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {COMMAND} MODELS_FOLDER REPORT")
    try:
        write_report(sys.argv[1], sys.argv[2])
    except (ReportError, OSError) as error:
        sys.exit(f"tocsin.stage.paper_tables: {error}")
