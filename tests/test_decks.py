import re
from pathlib import Path

import pytest

from tocsin.cell.pin_cap import PIN_CAP_SLEW_S, pin_cap_deck
from tocsin.cell.timing import DATA_SLEW_S, Window, check_thresholds, clock_to_q_row
from tocsin.kit import read_header, trace_output_stage, write_cell_netlist
from tocsin.spice import DECKS
from tocsin.stage.triode import sweep, triode_deck

DFF = "DFFHQNx1_ASAP7_75t_R"
TEMPLATES = sorted(DECKS.glob("*.sp"))
SLEWS_PS = [5, 10, 20, 40, 80, 160, 320]
LOADS_F = [load * 1e-15 for load in (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)]
TRAN = re.compile(r"^\s*\.?tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)
DC = re.compile(r"^dc (\w+) (\S+) (\S+) (\S+)$", re.MULTILINE)
CASES = Path(__file__).resolve().parent / "cases"
MEAS = re.compile(r"^meas tran (\w+)_0 trig v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1 "
                  r"targ v\((\w+)\) val=(\S+) td=\S+ (rise|fall)=1$", re.MULTILINE)


def test_templates_present():
    assert [path.name for path in TEMPLATES] == ["buffer_chain.sp", "buffer_ramp.sp",
                                                 "buffer_self.sp", "buffer_step.sp",
                                                 "clock_to_q.sp", "cout_hold.sp",
                                                 "device_cgd.sp", "device_iv.sp",
                                                 "device_table.sp", "device_triode.sp",
                                                 "pin_cap.sp", "xtalk_delay.sp",
                                                 "xtalk_glitch.sp", "xtalk_network.sp",
                                                 "xtalk_switch_network.sp"]


# TEMPLATES
@pytest.mark.parametrize("template", TEMPLATES, ids=lambda path: path.name)
def test_template_lines(template):
    text = template.read_text()
    lines = text.splitlines()
    assert re.match(r"^\* \S", lines[0]), "the first line is not a title"
    assert re.search(r"^\.option\b.*\bklu\b", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.temp\s+\S", text, re.MULTILINE | re.IGNORECASE)
    # the predicted networks' decks have no transistor, so they read no model card
    if template.name not in ("xtalk_network.sp", "xtalk_switch_network.sp"):
        assert '.include "@models@"' in lines

    comments = [line for line in lines[1:] if line.startswith("*")]
    uic = any(re.search(r"\buic\b", line) for line in comments)
    initial = re.search(r"^\.ic\b", text, re.MULTILINE | re.IGNORECASE)
    direct_current = any(re.search(r"\bDC\b.*\bno start state\b", line) for line in comments)
    operating_point = any(re.search(r"\bstarts? from the operating point\b", line)
                          for line in comments)
    assert uic or initial or direct_current or operating_point, "no stated start state"
    if operating_point:
        assert not re.search(r"\buic\b", text), "uic in a deck that starts from the operating point"
    if direct_current:
        assert not TRAN.search(text), "a DC deck with a transient"


# RENDERED DECKS
# Both decks start from the operating point with the state set by .ic, so a tran line is
# step, stop, start and maximum step, and nothing after them
def transients(text):
    found = []
    for match in TRAN.finditer(text):
        words = match.group(1).split()
        assert len(words) == 4, f"tran not step, stop, 0, maximum step: {match.group(0)}"
        assert words[2] == "0", f"tran with a start time: {match.group(0)}"
        found.append(float(words[3]))
    assert not re.search(r"\buic\b", text, re.IGNORECASE), "uic in a deck set by .ic"
    assert len(re.findall(r"^\.ic\b", text, re.MULTILINE | re.IGNORECASE)) == 1
    return found


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    return write_cell_netlist(kit, DFF, tmp_path_factory.mktemp("netlist"))


@pytest.mark.parametrize("slew_ps", SLEWS_PS)
def test_clock_to_q_step(kit, tt_corner, netlist, slew_ps):
    slew = slew_ps * 1e-12
    deck = clock_to_q_row(kit, tt_corner, DFF, netlist, slew, LOADS_F, Window(margin_s=1410e-12))
    steps = transients(deck.text)
    assert len(steps) == deck.transients == len(LOADS_F)
    assert max(steps) <= min(1e-12, slew / 5, DATA_SLEW_S / 5)


# Both sweeps run over the plan: the NMOS drain from -VDD/2 to VDD, the PMOS drain from
# VDD - (-VDD/2) down to 0, so that Vsd covers the same range
def test_triode_sweeps(kit, tt_corner):
    stage = trace_output_stage(kit.cdl_netlist, DFF)
    text = triode_deck(tt_corner, stage).text
    assert not TRAN.search(text)
    sweeps = {match.group(1): [float(word) for word in match.group(2, 3, 4)]
              for match in DC.finditer(text)}
    assert list(sweeps) == ["vdn", "vdp"]
    assert sweeps["vdn"] == pytest.approx([-0.35, 0.7, 0.007], rel=1e-9, abs=0)
    assert sweeps["vdp"] == pytest.approx([1.05, 0.0, -0.007], rel=1e-9, abs=0)
    for start, stop, step in sweeps.values():
        assert round((stop - start) / step) + 1 == sweep(tt_corner.vdd)["points"] == 151
    assert re.findall(r"^N[12] (\S+) (\S+) (\S+) (\S+) (\w+) .* nfin=(\d+)$", text,
                      re.MULTILINE) == [("dn", "vdd", "0", "0", "nmos_rvt", "3"),
                                        ("dp", "0", "vdd", "vdd", "pmos_rvt", "3")]


def test_pin_cap_step(kit, tt_corner, netlist):
    deck = pin_cap_deck(kit, tt_corner, DFF, netlist, 2.88e-15, 100e-12)
    steps = transients(deck.text)
    assert len(steps) == deck.transients == 1
    assert steps[0] <= min(1e-12, PIN_CAP_SLEW_S / 5)


# MEASUREMENT LEVELS
def levels_in(text):
    return {match.group(1): match.group(2, 3, 4, 5, 6, 7) for match in MEAS.finditer(text)}


def clock_points(text):
    """The clock at the row's first phase, the value of high in .param."""
    high = float(re.search(r"^\.param .*\bhigh=(\S+)", text, re.MULTILINE).group(1))
    wave = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
    wave = re.sub(r"\{([^{}+]+)\+high\}", lambda match: repr(float(match.group(1)) + high), wave)
    numbers = [float(word) for word in wave.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def edge_slews(points, low, high):
    """Time between the crossings of two levels on every ramp of the wave, by sense."""
    found = {"rise": [], "fall": []}
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            at = [t0 + (level - v0) * (t1 - t0) / (v1 - v0) for level in (low, high)]
            found["rise" if v1 > v0 else "fall"].append(abs(at[1] - at[0]))
    return found


# Levels at 0.7 V: 10% is 0.07 V, 15% 0.105 V, 20% 0.14 V, 40% 0.28 V, 45% 0.315 V,
# 50% 0.35 V, 60% 0.42 V, 80% 0.56 V, 85% 0.595 V and 90% 0.63 V
@pytest.mark.parametrize("case, expected", [
    (None, {"cq_rise": ("clk", "0.35", "rise", "qn", "0.35", "rise"),
            "cq_fall": ("clk", "0.35", "rise", "qn", "0.35", "fall"),
            "tr_rise": ("qn", "0.07", "rise", "qn", "0.63", "rise"),
            "tr_fall": ("qn", "0.63", "fall", "qn", "0.07", "fall")}),
    ("header_good.lib", {"cq_rise": ("clk", "0.35", "rise", "qn", "0.35", "rise"),
                         "cq_fall": ("clk", "0.35", "rise", "qn", "0.35", "fall"),
                         "tr_rise": ("qn", "0.14", "rise", "qn", "0.56", "rise"),
                         "tr_fall": ("qn", "0.63", "fall", "qn", "0.07", "fall")}),
    ("header_levels_skewed.lib", {"cq_rise": ("clk", "0.315", "rise", "qn", "0.28", "rise"),
                                  "cq_fall": ("clk", "0.315", "rise", "qn", "0.42", "fall"),
                                  "tr_rise": ("qn", "0.14", "rise", "qn", "0.56", "rise"),
                                  "tr_fall": ("qn", "0.595", "fall", "qn", "0.105", "fall")}),
], ids=["shipped", "header_good", "skewed"])
def test_clock_to_q_levels(kit, tt_corner, netlist, case, expected):
    assert tt_corner.vdd == 0.7
    levels = None if case is None else check_thresholds(read_header(CASES / case))
    deck = clock_to_q_row(kit, tt_corner, DFF, netlist, 5e-12, LOADS_F[:1],
                          Window(margin_s=400e-12), levels)
    assert levels_in(deck.text) == expected


# A slew index is the time between the header's slew levels, so the clock ramps at 5 ps and
# 320 ps must read back as exactly those figures between the levels of their own sense. The
# clock rises for each of the two captures and falls once between them.
@pytest.mark.parametrize("case", [None, "header_good.lib", "header_levels_skewed.lib"],
                         ids=["shipped", "header_good", "skewed"])
@pytest.mark.parametrize("slew_ps", [5, 320])
def test_clock_ramp_from_slew_levels(kit, tt_corner, netlist, case, slew_ps):
    header = read_header(kit.header_file if case is None else CASES / case)
    vdd = tt_corner.vdd
    deck = clock_to_q_row(kit, tt_corner, DFF, netlist, slew_ps * 1e-12, LOADS_F[:1],
                          Window(margin_s=400e-12), check_thresholds(header))
    points = clock_points(deck.text)
    for sense in ("rise", "fall"):
        slews = edge_slews(points, header.threshold(f"slew_lower_threshold_pct_{sense}") * vdd,
                           header.threshold(f"slew_upper_threshold_pct_{sense}") * vdd)[sense]
        count = 2 if sense == "rise" else 1
        assert len(slews) == count
        assert slews == pytest.approx([slew_ps * 1e-12] * count, rel=1e-6, abs=0)
