import json
import sys
from pathlib import Path

from tocsin.buffer import LN2
from tocsin.kit import CELLS

COMMAND = "python -m tocsin.paper_tables"
SUFFIX = "_ASAP7_75t_R"


class ReportError(RuntimeError):
    """A model the report needs is missing or cannot be read."""


def read_models(folder):
    folder = Path(folder)
    models = {}
    for name in ["alpha"] + list(CELLS):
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
        f"device fit is `{folder}/alpha.json` (run {alpha.get('run_id')}).",
        "",
        "We apply Sections II and III of *New Approach to VLSI Buffer Modeling, Considering "
        "Overshooting Effect* to the output stage of each cell, an inverter of the kit's "
        f"nmos_rvt and pmos_rvt (L = {first['stage']['length_m'] * 1e9:g} nm) with the stage's "
        f"fin counts, at {corner['vdd_V']:.2f} V and {corner['temp_C']:g} C. Every figure is "
        "from that run. The tables are reported, never pass marks.",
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
    return "\n".join(lines) + "\n"


def _span(table):
    values = [value for row in table for value in row]
    return f"{min(values) / 1e3:.2f} to {max(values) / 1e3:.2f}"


def write_report(folder, report):
    models = read_models(folder)
    try:
        text = report_text(models, folder, report)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ReportError(f"{folder}: a model lacks a figure the report needs ({error!r})") from None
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
        sys.exit(f"tocsin.paper_tables: {error}")
