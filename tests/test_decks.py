import re

import pytest

from tocsin.kit import write_cell_netlist
from tocsin.spice import DECKS
from tocsin.pin_cap import PIN_CAP_SLEW_S, pin_cap_deck
from tocsin.timing import DATA_SLEW_S, Window, clock_to_q_row

DFF = "DFFHQNx1_ASAP7_75t_R"
TEMPLATES = sorted(DECKS.glob("*.sp"))
SLEWS_PS = [5, 10, 20, 40, 80, 160, 320]
LOADS_F = [load * 1e-15 for load in (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)]
TRAN = re.compile(r"^\s*\.?tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def test_templates_present():
    assert [path.name for path in TEMPLATES] == ["clock_to_q.sp", "device_iv.sp", "pin_cap.sp"]


# TEMPLATES
@pytest.mark.parametrize("template", TEMPLATES, ids=lambda path: path.name)
def test_template_lines(template):
    text = template.read_text()
    lines = text.splitlines()
    assert re.match(r"^\* \S", lines[0]), "the first line is not a title"
    assert re.search(r"^\.option\b.*\bklu\b", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.temp\s+\S", text, re.MULTILINE | re.IGNORECASE)
    assert '.include "@models@"' in lines

    comments = [line for line in lines[1:] if line.startswith("*")]
    uic = any(re.search(r"\buic\b", line) for line in comments)
    initial = re.search(r"^\.ic\b", text, re.MULTILINE | re.IGNORECASE)
    direct_current = any(re.search(r"\bDC\b.*\bno start state\b", line) for line in comments)
    assert uic or initial or direct_current, "no stated start state"
    if direct_current:
        assert not TRAN.search(text), "a DC deck with a transient"


# RENDERED DECKS
def transients(text):
    found = []
    for match in TRAN.finditer(text):
        words = match.group(1).split()
        assert len(words) >= 4, f"tran without a maximum step: {match.group(0)}"
        assert words[-1].lower() == "uic", f"tran without uic: {match.group(0)}"
        found.append(float(words[3]))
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


def test_pin_cap_step(kit, tt_corner, netlist):
    deck = pin_cap_deck(kit, tt_corner, DFF, netlist, 2.88e-15, 100e-12)
    steps = transients(deck.text)
    assert len(steps) == deck.transients == 1
    assert steps[0] <= min(1e-12, PIN_CAP_SLEW_S / 5)
