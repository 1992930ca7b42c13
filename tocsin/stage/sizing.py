import math

import numpy as np
from scipy.optimize import brentq, least_squares

from tocsin.kit import trace_output_stage, write_probed_netlist
from tocsin.stage import buffer

# the kit's inverters, 1 to 39 fins; each is simulated with the .sp parasitics
INVERTERS = tuple(f"INV{size}_ASAP7_75t_R" for size in
                  ("xp33", "xp67", "x1", "x2", "x3", "x4", "x5", "x6", "x8", "x11", "x13"))

LAWS = {
    "10": "Rout0 / k",
    "12": "Rout0 / (k + a sqrt(k))",
    "13": "Rout0 / sqrt(k^2 + a k)",
    "14": "Rout0 / k * exp(a k)",
}
FIT_TOLERANCE = 1e-12
MIN_POINTS = 3
BRACKET_FRACTION = 1e-4                      # of 1 + |a|, each side of the least-squares a
ROOT_TOLERANCE = 1e-15                       # on a
ROOT_ITERATIONS = 200


class SizingError(RuntimeError):
    """Inverter Rout that cannot be read, or a sizing law that cannot be fitted."""


# LAWS
def law_value(law, k, rout0, a=0.0):
    """Rout of a buffer k times the minimum by (10), (12), (13) or (14)."""
    k = np.asarray(k, dtype=float)
    if law == "10":
        return rout0 / k
    if law == "12":
        return rout0 / (k + a * np.sqrt(k))
    if law == "13":
        return rout0 / np.sqrt(k ** 2 + a * k)
    if law == "14":
        return rout0 / k * np.exp(a * k)
    raise SizingError(f"no sizing law ({law}); laws: {', '.join(LAWS)}")


def a_floor(law, ks):
    """Least a that keeps the law's denominator positive at every k."""
    smallest = min(ks)
    return {"12": -math.sqrt(smallest), "13": -smallest}.get(law, -np.inf)


def law_slope(law, k, a):
    """d/da of the law at Rout0 = 1."""
    k = np.asarray(k, dtype=float)
    value = law_value(law, k, 1.0, a)
    if law == "12":
        return -np.sqrt(k) * value ** 2
    if law == "13":
        return -k / 2 * value ** 3
    if law == "14":
        return k * value
    raise SizingError(f"law ({law}) has no a")


def profile(law, ks, routs, a):
    """Least-squares Rout0 at a, and a sum with the sign of the cost's slope in a there.

    With Rout0 at its best for each a, that slope is Rout0 times the sum.
    """
    shape = law_value(law, ks, 1.0, a) / routs
    rout0 = np.sum(shape) / np.sum(shape ** 2)
    return rout0, np.sum((rout0 * shape - 1) * law_slope(law, ks, a) / routs)


def fit_law(law, ks, routs):
    """Rout0 and a of one law, least squares on the relative error at each k."""
    ks = np.asarray(ks, dtype=float)
    routs = np.asarray(routs, dtype=float)
    if ks.shape != routs.shape or ks.size < MIN_POINTS:
        raise SizingError(f"law ({law}) needs {MIN_POINTS} or more k with one Rout each, "
                          f"got {ks.size} k and {routs.size} Rout")
    if not (np.all(np.isfinite(ks)) and np.all(np.isfinite(routs))
            and np.all(ks > 0) and np.all(routs > 0)):
        raise SizingError(f"law ({law}): every k and Rout must be a positive number")

    # sorted, so that every sum over the points runs in one order whatever order they came in
    order = np.lexsort((routs, ks))
    ks, routs = ks[order], routs[order]
    start = float(np.median(routs * ks))
    if law == "10":
        # the least-squares Rout0 of a relative residual has a closed form
        ratio = 1 / (ks * routs)
        return {"rout0_ohm": float(np.sum(ratio) / np.sum(ratio ** 2)), "a": None}

    def residual(parameters):
        return law_value(law, ks, parameters[0] * start, parameters[1]) / routs - 1

    floor = a_floor(law, ks)
    lower = [1e-6, floor * (1 - 1e-9) if np.isfinite(floor) else -np.inf]
    result = least_squares(residual, [1.0, 0.0], bounds=(lower, [np.inf, np.inf]),
                           xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE, gtol=FIT_TOLERANCE)
    if not result.success:
        raise SizingError(f"law ({law}) fit did not converge: {result.message}")

    # least_squares stops where its cost no longer falls measurably. On the kit's inverters
    # that place moved the errors by up to 5e-9 for one Rout changed by one ulp, or for the
    # points in another order, so the a where the cost's slope changes sign is found to
    # ROOT_TOLERANCE from its answer.
    a = float(result.x[1])
    width = BRACKET_FRACTION * (1 + abs(a))
    low, high = max(a - width, (a + floor) / 2), a + width

    def slope(value):
        return profile(law, ks, routs, value)[1]

    if not slope(low) < 0 < slope(high):
        raise SizingError(f"law ({law}) has no least cost within {width:.3g} of a = {a:.6g} "
                          f"(least a {floor:.6g})")
    a, found = brentq(slope, low, high, xtol=ROOT_TOLERANCE, rtol=4 * np.finfo(float).eps,
                      maxiter=ROOT_ITERATIONS, full_output=True, disp=False)
    if not found.converged:
        raise SizingError(f"law ({law}) least cost not found in {ROOT_ITERATIONS} steps: "
                          f"{found.flag}")
    return {"rout0_ohm": float(profile(law, ks, routs, a)[0]), "a": float(a)}


def errors(law, fit, ks, routs):
    """(law - simulated) / simulated at each k."""
    predicted = law_value(law, ks, fit["rout0_ohm"], fit["a"] or 0.0)
    return [float(value) for value in np.asarray(predicted) / np.asarray(routs, dtype=float) - 1]


def error_summary(signed, ks):
    """Least, greatest and mean magnitude of the errors, with the k of each extreme."""
    if not signed or len(signed) != len(ks):
        raise SizingError(f"{len(signed)} errors for {len(ks)} k")
    if not all(_number(value) for value in signed):
        raise SizingError(f"errors {signed} are not all finite numbers")
    sizes = [abs(value) for value in signed]
    least = min(range(len(sizes)), key=sizes.__getitem__)
    greatest = max(range(len(sizes)), key=sizes.__getitem__)
    return {"min": sizes[least], "min_at_k": ks[least], "max": sizes[greatest],
            "max_at_k": ks[greatest], "average": sum(sizes) / len(sizes)}


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def best_law(figures, figure="average error"):
    """The law with the least figure; on equal figures the first in the paper's order."""
    if not figures:
        raise SizingError("no law to choose from")
    for law, value in figures.items():
        if law not in LAWS:
            raise SizingError(f"no sizing law ({law}); laws: {', '.join(LAWS)}")
        if not _number(value):
            raise SizingError(f"law ({law}) has no {figure}")
    return min((law for law in LAWS if law in figures), key=lambda law: figures[law])


# DECKS
def sizing_decks(kit, corner, folder):
    """One ramp deck per kit inverter, with its .sp parasitics and drain probes."""
    decks = []
    for cell in INVERTERS:
        netlist = write_probed_netlist(kit, cell, folder)
        stage = trace_output_stage(kit.cdl_netlist, cell)
        decks.append((stage, buffer.ramp_deck(corner, stage, netlist=netlist)))
    return decks


# MODEL
def thresholds(alpha_model):
    return {"rnmos": alpha_model["devices"]["nmos_rvt"]["vth_V"],
            "rpmos": alpha_model["devices"]["pmos_rvt"]["vth_V"]}


def inverter_rout(stage, corner, alpha_model, deck, result):
    vth = thresholds(alpha_model)
    points = buffer.read_ramp(result, deck.path, corner.vdd, vth)
    rnmos, rpmos = (float(np.mean(points[which])) for which in ("rnmos", "rpmos"))
    return {"cell": stage.cell, "nfin_n": stage.nfin_n, "nfin_p": stage.nfin_p, "k": stage.k,
            "rnmos_ohm": rnmos, "rpmos_ohm": rpmos,
            "rbuffer_ohm": buffer.buffer_rout(rnmos, rpmos)["fall"],
            "rnmos_by_ramp_and_load_ohm": points["rnmos"],
            "rpmos_by_ramp_and_load_ohm": points["rpmos"]}


def sizing_model(corner, alpha_model, decks, results, run_id):
    """Rout of every inverter and the four laws fitted to it, the inverters by k."""
    if len(decks) != len(results):
        raise SizingError(f"{len(results)} results for {len(decks)} inverter decks")
    runs = sorted(((stage, deck, result) for (stage, deck), result in zip(decks, results)),
                  key=lambda run: run[0].k)
    decks = [(stage, deck) for stage, deck, _ in runs]
    inverters = [inverter_rout(stage, corner, alpha_model, deck, result)
                 for stage, deck, result in runs]
    ks = [row["k"] for row in inverters]
    if len(set(ks)) != len(ks):
        raise SizingError(f"inverters share a k: {ks}")
    routs = [row["rbuffer_ohm"] for row in inverters]
    vth = thresholds(alpha_model)
    laws = {}
    for law, formula in LAWS.items():
        fit = fit_law(law, ks, routs)
        signed = errors(law, fit, ks, routs)
        laws[law] = {"formula": formula, **fit, "error_by_k": signed,
                     **error_summary(signed, ks)}
    versions = {result["version"] for result in results}
    if len(versions) != 1:
        raise SizingError(f"inverter decks ran on ngspice versions {sorted(versions)}")
    return {
        "corner": {"name": corner.name, "vdd_V": corner.vdd, "temp_C": corner.temp,
                   "models": corner.models.name},
        "ramp": {"input_ramp_ps": list(buffer.RAMP_TIMES_PS), "loads_fF": list(buffer.LOADS_FF),
                 "epsilon_fraction": buffer.EPSILON_FRACTION, "vth_n_V": vth["rnmos"],
                 "vth_p_V": vth["rpmos"]},
        "inverters": inverters,
        "laws": laws,
        "best_law": best_law({law: laws[law]["average"] for law in laws}),
        "decks": [deck.name for _, deck in decks],
        "ngspice": versions.pop(),
        "run_id": run_id,
    }


def stage_sizing(sizing, stage_model):
    """Each law's Rout at the stage's k against the stage's simulated Rout."""
    try:
        k = stage_model["stage"]["k"]
        simulated = stage_model["rout"]["simulated"]["fall_ohm"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"buffer model lacks {error}") from None
    if not (_number(k) and _number(simulated) and k > 0 and simulated > 0):
        raise SizingError(f"stage k {k!r} and simulated Rout {simulated!r} must be positive")
    found = {}
    for law, fit in sizing["laws"].items():
        value = float(law_value(law, k, fit["rout0_ohm"], fit["a"] or 0.0))
        found[law] = {"rout_ohm": value, "error": value / simulated - 1}
    return {"k": k, "simulated_ohm": simulated, "laws": found,
            "best_law": best_law({law: abs(row["error"]) for law, row in found.items()},
                                 "error at the stage")}
