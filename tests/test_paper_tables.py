import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tocsin import paper_tables
from tocsin.kit import CELLS

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "models" / "tt"
REPORT = ROOT / "reports" / "paper-tables.tt.md"


def copy_models(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    return folder


def test_committed_report_is_regenerated_from_the_committed_models(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    written = tmp_path / "report.md"
    text = paper_tables.write_report("models/tt", written)

    # the command line the report names is the one that made it
    assert text.replace(str(written), "reports/paper-tables.tt.md") == REPORT.read_text()


def test_report_names_the_run():
    run = json.loads((MODELS / f"{CELLS[0]}.json").read_text())["run_id"]
    assert f"run {run}" in REPORT.read_text()


def test_implied_rout_against_a_hand_calculation():
    model = {"delay_check": {"load_fF": 2.0, "fall": {"simulated_ps": 7.0},
                             "rise": {"simulated_ps": 9.0}},
             "cout": {"tpd_self_fall_ps": 1.0, "tpd_self_rise_ps": 2.0}}
    # (7 - 1) ps over ln 2 times 2 fF, and (9 - 2) ps for the rising edge
    assert paper_tables.implied_rout(model, "fall") == pytest.approx(6e-12 / (math.log(2) * 2e-15))
    assert paper_tables.implied_rout(model, "rise") == pytest.approx(7e-12 / (math.log(2) * 2e-15))


def test_table_iv_sign_follows_the_paper(tmp_path):
    folder = copy_models(tmp_path)
    for cell in CELLS:
        path = folder / f"{cell}.json"
        model = json.loads(path.read_text())
        model["rout"]["simulated"]["rnmos_ohm"] = 11000.0
        model["rout"]["analytic"]["rnmos_ohm"] = 10000.0
        model["rout"]["simulated"]["rpmos_ohm"] = 10000.0
        model["rout"]["analytic"]["rpmos_ohm"] = 11000.0
        path.write_text(json.dumps(model))
    text = paper_tables.write_report(folder, tmp_path / "report.md")
    table = text.split("## Table IV")[1].split("##")[0]
    assert f"| RNMOS | {' | '.join(['+9.1%'] * len(CELLS))} |" in table
    assert f"| RPMOS | {' | '.join(['-10.0%'] * len(CELLS))} |" in table


@pytest.mark.parametrize("damage", ["missing", "garbled", "not an object", "figure missing",
                                    "two runs"])
def test_bad_model_fails(tmp_path, damage):
    folder = copy_models(tmp_path)
    path = folder / f"{CELLS[2]}.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    elif damage == "not an object":
        path.write_text("[1, 2]\n")
    else:
        model = json.loads(path.read_text())
        if damage == "figure missing":
            del model["cout"]["fall_fF"]
        else:
            model["run_id"] = "20990101T000000Z-00000000"
        path.write_text(json.dumps(model))
    report = tmp_path / "report.md"

    with pytest.raises(paper_tables.ReportError, match=str(folder)):
        paper_tables.write_report(folder, report)
    assert not report.exists()


def test_command_line_error_is_one_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "tocsin.paper_tables", str(tmp_path / "none"),
                          str(tmp_path / "report.md")], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1
    assert run.stderr.startswith(f"tocsin.paper_tables: {tmp_path / 'none' / 'alpha.json'}: ")


@pytest.mark.parametrize("table", [[[3e3, 1e3], [2e3, 4e3]], [[4e3, 2e3], [1e3, 3e3]]])
def test_span_picks_least_and_greatest_in_either_order(table):
    assert paper_tables._span(table) == "1.00 to 4.00"
