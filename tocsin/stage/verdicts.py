import math

from tocsin.stage import waveform
from tocsin.xtalk import delay, glitch, nets, switch

KINDS = ("overshoot", "glitch", "switching")
# spec rows of each kind, and the bound of those judged as a figure over a bound
ROWS = {"overshoot": ("overshoot_peak",), "glitch": ("glitch_peak", "glitch_width"),
        "switching": ("xtalk_delay", "xtalk_delta", "pushout_sign", "speedup_sign")}
BOUNDS = {"overshoot_peak": waveform.OVERSHOOT_LIMIT_PCT_VDD,
          "glitch_peak": glitch.PEAK_LIMIT_PCT_VDD, "glitch_width": 1.0, "xtalk_delay": 1.0,
          "xtalk_delta": 1.0}
SIGNS = {"pushout_sign": "the least push-out", "speedup_sign": "the least speed-up"}
LISTS = {"overshoot": "loads", "glitch": "list", "switching": "list"}
NAMES = {"rise": "rising", "fall": "falling", "low": "held-low", "high": "held-high"}


class VerdictError(ValueError):
    """A model file whose verdicts entry is missing or cannot be read."""


# BUILDER
def failed(error):
    return {"passes": False, "error": str(error)}


def overshoot_verdict(rows):
    """overshoot_peak over the held-out loads of one output edge."""
    try:
        worst = waveform.worst(rows, "error_pct_vdd")
    except waveform.WaveformError as error:
        return failed(error)
    peak = worst["error_pct_vdd"]
    return {"passes": abs(peak) <= waveform.OVERSHOOT_LIMIT_PCT_VDD,
            "ratio": abs(peak) / waveform.OVERSHOOT_LIMIT_PCT_VDD,
            "figures": {"overshoot_peak": peak}, "at": f"{worst['load_fF']:g} fF"}


def glitch_verdict(rows):
    """glitch_peak and glitch_width of the table model's held-out rows of one held level."""
    try:
        peak = glitch.worst(rows, "peak_error_pct_vdd")
        width = glitch.worst(rows, "width_ratio")
    except glitch.XtalkError as error:
        return failed(error)
    error = peak["peak_error_pct_vdd"]
    ratios = [(abs(error) / glitch.PEAK_LIMIT_PCT_VDD, peak), (width["width_ratio"], width)]
    ratio, row = max(ratios, key=lambda pair: pair[0])
    return {"passes": abs(error) <= glitch.PEAK_LIMIT_PCT_VDD and width["width_ratio"] <= 1,
            "ratio": ratio, "figures": {"glitch_peak": error, "glitch_width": width["width_ratio"]},
            "at": row["point"].label}


def switching_verdict(entry, rows):
    """xtalk_delay, xtalk_delta, pushout_sign and speedup_sign of the table model's held-out
    rows of one output edge; entry is the edge's stage input in the model."""
    if "error" in entry:
        return failed(entry["error"])
    rows = [row for row in rows if row["point"] in nets.HELD_OUT]
    missing = [row for row in rows if "error" in row]
    if missing:
        return failed(f"{missing[0]['point'].label}: {missing[0]['error']}")
    try:
        found = switch.figures(rows)
        slowest = switch.worst_row(rows)
        worst = [(slowest["delay_ratio"], slowest, "quiet delay")]
        for kind, name in delay.KINDS.items():
            row = switch.worst_row(rows, kind)
            worst.append((row[kind]["ratio"], row, name))
    except switch.SwitchError as error:
        return failed(error)
    ratio, row, name = max(worst, key=lambda item: item[0])
    return {"passes": switch.passes_gates(found), "ratio": ratio,
            "figures": {"xtalk_delay": found["delay_err_ratio"],
                        "xtalk_delta": found["delta_err_ratio"],
                        "pushout_sign": found["pushout_least_ps"],
                        "speedup_sign": found["speedup_least_ps"]},
            "at": f"{row['point'].label}, {name}"}


def model_verdicts(model, glitch_rows=None, switching_rows=None, kinds=KINDS):
    """The model file's verdicts entry: each model edge of kinds judged by its own spec rows.

    glitch_rows are the table model's rows of the quiet victim and switching_rows maps each
    output edge to the table model's switching rows, both lists given whole. Only the held
    levels the cell's decks hold are judged, and the switching victim only on a cell that has
    one.
    """
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown:
        raise VerdictError(f"no model kind {unknown[0]!r}; kinds: {', '.join(KINDS)}")
    cell = model["cell"]
    found = {}
    if "overshoot" in kinds:
        found["overshoot"] = {edge: overshoot_verdict(model["waveform"][edge]["held_out"])
                              for edge in waveform.EDGES}
    if "glitch" in kinds:
        found["glitch"] = {held: glitch_verdict([row for row in glitch_rows
                                                 if row["held"] == held
                                                 and row["point"] in nets.HELD_OUT])
                           for held in glitch.HELD if held in glitch.HOLD_PINS[cell]}
    if "switching" in kinds and cell in delay.SWITCHING:
        found["switching"] = {edge: switching_verdict(model["switching"][edge],
                                                      switching_rows[edge])
                              for edge in switch.EDGES}
    return found


# READERS
def number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def verdict(model, kind, path, key):
    """One model edge's verdict, refused when it is missing or cannot be read."""
    if kind not in KINDS:
        raise VerdictError(f"{path}: no model kind {kind!r}; kinds: {', '.join(KINDS)}")
    value = model
    names = ("verdicts", kind, key)
    for depth, name in enumerate(names):
        if not isinstance(value, dict):
            where = ".".join(names[:depth]) or "the model"
            raise VerdictError(f"{path}: {where} is not an object")
        if name not in value:
            raise VerdictError(f"{path}: no key {'.'.join(names[:depth + 1])}")
        value = value[name]
    where = ".".join(names)
    if not isinstance(value, dict):
        raise VerdictError(f"{path}: {where} is not an object")
    passes = value.get("passes")
    if not isinstance(passes, bool):
        raise VerdictError(f"{path}: {where}.passes is {passes!r}, not true or false")
    if "error" in value:
        if passes or not isinstance(value["error"], str) or not value["error"]:
            raise VerdictError(f"{path}: {where} gives an error, so it must not pass and must "
                               "name its reason")
        return value

    ratio = value.get("ratio")
    if not number(ratio) or ratio < 0:
        raise VerdictError(f"{path}: {where}.ratio is {ratio!r}, not a finite number")
    figures = value.get("figures")
    if not isinstance(figures, dict):
        raise VerdictError(f"{path}: {where}.figures is not an object")
    for row in ROWS[kind]:
        if not number(figures.get(row)):
            raise VerdictError(f"{path}: {where}.figures.{row} is {figures.get(row)!r}, not a "
                               "finite number")
    if passes and (ratio > 1 or any(figures[row] < 0 for row in ROWS[kind] if row in SIGNS)):
        raise VerdictError(f"{path}: {where} passes, but its figures miss their bounds")
    return value


def expected_keys(model, kind, path):
    if kind == "overshoot":
        return tuple(waveform.EDGES)
    if kind == "switching":
        return switch.EDGES
    cell = model.get("cell") if isinstance(model, dict) else None
    if cell not in glitch.HOLD_PINS:
        raise VerdictError(f"{path}: cell {cell!r} has no held level to judge a glitch model on")
    return tuple(held for held in glitch.HELD if held in glitch.HOLD_PINS[cell])


def passing(model, kind, path, keys=None):
    """The edges or held levels of a model kind whose verdict passes, of keys or else of every
    one the kind judges; each must be in the file and readable."""
    keys = expected_keys(model, kind, path) if keys is None else keys
    return [key for key in keys if verdict(model, kind, path, key)["passes"]]


def miss(model, kind, path, key):
    """One phrase that names how a model edge's verdict misses."""
    found = verdict(model, kind, path, key)
    if found["passes"]:
        raise VerdictError(f"{path}: verdicts.{kind}.{key} passes, so it names no miss")
    what = f"its {NAMES.get(key, key)} {kind} model"
    held_out = f"its held-out {LISTS[kind]}"
    if "error" in found:
        return f"{what} has no figures on {held_out}: {found['error']}"

    figures = found["figures"]
    signs = [row for row in ROWS[kind] if row in SIGNS and figures[row] < 0]
    parts = []
    if found["ratio"] > 1 or not signs:
        judged = [row for row in ROWS[kind] if row in BOUNDS]
        row = max(judged, key=lambda row: abs(figures[row]) / BOUNDS[row])
        if row.endswith("_peak"):
            bound = f"{row} {figures[row]:+.2f}% of VDD, bound {BOUNDS[row]:g}%"
        else:
            bound = f"{row}, bound 1"
        parts.append(f"at ratio {found['ratio']:.2f} ({bound})")
    parts += [f"on {row}, {SIGNS[row]} {figures[row]:+.2f} ps (bound 0)" for row in signs]
    return f"{what} misses {held_out} {' and '.join(parts)}"
