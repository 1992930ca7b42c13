import json
import re

import pytest

from tocsin.cell.kit_compare import (COLUMNS, STUDY_CELL, STUDY_LOAD_F, CompareError, Entry,
                                     _clock_slew, _interpolate_load, driven_deck, library_run,
                                     read_median, read_reference, slew_trend, study_lines,
                                     summarise)
from tocsin.cell.timing import Window, check_thresholds, clock_to_q_row, read_row
from tocsin.kit import read_header, write_cell_netlist
from tocsin.spice import Deck, Runner

HEADER = ",".join(COLUMNS)
CELL = "DFFHQNx1_ASAP7_75t_R"


def reference(tmp_path, lines, header=HEADER):
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join([header] + lines) + "\n")
    return path


def line(table="cell_fall", index="0 0", own=50.0, kit=40.0):
    return f"{CELL},CLK-QN,rising_edge,{table},{index},{own},{kit}"


# READER
def test_read_reference(tmp_path):
    entries = read_reference(reference(tmp_path, [line(), line("cell_rise", "6 5", 44.0, 55.0)]))
    assert [(e.table, e.row, e.column) for e in entries] == [("cell_fall", 0, 0),
                                                            ("cell_rise", 6, 5)]
    # 50 against 40 is 25% above the kit, 44 against 55 is 20% below
    assert entries[0].error == pytest.approx(0.25)
    assert entries[1].error == pytest.approx(-0.20)


@pytest.mark.parametrize("lines, header, reason", [
    ([line()], "cell,arc,table,index,own_ps,kit_ps", "header"),
    ([line().rsplit(",", 1)[0]], HEADER, "6 fields"),
    ([line(index="0")], HEADER, "unparsed"),
    ([line(own="fast")], HEADER, "unparsed"),
    ([line(table="cell_rize")], HEADER, "unknown table"),
    ([line(kit=0.0)], HEADER, "not positive"),
    ([line(own=-1.0)], HEADER, "not positive"),
    ([], HEADER, "no entries"),
])
def test_garbled_reference(tmp_path, lines, header, reason):
    with pytest.raises(CompareError, match=reason):
        read_reference(reference(tmp_path, lines, header))


def test_missing_reference(tmp_path):
    with pytest.raises(CompareError, match="not found"):
        read_reference(tmp_path / "reference.tt.csv")


# SUMMARY
@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_keeps_its_sign(order):
    entries = [Entry(CELL, "CLK-QN", "cell_fall", 0, 0, 104.0, 100.0),
               Entry(CELL, "CLK-QN", "cell_fall", 1, 2, 93.0, 100.0),
               Entry(CELL, "CLK-QN", "cell_fall", 2, 1, 106.0, 100.0)][::order]
    (row,) = summarise(entries)
    assert row["largest"].error == pytest.approx(-0.07)
    assert (row["largest"].row, row["largest"].column) == (1, 2)
    assert row["median"] == pytest.approx(0.04)
    assert row["above"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_largest_positive_error(order):
    entries = [Entry(CELL, "CLK-QN", "cell_rise", 0, 0, 108.0, 100.0),
               Entry(CELL, "CLK-QN", "cell_rise", 1, 0, 93.0, 100.0)][::order]
    (row,) = summarise(entries)
    assert row["largest"].error == pytest.approx(0.08)


def test_slew_trend():
    entries = [Entry(CELL, "CLK-QN", "cell_rise", row, 0, 100.0 + row, 100.0) for row in (0, 1)]
    entries += [Entry(CELL, "CLK-QN", "cell_fall", 1, 3, 105.0, 100.0)]
    assert slew_trend(entries, [5.0, 10.0]) == [(5.0, pytest.approx(0.0)),
                                                (10.0, pytest.approx(0.03))]


# SIGNOFF REPORT
def signoff_report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "signoff 1.6c",
                                "checks": {"reference": {"figures": figures}}}))
    return path


def test_read_median(tmp_path):
    path = signoff_report(tmp_path, {"kit_median_error_tt_plain_pct": {"value": 3.99}})
    assert read_median(path, "tt") == ("kit_median_error_tt_plain_pct", 3.99, "signoff 1.6c")


@pytest.mark.parametrize("figures", [{}, {"kit_median_error_tt_0p50_plain_pct": {"value": 1}},
                                     {"kit_median_error_tt_plain_pct": {"value": 1},
                                      "kit_median_error_tt_extracted_pct": {"value": 2}}])
def test_read_median_not_one(tmp_path, figures):
    # tt_0p50's figure must not stand in for tt's
    with pytest.raises(CompareError, match="median figures"):
        read_median(signoff_report(tmp_path, figures), "tt")


def test_read_median_garbled(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{\"checks\": ")
    with pytest.raises(CompareError, match="no reference check"):
        read_median(path, "tt")


def test_library_run(tmp_path):
    lib = tmp_path / "cell.lib"
    lib.write_text("/* Liberty of X\n   run 20261219T215321Z-a365bcb9: every figure */\nlibrary (x) {\n}\n")
    assert library_run(lib) == "20261219T215321Z-a365bcb9"
    lib.write_text("library (x) {\n}\n")
    with pytest.raises(CompareError, match="no run"):
        library_run(lib)


# DRIVEN CLOCK STUDY
@pytest.fixture(scope="module")
def base_deck(kit, tt_corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist = write_cell_netlist(kit, STUDY_CELL, folder)
    inverter = write_cell_netlist(kit, "INVx1_ASAP7_75t_R", folder)
    deck = clock_to_q_row(kit, tt_corner, STUDY_CELL, netlist, 40e-12, [STUDY_LOAD_F],
                          Window(margin_s=600e-12), check_thresholds(read_header(kit.header_file)))
    return deck, inverter


def test_driven_deck(base_deck, kit):
    base, inverter = base_deck
    levels = check_thresholds(read_header(kit.header_file))
    deck = driven_deck(base, "INVx1_ASAP7_75t_R", inverter, 3.3e-15, 0.7, levels)
    ramp = re.search(r"^vclk clk 0 pwl\((.*)\)$", base.text, re.MULTILINE).group(1).split()
    driven = re.search(r"^vclk clk_in 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()

    # same corners in time, every level the complement
    assert driven[0::2] == ramp[0::2]
    assert [float(level) for level in driven[1::2]] == \
        pytest.approx([0.7 - float(level) for level in ramp[1::2]], abs=1e-9)
    assert "xdriver vss vdd clk_in clk INVx1_ASAP7_75t_R" in deck.text
    assert "cextra clk 0 3.3e-15" in deck.text
    assert f'.include "{inverter}"' in deck.text
    assert deck.includes[-1] == inverter

    # the clock slew is timed from each delay's own start, between the header's slew levels
    for number, sense in ((1, "rise"), (2, "fall")):
        start = re.search(rf"^meas tran cq_{sense}_0 \S+ \S+ \S+ (td=\S+)", deck.text,
                          re.MULTILINE).group(1)
        assert (f"meas tran clk_tr_{number} trig v(clk) val=0.07 {start} rise=1 targ v(clk) "
                f"val=0.63 {start} rise=1") in deck.text
    assert deck.measures[-2:] == ("clk_tr_1", "clk_tr_2")

    # the transient's vectors are gone after its destroy
    lines = deck.text.splitlines()
    assert lines.index("destroy all") == max(index for index, text in enumerate(lines)
                                             if text.startswith("meas tran clk_tr_")) + 1


def test_driven_deck_needs_one_clock_source(base_deck, kit):
    base, inverter = base_deck
    levels = check_thresholds(read_header(kit.header_file))
    broken = Deck(base.name, base.text.replace("vclk clk 0", "vclk clk_a 0"), base.includes)
    with pytest.raises(CompareError, match="no single clock source"):
        driven_deck(broken, "INVx1_ASAP7_75t_R", inverter, 0.0, 0.7, levels)


def test_driven_deck_needs_a_transient_end(base_deck, kit):
    base, inverter = base_deck
    levels = check_thresholds(read_header(kit.header_file))
    broken = Deck(base.name, base.text.replace("destroy all", "* destroy all"), base.includes)
    with pytest.raises(CompareError, match="no end of the first transient"):
        driven_deck(broken, "INVx1_ASAP7_75t_R", inverter, 0.0, 0.7, levels)


POINTS = [(0.0, 8e-12), (1e-15, 12e-12), (2e-15, 20e-12), (4e-15, 36e-12)]


@pytest.mark.parametrize("target, load", [(8e-12, 0.0), (10e-12, 0.5e-15), (16e-12, 1.5e-15),
                                          (30e-12, 3.25e-15), (36e-12, 4e-15)])
def test_interpolate_load(target, load):
    assert _interpolate_load(POINTS, target) == pytest.approx(load, rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("target", [7.9e-12, 36.1e-12])
def test_interpolate_load_outside(target):
    with pytest.raises(CompareError, match="no extra load"):
        _interpolate_load(POINTS, target)


@pytest.mark.parametrize("first, second", [(100e-12, 101.9e-12), (101.9e-12, 100e-12)])
def test_clock_slews_agree(first, second):
    result = {"measures": {"clk_tr_1": first, "clk_tr_2": second}}
    assert _clock_slew(result, Deck("d", "")) == pytest.approx(101.9e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(100e-12, 102.1e-12), (102.1e-12, 100e-12)])
def test_clock_slews_differ(first, second):
    result = {"measures": {"clk_tr_1": first, "clk_tr_2": second}}
    with pytest.raises(CompareError, match="differ"):
        _clock_slew(result, Deck("d", ""))


def study_row(slew, ramp, driven):
    return {"slew_ps": slew, "inverter": "INVx1_ASAP7_75t_R", "extra_fF": 1.0,
            "clock_slew_ps": slew, "ramp": {"cell_rise": ramp, "cell_fall": ramp},
            "driven": {"cell_rise": driven, "cell_fall": driven}}


def test_study_lines():
    entries = [Entry(STUDY_CELL, "CLK-QN", table, row, column, 1.0, 100.0)
               for table in ("cell_rise", "cell_fall") for row in (0, 1) for column in (0, 1)]
    # a column other than the study load must not be read
    entries[1].kit_ps = 1.0
    lines = study_lines([study_row(5, 104.0, 107.0), study_row(320, 111.0, 105.0)], entries,
                        "run", 84)
    assert "| 5 | INVx1 | 1.00 | 5.00 | cell_rise | 104.00 | 107.00 | 100.00 | +4.0% | +7.0% |" \
        in lines
    assert lines[-1].endswith("by +7.0 points with the straight ramp and by -2.0 points with "
                              "the inverter.")


def test_study_lines_without_kit_entry():
    entries = [Entry(STUDY_CELL, "CLK-QN", "cell_rise", 0, 0, 1.0, 100.0)]
    with pytest.raises(CompareError, match="cell_fall"):
        study_lines([study_row(5, 104.0, 107.0)], entries, "run", 1)


@pytest.mark.spice
def test_driven_clock_against_ramp(kit, tt_corner, tmp_path, spice_share):
    """A driven clock at 5 ps and the ramp see nearly the same delay; a second drive of one point."""
    runner = Runner(tmp_path, kit.osdi, jobs=min(2, spice_share), progress=False)
    levels = check_thresholds(read_header(kit.header_file))
    netlist = write_cell_netlist(kit, STUDY_CELL, tmp_path / "netlist")
    inverter = write_cell_netlist(kit, "INVx4_ASAP7_75t_R", tmp_path / "netlist")
    base = clock_to_q_row(kit, tt_corner, STUDY_CELL, netlist, 5e-12, [STUDY_LOAD_F],
                          Window(margin_s=300e-12), levels)
    deck = driven_deck(base, "INVx4_ASAP7_75t_R", inverter, 0.0, tt_corner.vdd, levels)
    ramp, driven = runner.run([base, deck])
    ramp_row = read_row(ramp, tt_corner.vdd, 1, base.path)
    driven_row = read_row(driven, tt_corner.vdd, 1, deck.path)
    # an edge near 5 ps differs from a ramp by little, so the delays from the pin agree to 5%
    assert _clock_slew(driven, deck) < 10e-12
    for table in ("cell_rise", "cell_fall"):
        assert driven_row[table][0] == pytest.approx(ramp_row[table][0], rel=0.05, abs=0)
