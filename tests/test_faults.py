import re
import shutil
from pathlib import Path

import pytest

from test_grid_point import run_with_fault

ROOT = Path(__file__).resolve().parent.parent
ALPHA_MODEL = ROOT / "models" / "tt" / "alpha.json"

SIZING_SELECTION = ["-k", "not fault_caught", "tests/test_sizing.py"]
BUFFER_SELECTION = ["-m", "not spice", "-k", "not fault_caught", "tests/test_buffer.py"]
SIZING_TESTS = {f"tests/test_sizing.py::{name}" for name in (
    "test_inverter_rout_hand_calculation", "test_sizing_model_hand_calculation",
    "test_probes_against_independent_reading")}
BUFFER_TESTS = {"tests/test_buffer.py::test_buffer_model_hand_calculation"}
# the sizing runs read the decks of test_sizing.py's probe_runs from the session's cache
SIZING_MARKS = [pytest.mark.spice, pytest.mark.xdist_group("probe_runs")]

# Misses each patch must give. The synthetic figures follow from the hand calculations in
# test_sizing.py and test_buffer.py with the bug worked in:
#   polarity pair: RPMOS reads RNMOS, 14940 ohm / k, and (10) fits Rout0 = 14940 ohm
#   NMOS Vth: the window opens at u = 0.31, RNMOS = 1.345 x 12000 / k = 8070 ohm at k = 2
#   Cin difference: (0.6 - 0.7) / 2 / 12130.08 = -0.00412199 fF
#   chain scale: 3.5e-12 x 5e11 = 1.75
# The INVx2 misses come from ngspice, so only the figures that miss are named.
FAULTS = [
    pytest.param("sizing_polarity_pair.patch", SIZING_SELECTION, SIZING_TESTS,
                 ["rpmos_ohm: 7470, hand calculation 13450", "(10) rout0_ohm: 14940, hand calculation 20920"],
                 ["rpmos_ohm", "rbuffer_ohm"], marks=SIZING_MARKS, id="polarity_pair"),
    pytest.param("sizing_nmos_vth.patch", SIZING_SELECTION, SIZING_TESTS,
                 ["rnmos_ohm: 8070, hand calculation 7470", "vth_n_V: 0.21, hand calculation 0.35"],
                 ["rnmos_ohm", "rbuffer_ohm", "rnmos table"], marks=SIZING_MARKS, id="nmos_vth"),
    pytest.param("buffer_cin_difference.patch", BUFFER_SELECTION, BUFFER_TESTS,
                 ["cin.buffer_fF: -0.00412199, hand calculation 0.0535858"], None, id="cin_difference"),
    pytest.param("buffer_tpd_chain_scale.patch", BUFFER_SELECTION, BUFFER_TESTS,
                 ["cin.tpd_chain_rise_ps: 1.75, hand calculation 3.5"], None, id="tpd_chain_scale"),
]
MESSAGE = re.compile(r"^E\s+AssertionError: (.*)$", re.MULTILINE)
READING_MISS = re.compile(r"^(\w+(?: table)?):")


@pytest.mark.parametrize("patch, selection, tests, synthetic, reading", FAULTS)
def test_fault_caught(tmp_path, patch, selection, tests, synthetic, reading):
    # the copy holds no models folder, so the alpha-power fit is put in ahead of it
    fit = tmp_path / "copy" / "models" / "tt" / "alpha.json"
    fit.parent.mkdir(parents=True)
    shutil.copy(ALPHA_MODEL, fit)

    failed, output = run_with_fault(patch, selection, tmp_path)
    assert failed == tests, output[-3000:]
    raised = re.findall(r"^\S+\.py:\d+: (\w+)$", output, re.MULTILINE)
    assert raised == ["AssertionError"] * len(tests), output[-3000:]

    messages = MESSAGE.findall(output)
    for message in messages:
        print(message)
    misses = [miss for message in messages for miss in message.split("; ")]
    for miss in synthetic:
        assert miss in misses, output[-3000:]
    if reading:
        independent = [message for message in messages if "independent" in message]
        assert len(independent) == 1, output[-3000:]
        names = [READING_MISS.match(miss).group(1) for miss in independent[0].split("; ")]
        assert names == reading, independent
