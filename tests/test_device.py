import json
import math
from types import SimpleNamespace

import lmfit
import numpy as np
import pytest

from tocsin.spice import Runner
from tocsin.stage import device
from tocsin.stage.device import (FAMILIES, KEYS, MIN_LINEAR_POINTS, MIN_SATURATION_POINTS,
                                 MIN_STEPS, STEP_V, DeviceFitError, _check_result, _errors,
                                 alpha_current, alpha_text, fit_corner, fit_device, fit_points,
                                 iv_decks, read_sweeps, sweep_plan)

VDD = 0.7

NMOS_LIKE = {KEYS["vth"]: 0.33, KEYS["alpha"]: 1.19, KEYS["ks"]: 9.5e-5, KEYS["kl"]: 3.0e-4,
             KEYS["lambda"]: 0.40}
PMOS_LIKE = {KEYS["vth"]: 0.31, KEYS["alpha"]: 1.42, KEYS["ks"]: 7.9e-5, KEYS["kl"]: 2.26e-4,
             KEYS["lambda"]: 0.78}


def synthetic_sweeps(params, vdd):
    plan = sweep_plan(vdd)
    sweep = np.linspace(0.0, vdd, plan["points_per_sweep"])
    output = [[v, gate, v, alpha_current(params, gate, v)]
              for gate in plan["output_vgs_V"] for v in sweep]
    transfer = [[v, v, drain, alpha_current(params, v, drain)]
                for drain in plan["transfer_vds_V"] for v in sweep]
    return {"output": output, "transfer": transfer}


def limit_points(saturation, linear, params=NMOS_LIKE):
    vgs = np.concatenate([np.linspace(0.5, 0.7, saturation), np.linspace(0.5, 0.7, linear)])
    vds = np.concatenate([np.where(np.arange(saturation) % 2, 0.7, 0.6),
                          0.01 + 0.01 * (np.arange(linear) % 4)])
    return vgs, vds, alpha_current(params, vgs, vds)


# SYNTHETIC FITS
@pytest.mark.parametrize("params, polarity", [(NMOS_LIKE, "n"), (PMOS_LIKE, "p")])
def test_recovers_known_parameters(params, polarity):
    fitted = fit_device(synthetic_sweeps(params, VDD), VDD, polarity)

    for key, value in params.items():
        assert fitted[key] == pytest.approx(value, rel=0.01, abs=0), key
    assert fitted["polarity"] == polarity
    assert fitted["residuals"]["saturation"]["max_relative"] < 1e-3
    assert fitted["residuals"]["linear"]["max_relative"] < 1e-3


def test_saturation_point_limit():
    with pytest.raises(DeviceFitError, match="saturation points"):
        fit_points(*limit_points(MIN_SATURATION_POINTS - 1, 40), VDD, "n")
    fitted = fit_points(*limit_points(MIN_SATURATION_POINTS, 40), VDD, "n")
    assert fitted["points"]["saturation"] == MIN_SATURATION_POINTS


def test_linear_point_limit():
    with pytest.raises(DeviceFitError, match="linear points"):
        fit_points(*limit_points(40, MIN_LINEAR_POINTS - 1), VDD, "n")
    fitted = fit_points(*limit_points(40, MIN_LINEAR_POINTS), VDD, "n")
    assert fitted["points"]["linear"] == MIN_LINEAR_POINTS


def test_unknown_polarity():
    with pytest.raises(DeviceFitError, match="polarity"):
        fit_points(*limit_points(40, 40), VDD, "x")


# SWEEP CHECKS
def _drop_family(sweeps):
    del sweeps["transfer"]


def _empty(sweeps):
    sweeps["output"] = []


def _nan(sweeps):
    sweeps["output"][100][3] = float("nan")


def _three_columns(sweeps):
    sweeps["transfer"] = [row[:3] for row in sweeps["transfer"]]


def _ragged(sweeps):
    sweeps["output"][5] = sweeps["output"][5][:2]


def _short(sweeps):
    sweeps["output"] = sweeps["output"][:-1]


def _reversed_current(sweeps):
    for row in sweeps["output"]:
        row[3] = -row[3]


def _overrange(sweeps):
    sweeps["transfer"][0][1] = 2 * VDD


@pytest.mark.parametrize("garble, message", [
    (_drop_family, "missing"), (_empty, "empty"), (_nan, "not finite"), (_three_columns, "columns"),
    (_ragged, "table of numbers"), (_short, "rows"), (_reversed_current, "direction"),
    (_overrange, "outside"),
])
def test_garbled_sweep_fails(garble, message):
    sweeps = synthetic_sweeps(NMOS_LIKE, VDD)
    garble(sweeps)
    with pytest.raises(DeviceFitError, match=message):
        fit_device(sweeps, VDD, "n")


@pytest.mark.parametrize("fraction, fails", [(1.01e-3, True), (0.99e-3, False)])
def test_reverse_current_limit(fraction, fails):
    sweeps = synthetic_sweeps(NMOS_LIKE, VDD)
    largest = max(row[3] for family in FAMILIES for row in sweeps[family])
    assert sweeps["transfer"][0][1:] == [0.0, 0.035, 0.0]
    sweeps["transfer"][0][3] = -fraction * largest
    if fails:
        with pytest.raises(DeviceFitError, match="not one direction"):
            read_sweeps(sweeps, VDD)
    else:
        current = read_sweeps(sweeps, VDD)[2]
        assert current.min() == -fraction * largest and current.max() == largest


# The output family's first curve runs Vds from 0 to VDD at the lowest gate voltage, and
# the transfer family's first curve runs Vgs from 0 to VDD at the lowest drain voltage.
@pytest.mark.parametrize("offset_V, fails", [(1.01e-6, True), (0.99e-6, False)])
@pytest.mark.parametrize("family, column, name, end", [
    ("transfer", 1, "Vgs", 0), ("transfer", 1, "Vgs", VDD),
    ("output", 2, "Vds", 0), ("output", 2, "Vds", VDD),
])
def test_voltage_range_limit(family, column, name, end, offset_V, fails):
    sweeps = synthetic_sweeps(NMOS_LIKE, VDD)
    row = 0 if end == 0 else sweep_plan(VDD)["points_per_sweep"] - 1
    assert sweeps[family][row][column] == pytest.approx(end, abs=1e-12)
    value = -offset_V if end == 0 else VDD + offset_V
    sweeps[family][row][column] = value
    if fails:
        with pytest.raises(DeviceFitError, match=f"{name} runs from .* outside 0 to 0.7 V"):
            read_sweeps(sweeps, VDD)
    else:
        index = {"Vgs": 0, "Vds": 1}[name]
        assert value in read_sweeps(sweeps, VDD)[index]


@pytest.mark.parametrize("offset_V, fails", [(1.01e-6, True), (-1.01e-6, True),
                                              (0.99e-6, False), (-0.99e-6, False)])
def test_vdd_step_tolerance(offset_V, fails):
    if fails:
        with pytest.raises(DeviceFitError, match="whole number of 0.01 V steps"):
            sweep_plan(VDD + offset_V)
    else:
        assert sweep_plan(VDD + offset_V)["points_per_sweep"] == 71


def test_vdd_step_grid():
    with pytest.raises(DeviceFitError, match="whole number"):
        sweep_plan(0.705)
    with pytest.raises(DeviceFitError, match="fewer than"):
        sweep_plan((MIN_STEPS - 1) * STEP_V)
    assert sweep_plan(MIN_STEPS * STEP_V)["points_per_sweep"] == MIN_STEPS + 1
    assert sweep_plan(0.5)["transfer_vds_V"][0] == 0.025


# EQUATION (1)
def test_alpha_current_regions():
    params = NMOS_LIKE
    vth = params[KEYS["vth"]]
    assert alpha_current(params, vth, VDD) == 0.0
    assert alpha_current(params, vth - 0.1, VDD) == 0.0

    overdrive = VDD - vth
    vdsat = params[KEYS["ks"]] / params[KEYS["kl"]] * overdrive ** (params[KEYS["alpha"]] / 2)
    linear = alpha_current(params, VDD, vdsat / 2)
    assert linear == pytest.approx(params[KEYS["kl"]] * overdrive ** (params[KEYS["alpha"]] / 2)
                                   * vdsat / 2)
    saturation = alpha_current(params, VDD, VDD)
    assert saturation == pytest.approx(params[KEYS["ks"]] * overdrive ** params[KEYS["alpha"]]
                                       * (1 + params[KEYS["lambda"]] * VDD))

    grid = alpha_current(params, np.array([[0.2], [0.7]]), np.array([0.05, 0.7]))
    assert grid.shape == (2, 2)
    assert grid[0].tolist() == [0.0, 0.0]
    assert grid[1, 1] == pytest.approx(saturation)


def test_largest_error_either_order():
    params = {**NMOS_LIKE, KEYS["lambda"]: 0.0}
    vgs = np.array([0.7, 0.7])
    vds = np.array([0.7, 0.7])
    exact = alpha_current(params, vgs, vds)
    for errors in ([0.05, -0.10], [-0.10, 0.05]):
        current = exact / (1 + np.array(errors))
        assert _errors(params, vgs, vds, current)["max_relative"] == pytest.approx(0.10)


# Hand calculation with Vgs - Vth = 0.343 V = 0.7 ** 3 V and alpha = 4/3:
#   (Vgs - Vth) ** alpha = 0.7 ** 4 = 0.2401, (Vgs - Vth) ** (alpha / 2) = 0.7 ** 2 = 0.49
#   Vdsat = ks / kl * 0.49 = 0.5 * 0.49 = 0.245 V
#   saturation, Vds 0.6 V: 1e-4 * 0.2401 * (1 + 0.5 * 0.6) = 3.1213e-5 A
#   linear, Vds 0.1 V: 2e-4 * 0.49 * 0.1 = 9.8e-6 A
#   Vds 0.244 V, linear: 2e-4 * 0.49 * 0.244 = 2.3912e-5 A (saturation would give 2.6939e-5)
#   Vds 0.246 V, saturation: 1e-4 * 0.2401 * 1.123 = 2.696323e-5 A (linear would give 2.4108e-5)
HAND = {KEYS["vth"]: 0.3, KEYS["alpha"]: 4 / 3, KEYS["ks"]: 1e-4, KEYS["kl"]: 2e-4,
        KEYS["lambda"]: 0.5}


@pytest.mark.parametrize("vds, expected", [(0.6, 3.1213e-5), (0.1, 9.8e-6), (0.244, 2.3912e-5),
                                           (0.246, 2.696323e-5)],
                         ids=["saturation", "linear", "below_vdsat", "above_vdsat"])
def test_alpha_current_hand_calculation(vds, expected):
    assert alpha_current(HAND, 0.643, vds) == pytest.approx(expected, rel=1e-9, abs=0)


# FIT RESULT CHECKS
def _result(parameter, success=True, aborted=False, message="Fit succeeded."):
    return SimpleNamespace(success=success, aborted=aborted, message=message,
                           params={parameter.name: parameter})


def _parameter(value, low, high):
    parameter = lmfit.Parameter("alpha", value=value, min=low, max=high)
    assert parameter.value == value
    return parameter


# alpha spans 2.5, so a value within 2.5e-6 of a bound is on it
@pytest.mark.parametrize("value, bound", [(3.0 - 0.99e-6 * 2.5, "3"), (0.5 + 0.99e-6 * 2.5, "0.5")])
def test_value_on_bound_fails(value, bound):
    with pytest.raises(DeviceFitError, match=f"test fit stopped with alpha on its bound {bound}$"):
        _check_result(_result(_parameter(value, 0.5, 3.0)), "test")


@pytest.mark.parametrize("value", [3.0 - 1.01e-6 * 2.5, 0.5 + 1.01e-6 * 2.5])
def test_value_inside_bounds_passes(value):
    _check_result(_result(_parameter(value, 0.5, 3.0)), "test")


def test_one_sided_bound():
    with pytest.raises(DeviceFitError, match="on its bound 0$"):
        _check_result(_result(_parameter(0.0, 0.0, math.inf)), "test")
    _check_result(_result(_parameter(1e-4, 0.0, math.inf)), "test")


def test_value_not_finite_fails():
    parameter = SimpleNamespace(name="alpha", value=math.nan, min=0.5, max=3.0)
    with pytest.raises(DeviceFitError, match="test fit gave alpha = nan"):
        _check_result(_result(parameter), "test")


def test_unsuccessful_fit_gives_message():
    result = _result(_parameter(1.3, 0.5, 3.0), success=False, message="planted message")
    with pytest.raises(DeviceFitError, match="test fit did not converge: planted message$"):
        _check_result(result, "test")


# FITS THAT FAIL
@pytest.mark.parametrize("params, message", [
    ({**NMOS_LIKE, KEYS["alpha"]: 3.2}, "saturation fit stopped with alpha on its bound 3$"),
    ({**NMOS_LIKE, KEYS["lambda"]: 5.5}, "saturation fit stopped with lam on its bound 5$"),
    ({**NMOS_LIKE, KEYS["lambda"]: -1.2}, "saturation fit stopped with lam on its bound -1$"),
])
def test_fit_stops_on_bound(params, message):
    with pytest.raises(DeviceFitError, match=message):
        fit_device(synthetic_sweeps(params, VDD), VDD, "n")


@pytest.mark.parametrize("key, value", [("alpha", 2.9), ("lambda", 4.9)])
def test_fit_inside_bound(key, value):
    fitted = fit_device(synthetic_sweeps({**NMOS_LIKE, KEYS[key]: value}, VDD), VDD, "n")
    assert fitted[KEYS[key]] == pytest.approx(value, rel=0.01, abs=0)


def _minimizer(parameter, limit=None, infinite_after=None, infinite_after_abort=False,
               planted_message=None):
    """lmfit's Minimizer, changed only for the fit that holds this parameter."""

    class Minimizer(lmfit.Minimizer):
        def __init__(self, residual, params, **options):
            self.changed = parameter in params
            calls = []

            def counted(params):
                calls.append(None)
                values = residual(params)
                if infinite_after is not None and len(calls) > infinite_after:
                    return values * math.inf
                if infinite_after_abort and self.result.aborted:
                    return values * math.inf
                return values

            if self.changed and limit is not None:
                options["max_nfev"] = limit
            super().__init__(counted if self.changed else residual, params, **options)

        def minimize(self, **options):
            result = super().minimize(**options)
            if self.changed and planted_message is not None:
                result.success = False
                result.message = planted_message
            return result

    return Minimizer


# lmfit counts 26 evaluations for the saturation fit and 3 for the linear fit on these points,
# so limits of 10 and 2 stop each before it converges.
@pytest.mark.parametrize("what, parameter, limit", [("saturation", "vth", 10), ("linear", "kl", 2)])
def test_fit_at_evaluation_limit(monkeypatch, what, parameter, limit):
    monkeypatch.setattr(lmfit, "Minimizer", _minimizer(parameter, limit=limit))
    with pytest.raises(DeviceFitError, match=f"^{what} fit did not converge: stopped at its "
                                             "function evaluation limit$"):
        fit_device(synthetic_sweeps(NMOS_LIKE, VDD), VDD, "n")


# After a stop at max_nfev lmfit evaluates the residual once more, here made infinite, so
# lmfit raises ValueError in place of returning its result.
@pytest.mark.parametrize("what, parameter, limit", [("saturation", "vth", 10), ("linear", "kl", 2)])
def test_fit_at_evaluation_limit_then_infinite(monkeypatch, what, parameter, limit):
    monkeypatch.setattr(lmfit, "Minimizer",
                        _minimizer(parameter, limit=limit, infinite_after_abort=True))
    with pytest.raises(DeviceFitError, match=f"^{what} fit did not converge: stopped at its "
                                             "function evaluation limit$") as error:
        fit_device(synthetic_sweeps(NMOS_LIKE, VDD), VDD, "n")
    assert isinstance(error.value.__cause__, ValueError)


@pytest.mark.parametrize("what, parameter", [("saturation", "vth"), ("linear", "kl")])
def test_fit_with_infinite_residual(monkeypatch, what, parameter):
    monkeypatch.setattr(lmfit, "Minimizer", _minimizer(parameter, infinite_after=3))
    with pytest.raises(DeviceFitError, match=f"^{what} fit gave a residual that is not finite$") \
            as error:
        fit_device(synthetic_sweeps(NMOS_LIKE, VDD), VDD, "n")
    assert isinstance(error.value.__cause__, ValueError)


@pytest.mark.parametrize("what, parameter", [("saturation", "vth"), ("linear", "kl")])
def test_fit_reported_unsuccessful(monkeypatch, what, parameter):
    monkeypatch.setattr(lmfit, "Minimizer",
                        _minimizer(parameter, planted_message="planted message"))
    with pytest.raises(DeviceFitError, match=f"^{what} fit did not converge: planted message$"):
        fit_device(synthetic_sweeps(NMOS_LIKE, VDD), VDD, "n")


# OUTPUT
def test_alpha_text():
    text = alpha_text({"b": 1.23456789e-5, "a": [0.1234567, 3], "c": {"z": 2.0}})
    assert json.loads(text) == {"a": [0.123457, 3], "b": 1.23457e-5, "c": {"z": 2.0}}
    assert text.index('"a"') < text.index('"b"') < text.index('"c"')
    with pytest.raises(DeviceFitError):
        alpha_text({"a": float("nan")})


# SIMULATED DEVICES
@pytest.mark.spice
def test_fit_against_simulation(kit, tt_corner, tmp_path, spice_share):
    runner = Runner(build=tmp_path, osdi=kit.osdi, jobs=min(3, spice_share), progress=False)
    decks = iv_decks(kit, tt_corner)
    results = runner.run(decks)
    assert runner.ran == len(decks)
    model = fit_corner(runner, kit, tt_corner, run_id="pytest")

    assert model["run_id"] == "pytest"
    assert model["decks"] == [deck.name for deck in decks]
    assert model["corner"] == {"name": "tt", "vdd_V": 0.7, "temp_C": 25.0,
                               "models": tt_corner.models.name}
    assert runner.hits == len(decks)

    vdd = tt_corner.vdd
    for (device, params), result in zip(model["devices"].items(), results):
        vgs, vds, current = read_sweeps(result["vectors"], vdd)
        for drain in (vdd, 0.05):
            index = np.flatnonzero(np.isclose(vgs, vdd) & np.isclose(vds, drain))[0]
            fitted = alpha_current(params, vdd, drain)
            assert fitted == pytest.approx(current[index], rel=0.15, abs=0), (device, drain)
        assert params["points"]["saturation"] >= MIN_SATURATION_POINTS


# REBUILT SAMPLE
def _model_file(path, scale=1.0, drop=None):
    devices = {}
    for model in ("nmos_rvt", "pmos_rvt"):
        values = {"vth_V": 0.33, "alpha": 1.2, "ks_A_per_V_alpha": 9.5e-5,
                  "kl_A_per_V_1_plus_half_alpha": 3.0e-4, "lambda_per_V": 0.4}
        devices[model] = values
    devices["pmos_rvt"]["alpha"] *= scale
    if drop:
        del devices["nmos_rvt"][drop]
    path.write_text(json.dumps({"devices": devices}))
    return path


@pytest.mark.parametrize("scale, misses", [(1.0, 0), (1.009, 0), (1.011, 1), (0.989, 1)])
def test_compare_alpha_limit(tmp_path, scale, misses):
    committed = _model_file(tmp_path / "committed.json")
    built = _model_file(tmp_path / "built.json", scale=scale)
    assert len(device.compare_alpha(committed, built)) == misses


def test_compare_alpha_missing_parameter(tmp_path):
    committed = _model_file(tmp_path / "committed.json")
    built = _model_file(tmp_path / "built.json", drop="lambda_per_V")
    with pytest.raises(device.DeviceFitError):
        device.compare_alpha(committed, built)


def test_compare_alpha_garbled_file(tmp_path):
    committed = _model_file(tmp_path / "committed.json")
    built = tmp_path / "built.json"
    built.write_text("{not json")
    with pytest.raises(device.DeviceFitError):
        device.compare_alpha(committed, built)
