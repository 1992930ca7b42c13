import json
import math
from pathlib import Path

import numpy as np

from tocsin.spice import Deck, render, spice_number

DEVICES = {"nmos_rvt": "n", "pmos_rvt": "p"}
NFIN = 1
LENGTH_M = 20e-9

# SWEEPS
STEP_V = 0.01
MIN_STEPS = 10
OUTPUT_GATE_FRACTIONS = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)     # of VDD
TRANSFER_DRAIN_FRACTIONS = (0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0)  # of VDD
FAMILIES = ("output", "transfer")
COLUMNS = 4                                  # swept source, |Vgs|, |Vds|, |Id|
VOLTAGE_TOLERANCE_V = 1e-6
REVERSE_FRACTION = 1e-3                      # of the largest current

# POINT SELECTION
VTH_START_V = 0.25
THRESHOLD_MARGIN_V = 0.1
LINEAR_FRACTION = 0.25
PASSES = 2
MIN_SATURATION_POINTS = 20
MIN_LINEAR_POINTS = 10

# STARTING VALUES AND BOUNDS
ALPHA_START = 1.3
LAMBDA_START_PER_V = 0.1
ALPHA_BOUNDS = (0.5, 3.0)
LAMBDA_BOUNDS_PER_V = (-1.0, 5.0)
BOUND_FRACTION = 1e-6                        # of the bound range, closer counts as on it

KEYS = {
    "vth": "vth_V",
    "alpha": "alpha",
    "ks": "ks_A_per_V_alpha",
    "kl": "kl_A_per_V_1_plus_half_alpha",
    "lambda": "lambda_per_V",
}


class DeviceFitError(RuntimeError):
    """A sweep that cannot be read or a fit of equation (1) that does not hold."""


# DECKS
def sweep_plan(vdd):
    steps = round(vdd / STEP_V)
    if abs(steps * STEP_V - vdd) > VOLTAGE_TOLERANCE_V:
        raise DeviceFitError(f"VDD {vdd:g} V is not a whole number of {STEP_V:g} V steps")
    if steps < MIN_STEPS:
        raise DeviceFitError(f"VDD {vdd:g} V spans {steps} steps, fewer than {MIN_STEPS}")
    return {
        "step_V": STEP_V,
        "points_per_sweep": steps + 1,
        "output_vgs_V": [round(fraction * vdd, 6) for fraction in OUTPUT_GATE_FRACTIONS],
        "transfer_vds_V": [round(fraction * vdd, 6) for fraction in TRANSFER_DRAIN_FRACTIONS],
    }


def selection_rules():
    return {
        "excluded": f"Vgs - Vth <= {THRESHOLD_MARGIN_V:g} V",
        "saturation": "Vds >= Vgs - Vth",
        "linear": f"0 < Vds <= {LINEAR_FRACTION:g} (Vgs - Vth)",
        "vth": f"{VTH_START_V:g} V in the first pass, then the previous pass's fit",
        "passes": PASSES,
        "min_saturation_points": MIN_SATURATION_POINTS,
        "min_linear_points": MIN_LINEAR_POINTS,
    }


def iv_decks(kit, corner):
    plan = sweep_plan(corner.vdd)
    decks = []
    for model, polarity in DEVICES.items():
        sign = 1 if polarity == "n" else -1
        text = render("device_iv.sp", model=model, corner=corner.name, models=corner.models,
                      vdd=spice_number(corner.vdd), temp=f"{corner.temp:g}", sign=sign,
                      current_sign=-sign,
                      output_gates=" ".join(spice_number(sign * v) for v in plan["output_vgs_V"]),
                      transfer_drains=" ".join(spice_number(sign * v)
                                               for v in plan["transfer_vds_V"]),
                      stop=spice_number(sign * corner.vdd), step=spice_number(sign * STEP_V),
                      length=spice_number(LENGTH_M), nfin=NFIN)
        decks.append(Deck(f"{corner.name}/device_iv/{model}", text, includes=(corner.models,),
                          vectors=FAMILIES))
    return decks


# SWEEP CHECKS
def read_sweeps(sweeps, vdd):
    """Gate voltage, drain voltage and drain current magnitudes of both families."""
    plan = sweep_plan(vdd)
    curves = {"output": len(plan["output_vgs_V"]), "transfer": len(plan["transfer_vds_V"])}
    blocks = []
    for family in FAMILIES:
        if family not in sweeps:
            raise DeviceFitError(f"sweep {family} is missing")
        try:
            rows = np.asarray(sweeps[family], dtype=float)
        except (TypeError, ValueError) as error:
            raise DeviceFitError(f"sweep {family} is not a table of numbers ({error})") from error
        if rows.ndim != 2 or rows.shape[0] == 0:
            raise DeviceFitError(f"sweep {family} is empty or not a table")
        if rows.shape[1] != COLUMNS:
            raise DeviceFitError(f"sweep {family} has {rows.shape[1]} columns, not {COLUMNS}")
        expected = curves[family] * plan["points_per_sweep"]
        if rows.shape[0] != expected:
            raise DeviceFitError(f"sweep {family} has {rows.shape[0]} rows, not {expected}")
        if not np.all(np.isfinite(rows)):
            raise DeviceFitError(f"sweep {family} holds a value that is not finite")
        blocks.append(rows[:, 1:])
    table = np.vstack(blocks)
    vgs, vds, current = table.T

    for name, values in (("Vgs", vgs), ("Vds", vds)):
        if values.min() < -VOLTAGE_TOLERANCE_V or values.max() > vdd + VOLTAGE_TOLERANCE_V:
            raise DeviceFitError(f"{name} runs from {values.min():g} to {values.max():g} V, "
                                 f"outside 0 to {vdd:g} V")
    largest = current.max()
    if largest <= 0 or current.min() < -REVERSE_FRACTION * largest:
        raise DeviceFitError(f"drain current runs from {current.min():g} to {largest:g} A, "
                             "not one direction")
    return vgs, vds, current


# EQUATION (1)
def alpha_current(params, vgs, vds):
    """Drain current magnitude of equation (1); zero at and below threshold."""
    vth = params[KEYS["vth"]]
    alpha = params[KEYS["alpha"]]
    ks = params[KEYS["ks"]]
    kl = params[KEYS["kl"]]
    lam = params[KEYS["lambda"]]
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    overdrive = np.clip(vgs - vth, 0.0, None)
    vdsat = ks / kl * overdrive ** (alpha / 2)
    saturation = ks * overdrive ** alpha * (1 + lam * vds)
    linear = kl * overdrive ** (alpha / 2) * vds
    current = np.where(vgs > vth, np.where(vds >= vdsat, saturation, linear), 0.0)
    return current if current.ndim else float(current)


ABORTED = "stopped at its function evaluation limit"


def _check_result(result, what):
    if not result.success:
        # lmfit 1.3's leastsq reports a stop at max_nfev as "Tolerance seems to be too small",
        # so the abort flag names the reason instead
        reason = ABORTED if result.aborted else result.message
        raise DeviceFitError(f"{what} fit did not converge: {reason}")
    for parameter in result.params.values():
        value = parameter.value
        if not math.isfinite(value):
            raise DeviceFitError(f"{what} fit gave {parameter.name} = {value}")
        span = parameter.max - parameter.min
        for bound in (parameter.min, parameter.max):
            if not math.isfinite(bound):
                continue
            scale = span if math.isfinite(span) else max(abs(value), abs(bound))
            if abs(value - bound) <= BOUND_FRACTION * scale:
                raise DeviceFitError(f"{what} fit stopped with {parameter.name} on its bound "
                                     f"{bound:g}")


def _lmfit():
    # lmfit takes about 2.5 s to import, so it is loaded by the fit alone and not by every
    # command and bench that reads this module
    import lmfit

    return lmfit


def _minimize(residual, params, what):
    fitter = _lmfit().Minimizer(residual, params)
    try:
        result = fitter.minimize(method="leastsq")
    except ValueError as error:
        # lmfit raises ValueError on a residual that is not finite. After a stop at max_nfev
        # it evaluates the residual once more at its last stored values, and those have given
        # an infinite residual, so the abort flag is read here as well.
        if getattr(getattr(fitter, "result", None), "aborted", False):
            raise DeviceFitError(f"{what} fit did not converge: {ABORTED}") from error
        raise DeviceFitError(f"{what} fit gave a residual that is not finite") from error
    _check_result(result, what)
    return result


def _fit_saturation(vgs, vds, current, vdd):
    params = _lmfit().Parameters()
    params.add("vth", value=VTH_START_V, min=0.0, max=vdd)
    params.add("alpha", value=ALPHA_START, min=ALPHA_BOUNDS[0], max=ALPHA_BOUNDS[1])
    top = np.argmax(current)
    params.add("ks", value=current[top] / (vgs[top] - VTH_START_V) ** ALPHA_START, min=0.0)
    params.add("lam", value=LAMBDA_START_PER_V, min=LAMBDA_BOUNDS_PER_V[0],
               max=LAMBDA_BOUNDS_PER_V[1])

    def residual(params):
        values = params.valuesdict()
        overdrive = np.clip(vgs - values["vth"], 0.0, None)
        model = values["ks"] * overdrive ** values["alpha"] * (1 + values["lam"] * vds)
        return model / current - 1

    return _minimize(residual, params, "saturation").params.valuesdict()


def _fit_linear(vgs, vds, current, vth, alpha):
    slope = (vgs - vth) ** (alpha / 2) * vds
    params = _lmfit().Parameters()
    params.add("kl", value=float(np.median(current / slope)), min=0.0)

    def residual(params):
        return params["kl"].value * slope / current - 1

    return _minimize(residual, params, "linear").params["kl"].value


def _errors(params, vgs, vds, current):
    relative = alpha_current(params, vgs, vds) / current - 1
    return {"rms_relative": float(np.sqrt(np.mean(relative ** 2))),
            "max_relative": float(np.max(np.abs(relative)))}


# FIT
def fit_points(vgs, vds, current, vdd, polarity):
    """Fit equation (1) to points given as magnitudes."""
    if polarity not in ("n", "p"):
        raise DeviceFitError(f"polarity {polarity!r} is neither 'n' nor 'p'")
    vgs, vds, current = (np.asarray(values, dtype=float).ravel() for values in (vgs, vds, current))
    if not vgs.size == vds.size == current.size:
        raise DeviceFitError(f"{vgs.size} Vgs, {vds.size} Vds and {current.size} current values")

    # The split uses Vgs - Vth rather than the continuity Vdsat of equation (1), because on
    # the kit's devices that Vdsat lies well below the knee and pulls unsaturated points in.
    vth = VTH_START_V
    for _ in range(PASSES):
        overdrive = vgs - vth
        on = overdrive > THRESHOLD_MARGIN_V
        saturation = on & (vds >= overdrive)
        linear = on & (vds > 0) & (vds <= LINEAR_FRACTION * overdrive)
        if saturation.sum() < MIN_SATURATION_POINTS:
            raise DeviceFitError(f"{saturation.sum()} saturation points, fewer than "
                                 f"{MIN_SATURATION_POINTS}")
        if linear.sum() < MIN_LINEAR_POINTS:
            raise DeviceFitError(f"{linear.sum()} linear points, fewer than {MIN_LINEAR_POINTS}")
        used = saturation | linear
        if np.any(current[used] <= 0):
            raise DeviceFitError("a drain current above threshold is not positive")

        fitted = _fit_saturation(vgs[saturation], vds[saturation], current[saturation], vdd)
        kl = _fit_linear(vgs[linear], vds[linear], current[linear], fitted["vth"],
                         fitted["alpha"])
        vth = fitted["vth"]

    params = {KEYS["vth"]: fitted["vth"], KEYS["alpha"]: fitted["alpha"],
              KEYS["ks"]: fitted["ks"], KEYS["kl"]: kl, KEYS["lambda"]: fitted["lam"]}
    top = max(vdd - params[KEYS["vth"]], 0.0)
    return {
        **params,
        "polarity": polarity,
        "vdsat_at_vdd_V": params[KEYS["ks"]] / kl * top ** (params[KEYS["alpha"]] / 2),
        "points": {"saturation": int(saturation.sum()), "linear": int(linear.sum()),
                   "total": int(vgs.size)},
        "residuals": {
            "saturation": _errors(params, vgs[saturation], vds[saturation], current[saturation]),
            "linear": _errors(params, vgs[linear], vds[linear], current[linear]),
        },
    }


def fit_device(sweeps, vdd, polarity):
    vgs, vds, current = read_sweeps(sweeps, vdd)
    return fit_points(vgs, vds, current, vdd, polarity)


def fit_corner(runner, kit, corner, run_id):
    decks = iv_decks(kit, corner)
    results = runner.run(decks, label=f"{corner.name} device sweeps")
    versions = {result["version"] for result in results}
    if len(versions) != 1:
        raise DeviceFitError(f"device sweeps ran on ngspice versions {sorted(versions)}")

    devices = {}
    for (model, polarity), deck, result in zip(DEVICES.items(), decks, results):
        try:
            devices[model] = fit_device(result["vectors"], corner.vdd, polarity)
        except DeviceFitError as error:
            raise DeviceFitError(f"{deck.path}: {error}") from error
    return {
        "corner": {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                   "models": corner.models.name},
        "devices": devices,
        "nfin": NFIN,
        "length_m": LENGTH_M,
        "sweeps": sweep_plan(corner.vdd),
        "selection": selection_rules(),
        "ngspice": versions.pop(),
        "decks": [deck.name for deck in decks],
        "run_id": run_id,
    }


# OUTPUT
def _rounded(value):
    if isinstance(value, dict):
        return {str(key): _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            raise DeviceFitError(f"value {value} cannot be written")
        return float(f"{float(value):.6g}")
    return value


def alpha_text(model):
    return json.dumps(_rounded(model), sort_keys=True, indent=2) + "\n"


# REBUILT SAMPLE
REBUILT_FRACTION = 0.01


def compare_alpha(committed, built, fraction=REBUILT_FRACTION):
    """Parameters of a rebuilt alpha.json that lie more than a fraction from the committed ones."""
    models = []
    for path in (committed, built):
        path = Path(path)
        try:
            models.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise DeviceFitError(f"{path}: cannot read the model ({error})") from error
    misses = []
    for model in DEVICES:
        for key in KEYS.values():
            try:
                old = float(models[0]["devices"][model][key])
                new = float(models[1]["devices"][model][key])
            except (KeyError, TypeError, ValueError):
                raise DeviceFitError(f"{model} {key} is missing from {committed} or {built}")
            if abs(new - old) > fraction * abs(old):
                misses.append(f"{model} {key}: committed {old:g}, rebuilt {new:g}")
    return misses


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4 or sys.argv[1] != "compare":
        sys.exit("usage: python -m tocsin.stage.device compare COMMITTED BUILT")
    try:
        found = compare_alpha(sys.argv[2], sys.argv[3])
    except DeviceFitError as error:
        sys.exit(f"tocsin.stage.device: {error}")
    if found:
        sys.exit("rebuilt device fit differs by more than 1%:\n  " + "\n  ".join(found))
    print(f"{sys.argv[3]} holds every parameter within 1% of {sys.argv[2]}")
