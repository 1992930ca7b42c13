import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tocsin.kit import CELLS
from tocsin.stage import paper_tables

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
                                    "two runs", "sizing missing", "sizing without a run",
                                    "holding point missing"])
def test_bad_model_fails(tmp_path, damage):
    folder = copy_models(tmp_path)
    path = folder / f"{CELLS[2]}.json"
    if damage == "sizing missing":
        (folder / "sizing.json").unlink()
    elif damage == "sizing without a run":
        sizing = json.loads((folder / "sizing.json").read_text())
        del sizing["run_id"]
        (folder / "sizing.json").write_text(json.dumps(sizing))
    elif damage == "holding point missing":
        model = json.loads(path.read_text())
        table = model["holding"]["nmos"]
        index = table["vds_V"].index(0.035)
        del table["vds_V"][index], table["id_A"][index]
        path.write_text(json.dumps(model))
    elif damage == "missing":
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
    run = subprocess.run([sys.executable, "-m", "tocsin.stage.paper_tables", str(tmp_path / "none"),
                          str(tmp_path / "report.md")], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1
    assert run.stderr.startswith(f"tocsin.stage.paper_tables: {tmp_path / 'none' / 'alpha.json'}: ")


@pytest.mark.parametrize("table", [[[3e3, 1e3], [2e3, 4e3]], [[4e3, 2e3], [1e3, 3e3]]])
def test_span_picks_least_and_greatest_in_either_order(table):
    assert paper_tables._span(table) == "1.00 to 4.00"


def test_table_vi_error_is_analytic_over_simulated(tmp_path):
    folder = copy_models(tmp_path)
    for cell in CELLS:
        path = folder / f"{cell}.json"
        model = json.loads(path.read_text())
        ron = model["ron"]
        ron["simulated"]["ron_n_ohm"], ron["analytic"]["ron_n_ohm"] = 2000.0, 2200.0
        ron["error"]["ron_n_ohm"] = 2200.0 / 2000.0 - 1
        path.write_text(json.dumps(model))
    text = paper_tables.write_report(folder, tmp_path / "report.md")
    table = text.split("## Table VI")[1]
    assert f"| RON_N simulated (kohm) | {' | '.join(['2.000'] * len(CELLS))} |" in table
    assert f"| RON_N error | {' | '.join(['+10.0%'] * len(CELLS))} |" in table


def test_report_errors_match_the_model_figures():
    text = REPORT.read_text()
    model = json.loads((MODELS / f"{CELLS[0]}.json").read_text())
    for which in ("n", "p"):
        key = f"ron_{which}_ohm"
        error = model["ron"]["analytic"][key] / model["ron"]["simulated"][key] - 1
        assert abs(error - model["ron"]["error"][key]) < 1e-5
    sizing = json.loads((MODELS / "sizing.json").read_text())
    for law, fit in sizing["laws"].items():
        assert f"{fit['average'] * 100:.2f}%" in text.split("## Table V")[1].split("###")[0]


@pytest.mark.parametrize("amps", [[-1e-3, 0.0, 2e-3, 5e-3], [-2e-3, 0.0, 1e-3, 3e-3]])
def test_chord_reads_its_own_point(amps):
    table = {"id_A": amps, "vds_V": [-0.1, 0.0, 0.1, 0.2]}
    assert paper_tables.chord(table, "nmos", 0.2) == pytest.approx(0.2 / amps[3])
    assert paper_tables.chord(table, "nmos", 0.1) == pytest.approx(0.1 / amps[2])
    with pytest.raises(paper_tables.ReportError, match="no point at 0.15 V"):
        paper_tables.chord(table, "nmos", 0.15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_v_names_the_k_of_each_extreme(tmp_path, order):
    folder = copy_models(tmp_path)
    sizing = json.loads((folder / "sizing.json").read_text())
    fit = sizing["laws"]["10"]
    values = [(0.03, 2.0), (0.12, 5.0)]
    least, greatest = values[order[0]], values[order[1]]
    if least[0] > greatest[0]:
        least, greatest = greatest, least
    fit.update(min=least[0], min_at_k=least[1], max=greatest[0], max_at_k=greatest[1])
    (folder / "sizing.json").write_text(json.dumps(sizing))
    text = paper_tables.write_report(folder, tmp_path / "report.md")
    table = text.split("## Table V")[1].split("###")[0]
    assert "| min error | 3.00% at k = 2 |" in table
    assert "| max error | 12.00% at k = 5 |" in table


def test_section_iv_rows_come_from_each_model(tmp_path):
    folder = copy_models(tmp_path)
    for index, cell in enumerate(CELLS):
        path = folder / f"{cell}.json"
        model = json.loads(path.read_text())
        model["cgd"]["low"]["intercept_fF"] = 0.1 + index / 100
        model["cgd"]["high"]["ac_fF"] = 0.2 + index / 100
        model["waveform"]["fall"]["cx_fF"] = -0.05 + index / 100
        for form, offset in ((model["waveform"]["rise"], 5.0), (model["waveform"]["rise"]["printed"], 9.0)):
            for row in form["held_out"]:
                if row["load_fF"] == 0.72:
                    row["model_pct_vdd"] = offset + index
        model["waveform"]["rise"]["held_out_worst"]["error_pct_vdd"] = -3.5 + index
        model["waveform"]["fall"]["printed"]["held_out_worst"]["error_pct_vdd"] = 4.5 - index
        path.write_text(json.dumps(model))
    text = paper_tables.write_report(folder, tmp_path / "report.md")
    table = text.split("## Section IV")[1]
    count = len(CELLS)
    assert "| Cgd, drain at 0 V (fF) | " + " | ".join(
        f"{0.1 + index / 100:.4f}" for index in range(count)) + " |" in table
    assert "| Cgd by .ac, drain at VDD (fF) | " + " | ".join(
        f"{0.2 + index / 100:.4f}" for index in range(count)) + " |" in table
    assert "| Cx, fall (fF) | " + " | ".join(
        f"{-0.05 + index / 100:+.4f}" for index in range(count)) + " |" in table
    assert "| derived peak at 0.72 fF, rise (% of VDD) | " + " | ".join(
        f"{5.0 + index:.2f}" for index in range(count)) + " |" in table
    assert "| peak of (19) as printed at 0.72 fF, rise (% of VDD) | " + " | ".join(
        f"{9.0 + index:.2f}" for index in range(count)) + " |" in table
    run = json.loads((folder / f"{CELLS[0]}.json").read_text())["run_id"]
    for index, cell in enumerate(CELLS):
        short = cell.removesuffix(paper_tables.SUFFIX)
        derived = re.search(rf"^\| {short} \| rise \| derived \|.*$", table, re.MULTILINE).group(0)
        printed = re.search(rf"^\| {short} \| fall \| \(19\) as printed \|.*$", table,
                            re.MULTILINE).group(0)
        assert f"| {-3.5 + index:+.2f} at " in derived and derived.endswith(f"| {run} |")
        assert f"| {4.5 - index:+.2f} at " in printed and printed.endswith(f"| {run} |")


def test_section_iv_needs_the_smallest_held_out_load(tmp_path):
    folder = copy_models(tmp_path)
    path = folder / f"{CELLS[0]}.json"
    model = json.loads(path.read_text())
    model["waveform"]["fall"]["held_out"] = [row for row in model["waveform"]["fall"]["held_out"]
                                             if row["load_fF"] != 0.72]
    path.write_text(json.dumps(model))
    with pytest.raises(paper_tables.ReportError, match="no held-out row at 0.72 fF"):
        paper_tables.write_report(folder, tmp_path / "report.md")
