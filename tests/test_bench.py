import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tocsin import bench
from tocsin.bench import (ENVIRONMENT, BenchError, buffer_bench, checked_stage, fitted_waveform,
                          main, netlist_stage, report, settings)
from tocsin.kit import CELLS, cell_netlist_lines, rewrite_for_osdi
from tocsin.stage import waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"
STAGE = CASES / "bench_stage.spice"
MODEL = ROOT / "models" / "tt" / f"{DFF}.json"
# the header signoff writes for its tt corner, $SIGNOFF_HEADER
HEADER = ("* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1 \n.temp 25\n"
          ".param vdd=0.7\n")


def environment(tmp_path, **changes):
    found = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path / "dir"),
             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
             "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "0.7",
             "SIGNOFF_TEMP": "25"}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


def replaced(tmp_path, old, new, source=STAGE, name="bench_stage.spice"):
    """A copy of a case with one text replaced, which must be there once."""
    text = source.read_text()
    assert text.count(old) == 1, old
    target = tmp_path / name
    target.write_text(text.replace(old, new))
    return target


# SETTINGS
def test_settings_read(tmp_path):
    found = settings(environment(tmp_path))
    assert found == {"corner": "tt", "folder": tmp_path / "dir",
                     "netlist": tmp_path / "cells.spice", "header": tmp_path / "header.spice",
                     "vdd": 0.7, "temp": 25.0}


@pytest.mark.parametrize("name", ENVIRONMENT)
@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_settings_missing_variable(tmp_path, name, value):
    with pytest.raises(BenchError, match=f"^{name} not set; the bench runs under signoff$"):
        settings(environment(tmp_path, **{name: value}))


def test_settings_name_every_missing_variable():
    with pytest.raises(BenchError) as caught:
        settings({})
    assert str(caught.value) == f"{', '.join(ENVIRONMENT)} not set; the bench runs under signoff"


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "0.7V"), ("SIGNOFF_VDD", "vdd"),
                                         ("SIGNOFF_TEMP", "25C")])
def test_settings_not_a_number(tmp_path, name, value):
    with pytest.raises(BenchError, match=f"{value!r}.* is not a number"):
        settings(environment(tmp_path, **{name: value}))


# NETLIST STAGE
def test_netlist_stage_sums_the_stage():
    # NM11 alone pulls down; NM23 (2 fins) and NM24 (1) pull up; NM12 joins QN but not a rail
    assert netlist_stage(STAGE, DFF, "QN") == (3, 3)


def test_netlist_stage_reads_only_its_cell():
    # the decoy cell has the same net names, 5/5 fins
    assert netlist_stage(STAGE, "DFFHQNx2_ASAP7_75t_R", "QN") == (5, 5)


@pytest.mark.parametrize("old, new, fins", [
    ("nfin=3 $x=0.989 $y=0.027", "nfin=4 $x=0.989 $y=0.027", (4, 3)),
    ("NM24 N_M24_d N_M24_g VDD VDD pmos_rvt l=2e-08 nfin=1",
     "NM24 N_M24_d N_M24_g VDD VDD pmos_rvt l=2e-08 nfin=2", (3, 4)),
    # the pass device NM12 moved onto the rail joins the stage
    ("NM12 N_M12_d N_M12_g N_M12_s VSS", "NM12 N_M12_d N_M12_g VSS VSS", (4, 3)),
])
def test_netlist_stage_follows_the_fins(tmp_path, old, new, fins):
    assert netlist_stage(replaced(tmp_path, old, new), DFF, "QN") == fins


@pytest.mark.parametrize("old, new", [
    ("NM11 N_M11_d N_M11_g VSS VSS nmos_rvt l=2e-08 nfin=3",
     "NM11 VSS N_M11_g N_M11_d VSS nmos_rvt l=2e-08 nfin=3"),
    ("NM24 N_M24_d N_M24_g VDD VDD pmos_rvt l=2e-08 nfin=1",
     "NM24 VDD N_M24_g N_M24_d VDD pmos_rvt l=2e-08 nfin=1"),
], ids=["nmos", "pmos"])
def test_netlist_stage_either_end_on_the_output(tmp_path, old, new):
    assert netlist_stage(replaced(tmp_path, old, new), DFF, "QN") == (3, 3)


@pytest.mark.parametrize("cell, output", [(DFF, "CLK"), (DFF, "Q"), ("DFFHQNx4_ASAP7_75t_R", "QN")])
def test_netlist_stage_no_network(cell, output):
    with pytest.raises(BenchError, match=f"no PM_{cell}%{output} instance in {cell}"):
        netlist_stage(STAGE, cell, output)


def test_netlist_stage_instance_removed(tmp_path):
    instance = f"x_PM_{DFF}%QN vss"
    path = replaced(tmp_path, instance, "* " + instance)
    with pytest.raises(BenchError, match=f"no PM_{DFF}%QN instance in {DFF}"):
        netlist_stage(path, DFF, "QN")


@pytest.mark.parametrize("old, new, device", [
    ("l=2e-08 nfin=3 $x=0.989", "l=2e-08 $x=0.989", "NM11"),                 # stage device
    ("l=2e-08 nfin=1 $x=0.827 $y=0.216", "l=2e-08 $x=0.827 $y=0.216", "NM22"),  # another one
    ("NM10 N_M10_d N_M10_g VSS VSS nmos_rvt l=2e-08 nfin=1 $x=0.827 $y=0.027",
     "NM10 N_M10_d N_M10_g nfin=1", "NM10"),                                  # too few fields
], ids=["stage_device", "other_device", "short_line"])
def test_netlist_stage_device_without_fins(tmp_path, old, new, device):
    path = replaced(tmp_path, old, new)
    with pytest.raises(BenchError, match=f"device line of {device} in {DFF} does not parse: "
                                         f"{device} "):
        netlist_stage(path, DFF, "QN")


PULLDOWN = ("NM11 N_M11_d N_M11_g VSS VSS nmos_rvt l=2e-08 nfin=3",
            "NM11 N_M11_d N_M11_g N_M11_s VSS nmos_rvt l=2e-08 nfin=3")
PULLUP_1 = ("NM23 N_M23_d N_M23_g VDD VDD pmos_rvt l=2e-08 nfin=2",
            "NM23 N_M23_d N_M23_g VSS VDD pmos_rvt l=2e-08 nfin=2")
PULLUP_2 = ("NM24 N_M24_d N_M24_g VDD VDD", "NM24 N_M24_d N_M24_g N_M24_s VDD")


@pytest.mark.parametrize("changes, fins", [
    ([PULLDOWN], None),
    ([PULLUP_1], (3, 1)),                     # NM24 alone still pulls up
    ([PULLUP_1, PULLUP_2], None),
], ids=["no_pulldown", "half_a_pullup", "no_pullup"])
def test_netlist_stage_not_on_the_rails(tmp_path, changes, fins):
    path = STAGE
    for index, (old, new) in enumerate(changes):
        path = replaced(tmp_path, old, new, source=path, name=f"bench_stage_{index}.spice")
    if fins:
        assert netlist_stage(path, DFF, "QN") == fins
        return
    with pytest.raises(BenchError, match=f"no inverting stage drives QN of {DFF} from its rails"):
        netlist_stage(path, DFF, "QN")


def test_netlist_stage_missing_file(tmp_path):
    with pytest.raises(BenchError, match="absent.spice: netlist not found"):
        netlist_stage(tmp_path / "absent.spice", DFF, "QN")


def join_continuations(lines):
    """SPICE continuation lines (+ ...) joined to the line they continue, as signoff gives them."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def signoff_netlist(kit, cell, path):
    """The kit's .sp of a cell in the form signoff gives in SIGNOFF_NETLIST."""
    lines = rewrite_for_osdi(join_continuations(cell_netlist_lines(kit.spice_netlist, cell)))
    path.write_text(f"* The cells of bench buffer\n* {cell}\n" + "\n".join(lines) + "\n")
    return path


def test_netlist_stage_of_the_kit(kit, tmp_path):
    assert netlist_stage(signoff_netlist(kit, DFF, tmp_path / "cells.spice"), DFF, "QN") == (3, 3)


# The kit's .sp and tocsin's own build/netlist copy break long lines with "+", and the instance of
# PM_<cell>%<pin> ends on a continuation line
def test_netlist_stage_continuation_lines(kit, tmp_path):
    lines = rewrite_for_osdi(cell_netlist_lines(kit.spice_netlist, DFF))
    assert any(line.startswith("+") and line.split()[-1] == f"PM_{DFF}%QN" for line in lines)
    path = tmp_path / "kit.sp"
    path.write_text("\n".join(lines) + "\n")
    assert netlist_stage(path, DFF, "QN") == (3, 3)


# CHECKED STAGE
def test_checked_stage_equal_fins(kit):
    stage = checked_stage(kit, STAGE, DFF)
    assert (stage.cell, stage.output, stage.nfin_n, stage.nfin_p) == (DFF, "QN", 3, 3)


@pytest.mark.parametrize("old, new, found", [
    ("nfin=3 $x=0.989 $y=0.027", "nfin=2 $x=0.989 $y=0.027", "2/3"),
    ("nfin=1 $x=1.043 $y=0.162", "nfin=3 $x=1.043 $y=0.162", "3/5"),
])
def test_checked_stage_unequal_fins(kit, tmp_path, old, new, found):
    path = replaced(tmp_path, old, new)
    with pytest.raises(BenchError) as caught:
        checked_stage(kit, path, DFF)
    assert str(caught.value) == (f"{path}: the stage driving QN of {DFF} has {found} fins, "
                                 f"the schematic's 3/3")


# every cell tocsin models would pass the check if it entered the library
@pytest.mark.parametrize("cell", CELLS)
def test_checked_stage_every_kit_cell(kit, tmp_path, cell):
    stage = checked_stage(kit, signoff_netlist(kit, cell, tmp_path / "cells.spice"), cell)
    assert stage.cell == cell


# FITTED WAVEFORM
def test_fitted_waveform_committed():
    model = json.loads(MODEL.read_text())
    fitted = fitted_waveform(MODEL, model, list(waveform.EDGES))
    assert sorted(fitted) == sorted(waveform.EDGES)
    for edge, values in fitted.items():
        entry = model["waveform"][edge]
        assert values == {"r_ohm": entry["r_ohm"], "cx_F": entry["cx_fF"] * 1e-15,
                          "cgd_F": entry["cgd_fF"] * 1e-15}
        assert values["r_ohm"] > 0 and values["cgd_F"] > 0


def test_fitted_waveform_reads_only_its_edges():
    model = json.loads(MODEL.read_text())
    del model["waveform"]["fall"]
    assert list(fitted_waveform(MODEL, model, ["rise"])) == ["rise"]


def changed_model(change):
    model = json.loads(MODEL.read_text())
    change(model)
    return model


@pytest.mark.parametrize("change", [
    lambda model: model.pop("waveform"),
    lambda model: model["waveform"].pop("rise"),
    lambda model: model["waveform"]["fall"].pop("cgd_fF"),
    lambda model: model["waveform"]["rise"].pop("cx_fF"),
    lambda model: model["waveform"]["rise"].update(r_ohm=None),
    lambda model: model.update(waveform=[1, 2]),
], ids=["no_waveform", "no_edge", "no_cgd", "no_cx", "null_r", "not_a_group"])
def test_fitted_waveform_missing_entry(change):
    with pytest.raises(BenchError, match="the model has no waveform entry"):
        fitted_waveform(MODEL, changed_model(change), list(waveform.EDGES))


def test_fitted_waveform_value_not_a_number():
    model = changed_model(lambda model: model["waveform"]["rise"].update(cx_fF="fast"))
    with pytest.raises(BenchError, match="a waveform entry is not a number"):
        fitted_waveform(MODEL, model, list(waveform.EDGES))


@pytest.mark.parametrize("edge, key, value, message", [
    ("rise", "r_ohm", 0, "R or Cgd that is not positive"),
    ("fall", "cgd_fF", -0.1, "R or Cgd that is not positive"),
    ("rise", "cgd_fF", float("nan"), "not finite"),
    ("fall", "cx_fF", float("inf"), "not finite"),
    ("fall", "r_ohm", float("inf"), "not finite"),
])
def test_fitted_waveform_bad_value(edge, key, value, message):
    model = changed_model(lambda model: model["waveform"][edge].update({key: value}))
    with pytest.raises(BenchError, match=f"{edge} waveform entry holds .*{message}"):
        fitted_waveform(MODEL, model, list(waveform.EDGES))


def test_fitted_waveform_takes_a_negative_cx():
    model = changed_model(lambda model: model["waveform"]["rise"].update(cx_fF=-0.08))
    assert fitted_waveform(MODEL, model, ["rise"])["rise"]["cx_F"] == pytest.approx(-0.08e-15)


@pytest.mark.parametrize("text", ["{not json", "", "[1, 2]"])
def test_read_model_garbled(tmp_path, text):
    path = tmp_path / MODEL.name
    path.write_text(text)
    with pytest.raises(BenchError, match=f"^{path}: (cannot read the model|not a model)"):
        bench.read_model(path)


def test_read_model_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot read the model"):
        bench.read_model(tmp_path / "absent.json")


def test_model_cells():
    assert bench.model_cells(ROOT / "models" / "tt") == list(CELLS)


def test_model_cells_in_the_kit_order(tmp_path):
    for cell in reversed(CELLS[:3]):
        (tmp_path / f"{cell}.json").write_text("{}")
    (tmp_path / "alpha.json").write_text("{}")
    assert bench.model_cells(tmp_path) == list(CELLS[:3])


def test_model_cells_none(tmp_path):
    with pytest.raises(BenchError, match="no cell model, so no stage to bench"):
        bench.model_cells(tmp_path)


# REPORT
def row(cell, edge, load, error, time_error):
    return {"cell": cell, "edge": edge, "load_fF": load, "simulated_pct_vdd": 10.0,
            "simulated_time_ps": 0.05, "model_pct_vdd": 10.0 + error,
            "model_time_ps": 0.05 + time_error, "error_pct_vdd": error,
            "time_error_ps": time_error}


@pytest.mark.parametrize("reverse", [False, True], ids=["small_first", "large_first"])
@pytest.mark.parametrize("small, large", [(1.25, -2.5), (-1.25, 2.5), (2.0, -2.125)],
                         ids=["negative_wins", "positive_wins", "close"])
def test_report_worst_by_size(reverse, small, large):
    rows = [row("CELL_A", "fall", 0.72, small, -0.75), row("CELL_B", "rise", 11.52, large, 0.5)]
    if reverse:
        rows.reverse()
    lines = report(rows, 14)

    assert lines[:2] == [
        f"{one['cell']} {one['edge']} output, CL {one['load_fF']:g} fF: simulated 10.000% of VDD "
        f"at 0.050 ps, model {10 + one['error_pct_vdd']:.3f}% at "
        f"{0.05 + one['time_error_ps']:.3f} ps" for one in rows]
    assert lines[2:] == [f"worst peak error {large:+.3f}% of VDD: CELL_B rise output at 11.52 fF",
                         f"overshoot_err_pct_vdd = {abs(large):g}",
                         "overshoot_time_err_ps = 0.75",
                         "transients = 14"]


def test_report_figures_parse():
    lines = report([row(DFF, "rise", 0.72, -2.74589, 0.431624)], 14)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert {name: float(value) for name, value in figures.items()} == {
        "overshoot_err_pct_vdd": 2.74589, "overshoot_time_err_ps": 0.431624, "transients": 14}


def test_report_no_rows():
    with pytest.raises(waveform.WaveformError, match="no rows"):
        report([], 0)


# MAIN
@pytest.mark.parametrize("argv", [[], ["buffer", "buffer"], ["ac"], ["--help"]])
def test_main_wrong_arguments(capsys, argv):
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "usage: python -m tocsin.bench buffer|xtalk\n"


def test_main_outside_signoff(monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert main(["buffer"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("bench buffer: ")
    assert lines[0] == (f"bench buffer: {', '.join(ENVIRONMENT)} not set; "
                        "the bench runs under signoff")


def test_main_missing_netlist(monkeypatch, capsys, tmp_path):
    (tmp_path / "dir").mkdir()
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    assert main(["buffer"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"bench buffer: {tmp_path / 'cells.spice'}: netlist not found"]


def test_launcher_outside_signoff(tmp_path):
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "buffer.py")], cwd=ROOT,
                          env=environ, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("bench buffer: SIGNOFF_CORNER, ")
    assert len(done.stderr.splitlines()) == 1, done.stderr


# BENCH
@pytest.fixture(scope="module")
def signoff_cells(kit):
    lines = []
    for cell in CELLS:
        lines += rewrite_for_osdi(join_continuations(cell_netlist_lines(kit.spice_netlist, cell)))
    return "* The cells of bench buffer\n" + "\n".join(lines) + "\n"


@pytest.fixture
def signoff_environment(signoff_cells, tmp_path):
    """The folder, netlist and header signoff gives a command bench, at tt."""
    (tmp_path / "dir").mkdir()
    (tmp_path / "cells.spice").write_text(signoff_cells)
    (tmp_path / "header.spice").write_text(HEADER)
    return environment(tmp_path)


def models_root(tmp_path, cells, failing=()):
    """A root with the committed models of cells, the overshoot verdicts of failing (cell,
    edge) pairs set to miss."""
    folder = tmp_path / "root" / "models" / "tt"
    folder.mkdir(parents=True)
    for cell in cells:
        model = json.loads((ROOT / "models" / "tt" / f"{cell}.json").read_text())
        for edge in waveform.EDGES:
            if (cell, edge) in failing:
                model["verdicts"]["overshoot"][edge]["passes"] = False
        (folder / f"{cell}.json").write_text(json.dumps(model))
    return tmp_path / "root"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_VDD": "0.5"}, "signoff's corner tt is 0.5 V and 25 C, tocsin's is 0.7 V and 25 C"),
    ({"SIGNOFF_VDD": "0.7000001"}, "signoff's corner tt is 0.7 V and 25 C, tocsin's is 0.7 V"),
    ({"SIGNOFF_TEMP": "125"}, "signoff's corner tt is 0.7 V and 125 C, tocsin's is 0.7 V and 25 C"),
    ({"SIGNOFF_CORNER": "ss"}, "corner ss is not one of tt, tt_0p50"),
])
def test_bench_corner_unlike_the_kit(signoff_environment, changes, message):
    with pytest.raises(BenchError, match=message):
        buffer_bench({**signoff_environment, **changes}, root=ROOT)
    assert list(Path(signoff_environment["SIGNOFF_DIR"]).iterdir()) == []


def test_bench_netlist_unlike_the_schematic(kit, signoff_environment, tmp_path):
    netlist = signoff_netlist(kit, DFF, tmp_path / "dff.spice")
    replaced(tmp_path, "nfin=3 $X=0.989 $Y=0.027", "nfin=2 $X=0.989 $Y=0.027", source=netlist,
             name=Path(signoff_environment["SIGNOFF_NETLIST"]).name)
    with pytest.raises(BenchError, match="has 2/3 fins, the schematic's 3/3"):
        buffer_bench(signoff_environment, root=models_root(tmp_path, [DFF]))
    assert list(Path(signoff_environment["SIGNOFF_DIR"]).iterdir()) == []


def test_bench_with_no_passing_edge(signoff_environment, tmp_path):
    root = models_root(tmp_path, [DFF], failing=[(DFF, "rise"), (DFF, "fall")])
    with pytest.raises(BenchError, match="no overshoot model edge passes, so none is benched"):
        buffer_bench(signoff_environment, root=root)
    assert list(Path(signoff_environment["SIGNOFF_DIR"]).iterdir()) == []


@pytest.mark.spice
def test_bench_leaves_out_a_failing_edge(signoff_environment, tmp_path):
    other = "DFFHQNx3_ASAP7_75t_R"
    root = models_root(tmp_path, [DFF, other], failing=[(other, "fall")])
    rows, transients = buffer_bench(signoff_environment, root=root)
    assert transients == 4 * len(waveform.HELD_OUT_LOADS_FF)
    assert sorted({(one["cell"], one["edge"]) for one in rows}) == [
        (DFF, "fall"), (DFF, "rise"), (other, "rise")]


@pytest.mark.spice
def test_bench_buffer(signoff_environment):
    rows, transients = buffer_bench(signoff_environment, root=ROOT)
    assert transients == len(CELLS) * 2 * len(waveform.HELD_OUT_LOADS_FF)
    assert [(one["cell"], one["edge"], one["load_fF"]) for one in rows] == [
        (cell, edge, load) for cell in CELLS for edge in waveform.EDGES
        for load in waveform.HELD_OUT_LOADS_FF]
    for cell in CELLS:
        committed = json.loads((ROOT / "models" / "tt" / f"{cell}.json").read_text())["waveform"]
        for edge in waveform.EDGES:
            mine = [one for one in rows if (one["cell"], one["edge"]) == (cell, edge)]
            simulated = [one["simulated_pct_vdd"] for one in mine]
            assert all(value > 0 for value in simulated), (cell, edge)
            assert all(a > b for a, b in zip(simulated, simulated[1:])), (cell, edge)
            # the run's step deck gave the committed figures, kept to six significant digits,
            # and its errors are those of the values the model file keeps
            for one, kept in zip(mine, committed[edge]["held_out"]):
                assert one["load_fF"] == kept["load_fF"]
                for key in ("simulated_pct_vdd", "simulated_time_ps"):
                    assert one[key] == pytest.approx(kept[key], rel=5e-6, abs=1e-9), (cell, key)
                assert one["error_pct_vdd"] == pytest.approx(kept["error_pct_vdd"], abs=5e-5)

    lines = report(rows, transients)
    figure = float(next(line for line in lines if line.startswith("overshoot_err_pct_vdd = "))
                   .split(" = ")[1])
    assert figure == pytest.approx(abs(waveform.worst(rows, "error_pct_vdd")["error_pct_vdd"]),
                                   abs=5e-6)
    assert figure <= waveform.OVERSHOOT_LIMIT_PCT_VDD
    folder = Path(signoff_environment["SIGNOFF_DIR"])
    deck = (folder / f"{DFF}.buffer_step.sp").read_text()
    assert f'.include "{signoff_environment["SIGNOFF_HEADER"]}"' in deck
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [f"{cell}.buffer_step.sp" for cell in CELLS] + ["runs"])
    assert list((folder / "runs").iterdir()) == []


@pytest.mark.spice
def test_main_prints_the_figures(monkeypatch, capsys, signoff_environment):
    for name, value in signoff_environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    assert main(["buffer"]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    lines = captured.out.splitlines()
    count = len(CELLS) * 2 * len(waveform.HELD_OUT_LOADS_FF)
    assert len(lines) == count + 4
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert sorted(figures) == ["overshoot_err_pct_vdd", "overshoot_time_err_ps", "transients"]
    worst = max(abs(row["error_pct_vdd"]) for cell in CELLS for edge in waveform.EDGES
                for row in json.loads((ROOT / "models" / "tt" / f"{cell}.json").read_text())
                ["waveform"][edge]["held_out"])
    assert float(figures["overshoot_err_pct_vdd"]) == pytest.approx(worst, abs=1e-3)
    assert figures["transients"] == str(count)


def test_main_interrupted(monkeypatch, capsys):
    def interrupted(environ):
        raise KeyboardInterrupt

    monkeypatch.setattr(bench, "buffer_bench", interrupted)
    assert bench.main(["buffer"]) == 130
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "bench buffer: interrupted\n")
