import errno
import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from tocsin.corners import CORNER_NAMES, kit_corners
from tocsin.kit import (HEADER_ATTRIBUTES, Kit, KitError, cell_area, cell_netlist_lines,
                        read_cdl_devices, read_header, rewrite_for_osdi, stage_gate_nets,
                        subckt_ports, trace_output_stage, write_cell_netlist, write_probed_netlist)
from tocsin.spice import Deck, Runner, render

CASES = Path(__file__).resolve().parent / "cases"
DFF = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def kit():
    return Kit()


# SHIPPED HEADER
def test_shipped_header(kit):
    header = read_header(kit.header_file)

    assert header.library_name == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert header.nom_voltage == 0.7
    assert header.nom_temperature == 25.0
    assert header.attributes["time_unit"] == "1ps"
    assert header.attributes["voltage_unit"] == "1V"
    assert header.attributes["current_unit"] == "1mA"
    assert header.attributes["capacitive_load_unit"] == [1, "ff"]

    for edge in ("rise", "fall"):
        assert header.threshold(f"input_threshold_pct_{edge}") == 0.5
        assert header.threshold(f"output_threshold_pct_{edge}") == 0.5
        assert header.threshold(f"slew_lower_threshold_pct_{edge}") == 0.1
        assert header.threshold(f"slew_upper_threshold_pct_{edge}") == 0.9

    slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    assert header.indices["delay_template_7x7"] == (slews, loads)
    assert header.indices["constraint_template_7x7"] == (slews, slews)


def test_header_stops_before_cells():
    header = read_header(CASES / "header_good.lib")

    assert sorted(header.attributes) == sorted(HEADER_ATTRIBUTES)
    assert header.library_name == "header_good"
    assert header.threshold("slew_lower_threshold_pct_rise") == 0.2
    assert header.threshold("slew_lower_threshold_pct_fall") == 0.1
    assert header.threshold("slew_upper_threshold_pct_rise") == 0.8
    assert header.threshold("slew_upper_threshold_pct_fall") == 0.9


@pytest.mark.parametrize("case, item", [
    ("header_bad_voltage", "nom_voltage"),
    ("header_index_falling", "index_1 of delay_template_7x7"),
    ("header_index_repeat", "index_1 of delay_template_7x7"),
    ("header_index_short", "index_2 of delay_template_7x7"),
    ("header_no_temperature", "nom_temperature"),
    ("header_time_ns", "time_unit"),
    ("header_no_delay_template", "delay_template_7x7"),
    ("header_truncated", "attribute nom_voltage not found"),
])
def test_garbled_header(case, item):
    path = CASES / f"{case}.lib"
    with pytest.raises(KitError) as caught:
        read_header(path)

    assert caught.value.path == path
    assert item in caught.value.item
    assert str(path) in str(caught.value)


def test_missing_header(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError) as caught:
        read_header(path)
    assert caught.value.path == path
    assert str(caught.value) == f"{path}: shipped Liberty header not found"


# KIT PATHS
def test_nokit():
    with pytest.raises(KitError) as caught:
        Kit(name="nokit")

    folder = Path(os.environ["PDK_ROOT"]).resolve() / "nokit"
    assert caught.value.path == folder
    assert str(caught.value) == f"{folder}: kit folder of 'nokit' not found"


def test_nokit_platform(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(KitError) as caught:
        Kit(pdk_root=tmp_path, name="nokit")

    folder = Path(os.environ["FLOW_HOME"]).resolve() / "platforms" / "nokit"
    assert str(caught.value) == f"{folder}: platform folder of 'nokit' not found"


@pytest.mark.parametrize("variable, message", [
    ("PDK_ROOT", "PDK_ROOT is not set (the folder that holds asap7/)"),
    ("FLOW_HOME", "FLOW_HOME is not set (the folder that holds platforms/asap7/)"),
])
@pytest.mark.parametrize("value", [None, ""])
def test_variable_not_set(monkeypatch, variable, message, value):
    if value is None:
        monkeypatch.delenv(variable, raising=False)
    else:
        monkeypatch.setenv(variable, value)
    with pytest.raises(KitError) as caught:
        Kit()
    assert str(caught.value) == message
    assert caught.value.path is None


def test_kit_with_missing_files(tmp_path):
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    (tmp_path / "flow" / "platforms" / "asap7").mkdir(parents=True)
    empty = Kit(pdk_root=tmp_path / "pdk", flow_home=tmp_path / "flow")

    for item in ("header_file", "lef_file", "cdl_netlist", "spice_netlist", "osdi"):
        with pytest.raises(KitError) as caught:
            getattr(empty, item)
        assert str(caught.value.path).startswith(str(tmp_path))
        assert not caught.value.path.exists()
        assert str(caught.value).endswith(" not found")

    with pytest.raises(KitError, match="SEQ_RVT_TT"):
        kit_corners(empty)
    with pytest.raises(KitError) as caught:
        empty.model_file("tt")
    model = tmp_path / "pdk" / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    assert str(caught.value) == f"{model}: device models of process tt not found"


def test_corners(kit):
    corners = kit_corners(kit)

    assert (corners["tt"].vdd, corners["tt"].temp) == (0.7, 25.0)
    assert (corners["tt_0p50"].vdd, corners["tt_0p50"].temp) == (0.5, 25.0)
    assert corners["tt"].models.name == "7nm_TT.pm"
    assert tuple(corners) == CORNER_NAMES


# OUTPUT STAGE
@pytest.mark.parametrize("cell, output, driver, nfin_n, nfin_p, k", [
    ("DFFHQNx1_ASAP7_75t_R", "QN", "SH", 3, 3, 1),
    ("DFFHQNx3_ASAP7_75t_R", "QN", "SH", 9, 9, 3),
    ("DFFLQx4_ASAP7_75t_R", "Q", "QN", 12, 12, 4),
    ("DHLx2_ASAP7_75t_R", "Q", "MH", 6, 6, 2),
    ("SDFHx2_ASAP7_75t_R", "QN", "SH", 6, 6, 2),
    ("ICGx1_ASAP7_75t_R", "GCLK", "gclkn", 3, 3, 1),
])
def test_output_stage(kit, cell, output, driver, nfin_n, nfin_p, k):
    stage = trace_output_stage(kit.cdl_netlist, cell)

    assert (stage.output, stage.driver) == (output, driver)
    assert (stage.nfin_n, stage.nfin_p) == (nfin_n, nfin_p)
    assert stage.k == k


@pytest.mark.parametrize("cell, nfin_n, nfin_p", [
    ("INVx1_CASE", 3, 2),
    ("INVP_CASE", 2, 3),
    ("FINGERS_CASE", 3, 3),
])
def test_output_stage_fins(cell, nfin_n, nfin_p):
    stage = trace_output_stage(CASES / "cells_garbled.cdl", cell)
    assert (stage.output, stage.driver) == ("Y", "A")
    assert (stage.nfin_n, stage.nfin_p) == (nfin_n, nfin_p)


@pytest.mark.parametrize("cell, item", [
    ("NONFIN_CASE", "nfin of MM0"),
    ("SHORTLINE_CASE", "device line"),
    ("NAND_CASE", "inverting output stage"),
    ("PASS_CASE", "inverting output stage"),
    ("TWOOUT_CASE", "output pins ['Y', 'Z'], not one"),
    ("EMPTY_CASE", "devices of"),
    ("nocell", "subcircuit nocell"),
])
def test_garbled_schematic(cell, item):
    path = CASES / "cells_garbled.cdl"
    with pytest.raises(KitError) as caught:
        trace_output_stage(path, cell)
    assert caught.value.path == path
    assert item in caught.value.item


def test_cell_not_in_kit(kit, tmp_path):
    with pytest.raises(KitError, match="nocell"):
        trace_output_stage(kit.cdl_netlist, "nocell")
    with pytest.raises(KitError, match="nocell"):
        write_cell_netlist(kit, "nocell", tmp_path)
    with pytest.raises(KitError, match="nocell"):
        cell_area(kit.lef_file, "nocell")
    assert not any(tmp_path.iterdir())


# STAGE GATE NETS
# In the extracted netlists QN's network joins the drains of N11 and N23 (DFFHQNx1) and of
# N11-N13 and N25-N27 (DFFHQNx3), each an NMOS or PMOS with its source on a rail
@pytest.mark.parametrize("cell, nets", [
    ("DFFHQNx1_ASAP7_75t_R", ["N_M11_g", "N_M23_g"]),
    ("DFFHQNx3_ASAP7_75t_R", ["N_M11_g", "N_M12_g", "N_M13_g", "N_M25_g", "N_M26_g", "N_M27_g"]),
])
def test_stage_gate_nets(kit, tmp_path, cell, nets):
    netlist = write_cell_netlist(kit, cell, tmp_path)
    assert stage_gate_nets(netlist, cell, "QN") == nets


def without(netlist, first_word, folder):
    """A copy of the netlist without the line, and its continuations, that starts with the word."""
    kept = []
    dropping = False
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = line.split()[:1] == [first_word]
        if not dropping:
            kept.append(line)
    copy = folder / f"without_{first_word}.sp"
    copy.write_text("\n".join(kept) + "\n")
    assert len(kept) < len(netlist.read_text().splitlines())
    return copy


# The subcircuit PM_DFFHQNx1_ASAP7_75t_R%QN is still defined in the copy without its instance
@pytest.mark.parametrize("line, item", [
    (f"x_PM_{DFF}%QN", f"PM_{DFF}%QN instance in {DFF}"),
    ("N23", f"inverting stage driving QN of {DFF} from its rails"),
    ("N11", f"inverting stage driving QN of {DFF} from its rails"),
], ids=["no_network", "nmos_only", "pmos_only"])
def test_stage_gate_nets_refused(kit, tmp_path, line, item):
    netlist = without(write_cell_netlist(kit, DFF, tmp_path), line, tmp_path)
    with pytest.raises(KitError) as caught:
        stage_gate_nets(netlist, DFF, "QN")
    assert caught.value.path == netlist
    assert caught.value.item == item


def test_stage_gate_nets_of_another_cell(kit, tmp_path):
    netlist = write_cell_netlist(kit, DFF, tmp_path)
    with pytest.raises(KitError, match="PM_nocell%QN instance in nocell"):
        stage_gate_nets(netlist, "nocell", "QN")


# LEF
def test_area(kit):
    assert math.isclose(cell_area(kit.lef_file, DFF), 1.08 * 0.27, rel_tol=1e-9)
    assert math.isclose(cell_area(CASES / "cells_garbled.lef", "GOOD_CASE"), 0.54 * 0.27,
                        rel_tol=1e-9)


@pytest.mark.parametrize("cell", ["NOBY_CASE", "WORD_CASE", "NOSIZE_CASE"])
def test_garbled_lef(cell):
    path = CASES / "cells_garbled.lef"
    with pytest.raises(KitError) as caught:
        cell_area(path, cell)
    assert caught.value.path == path
    assert cell in caught.value.item


# NETLIST REWRITE
def test_netlist_rewrite(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    netlist = write_cell_netlist(kit, DFF, Path("build") / "netlist")

    assert netlist == tmp_path.resolve() / "build" / "netlist" / f"{DFF}.sp"
    lines = netlist.read_text().splitlines()
    devices = [line for line in lines if re.match(r"[MmNn]", line)]
    schematic = read_cdl_devices(kit.cdl_netlist, DFF)[1]
    original = [line for line in cell_netlist_lines(kit.spice_netlist, DFF)
                if re.match(r"[Mm]", line)]

    assert len(devices) == len(original) == len(schematic) == 24
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"(^|\s)[Ww]=", line) for line in lines)
    assert all(re.search(r"\snfin=\d+", line) for line in devices)
    assert subckt_ports(netlist, DFF) == ["VSS", "VDD", "CLK", "D", "QN"]


@pytest.mark.spice
def test_netlist_operating_point(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corner = kit_corners(kit)["tt"]
    netlist = write_cell_netlist(kit, DFF, Path("build") / "netlist")
    ports = " ".join(port.lower() for port in subckt_ports(netlist, DFF))
    text = render(CASES / "dffhqnx1_op.sp", models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=corner.vdd, ports=ports)
    runner = Runner("build", kit.osdi, jobs=1)

    result = runner.run([Deck("dffhqnx1_op", text, includes=(corner.models, netlist),
                              measures=("qn_level", "supply"))])[0]

    level = result["measures"]["qn_level"]
    assert min(abs(level), abs(level - corner.vdd)) < 0.05 * corner.vdd
    assert 0 < result["measures"]["supply"] < 1e-6
    assert runner.ran == 1


def test_relative_kit_paths_become_absolute(monkeypatch, tmp_path):
    root = Path(os.environ["PDK_ROOT"])
    monkeypatch.chdir(root.parent)
    kit = Kit(pdk_root=root.name)
    assert kit.model_file("tt").is_absolute()
    assert kit_corners(kit)["tt"].models.is_absolute()


# PROBED NETLIST
INVERTER = "INVx2_ASAP7_75t_R"


def test_probed_netlist(kit, tmp_path):
    netlist = write_probed_netlist(kit, INVERTER, tmp_path / "netlist")

    assert netlist.path == tmp_path.resolve() / "netlist" / f"{INVERTER}.probed.sp"
    assert (netlist.cell, netlist.ports) == (INVERTER, ("VSS", "VDD", "A", "Y"))
    assert (netlist.input, netlist.output) == ("A", "Y")
    assert netlist.probes_n == ("vdrain_n0", "vdrain_n1")
    assert netlist.probes_p == ("vdrain_n2", "vdrain_n3")

    # two fingers of 3 fins each way, each drain renamed and reached through its own source
    kit_lines = rewrite_for_osdi(cell_netlist_lines(kit.spice_netlist, INVERTER))
    devices = [line.split() for line in kit_lines if line.startswith("N")]
    assert [(words[0], words[1], words[5]) for words in devices] == [
        ("N0", "N_M0_d", "nmos_rvt"), ("N1", "N_M1_d", "nmos_rvt"),
        ("N2", "N_M2_d", "pmos_rvt"), ("N3", "N_M3_d", "pmos_rvt")]
    lines = netlist.path.read_text().splitlines()
    assert lines[0].startswith(f"* {INVERTER} from ")
    lines = lines[1:]
    others = [line for line in kit_lines if not line.startswith("N")]
    for words in devices:
        name, drain = words[0], words[1]
        index = lines.index(" ".join([name, f"{name.lower()}_drain", *words[2:]]))
        assert lines[index + 1] == f"vdrain_{name.lower()} {drain} {name.lower()}_drain 0"
        del lines[index:index + 2]
    assert lines == others

    assert netlist.instance("x1", "in", "out") == f"x1 0 vdd in out {INVERTER}"
    assert netlist.currents("x1") == ("i(v.x1.vdrain_n0) + i(v.x1.vdrain_n1)",
                                      "i(v.x1.vdrain_n2) + i(v.x1.vdrain_n3)")


@pytest.mark.parametrize("cell, item", [
    (DFF, f"{DFF} is not an inverter: 24 devices, 2 in its output stage"),
    ("BUFx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R is not an inverter: 4 devices, 2 in its output stage"),
    ("nocell", "subcircuit nocell not found"),
], ids=["flip_flop", "buffer", "nocell"])
def test_probed_netlist_not_an_inverter(kit, tmp_path, cell, item):
    with pytest.raises(KitError) as caught:
        write_probed_netlist(kit, cell, tmp_path)
    assert caught.value.path == kit.cdl_netlist
    assert caught.value.item == item
    assert not any(tmp_path.iterdir())


PROBED_CASES = SimpleNamespace(spice_netlist=CASES / "probed_inverters.sp",
                                     cdl_netlist=CASES / "probed_inverters.cdl")


@pytest.mark.parametrize("cell, message", [
    ("INV_EXTRA_PORT", r"ports \['VSS', 'VDD', 'A', 'Y', 'B'\] are not VSS, VDD, one input and Y"),
    ("INV_SOURCE_OFF_RAIL", "M0 of INV_SOURCE_OFF_RAIL is not a nmos_rvt with its source on the rail"
                            .replace("M0", "N0")),
])
def test_probed_netlist_refuses(tmp_path, cell, message):
    with pytest.raises(KitError, match=message):
        write_probed_netlist(PROBED_CASES, cell, tmp_path)
    assert not list(tmp_path.iterdir())


def test_probed_netlist_of_the_good_case(tmp_path):
    netlist = write_probed_netlist(PROBED_CASES, "INV_GOOD", tmp_path)
    lines = netlist.path.read_text().splitlines()
    # both devices drain onto Y, and each keeps its own tap
    assert "N0 n0_drain A VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "vdrain_n0 Y n0_drain 0" in lines
    assert "N1 n1_drain A VDD VDD pmos_rvt L=2e-08 nfin=3" in lines
    assert "vdrain_n1 Y n1_drain 0" in lines
    assert netlist.currents("x1") == ("i(v.x1.vdrain_n0)", "i(v.x1.vdrain_n1)")


@pytest.mark.parametrize("writer", ["cell", "probed"])
def test_netlist_scratch_on_a_full_disk(kit, tmp_path, monkeypatch, writer):
    real_write = Path.write_text
    scratches = []

    def full_disk(path, text, *args, **kwargs):
        scratches.append(path.name)
        real_write(path, text[:len(text) // 2], *args, **kwargs)
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(Path, "write_text", full_disk)
    with pytest.raises(OSError) as caught:
        if writer == "cell":
            write_cell_netlist(kit, DFF, tmp_path)
        else:
            write_probed_netlist(PROBED_CASES, "INV_GOOD", tmp_path)

    target = f"{DFF}.sp" if writer == "cell" else "INV_GOOD.probed.sp"
    assert caught.value.errno == errno.ENOSPC
    assert scratches == [f".{target}.{os.getpid()}.tmp"]
    assert list(tmp_path.iterdir()) == []
