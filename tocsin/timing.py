import math
from dataclasses import dataclass, field

from tocsin.kit import KitError, read_header, subckt_ports
from tocsin.spice import Deck, max_step, render, spice_number

RAMP_PER_SLEW = 1.0 / 0.8          # a straight ramp's 0-100% time over its 10-90% time
DATA_SLEW_S = 20e-12
LEVEL_TOLERANCE = 0.1              # a settled output lies within 10% of VDD of its rail
SENSES = ("rise", "fall")


@dataclass(frozen=True)
class Levels:
    """Delay and slew levels of the Liberty header, as fractions of VDD by edge sense."""
    input: dict
    output: dict
    slew_lower: dict
    slew_upper: dict

    def ramp(self, slew_s, sense):
        """Full length of a straight ramp whose slew between the header's levels is slew_s."""
        return slew_s / (self.slew_upper[sense] - self.slew_lower[sense])


def check_thresholds(header):
    """The header's measurement levels; a level that no deck can measure stops the run.

    A level must lie strictly between the rails, because a settling output never crosses
    0% or 100%, and each lower slew level must lie under its upper one.
    """
    percent = {}
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold",
                 "slew_upper_threshold"):
        for sense in SENSES:
            name = f"{kind}_pct_{sense}"
            if name not in header.attributes:
                raise KitError(header.path, f"attribute {name}")
            value = header.attributes[name]
            try:
                number = float(value)
            except (TypeError, ValueError):
                raise KitError(header.path, f"numeric value of {name}, found {value!r}")
            if not 0 < number < 100:
                raise KitError(header.path, f"{name} between 0 and 100, found {value}")
            percent[name] = number
    for sense in SENSES:
        lower, upper = f"slew_lower_threshold_pct_{sense}", f"slew_upper_threshold_pct_{sense}"
        if not percent[lower] < percent[upper]:
            raise KitError(header.path, f"{lower} under {upper}, found {percent[lower]:g} and "
                                        f"{percent[upper]:g}")

    def fractions(kind):
        return {sense: percent[f"{kind}_pct_{sense}"] / 100 for sense in SENSES}

    return Levels(fractions("input_threshold"), fractions("output_threshold"),
                  fractions("slew_lower_threshold"), fractions("slew_upper_threshold"))


def kit_levels(kit):
    return check_thresholds(read_header(kit.header_file))


class CharacterisationError(RuntimeError):
    """A simulation ran but the cell did not do what the measurement needs."""


@dataclass
class Flop:
    clock: str
    data: str
    output: str
    clock_edge: str                # "rise" or "fall": the capturing edge
    inverting: bool                # the output is the complement of D

    def output_level(self, data):
        return 1 - data if self.inverting else data


FLOPS = {
    "DFFHQNx1_ASAP7_75t_R": Flop("CLK", "D", "QN", "rise", True),
    "DFFHQNx3_ASAP7_75t_R": Flop("CLK", "D", "QN", "rise", True),
}


@dataclass
class Window:
    """Clock phase length for a corner, sized from its slowest grid point."""
    margin_s: float

    def half_period(self, ramp_s):
        return _round_up(ramp_s + self.margin_s, 10e-12)


@dataclass
class ArcTables:
    cell: str
    slews_ps: list
    loads_ff: list
    cell_rise: list = field(default_factory=list)       # rows by slew, ps
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)


def _round_up(value, quantum):
    return math.ceil(value / quantum - 1e-9) * quantum


def finite_measures(result, names, deck_path):
    values = result["measures"]
    bad = [name for name in names if not math.isfinite(values.get(name, math.nan))]
    if bad:
        raise CharacterisationError(f"{deck_path}: no finite value of {', '.join(bad)}")
    return values


def pwl(points):
    # Times keep nine digits because a ramp set by header levels such as 20% and 80% is no
    # round number, and six digits would move its corners by up to 10 fs at 6 ns
    return " ".join(f"{t:.9g} {spice_number(v)}" for t, v in points)


# STIMULUS
def flop_waves(flop, vdd, slew_s, half_period, levels):
    """Clock and data for one initialising edge and two measured edges.

    The data starts at the level whose capture drives the output low for a non-inverting flop
    (high for QN), then toggles midway between the end of each non-capturing clock ramp and the
    next capturing edge, so the first measured edge makes the output rise and the second makes
    it fall. The edges returned are the capturing clock's crossings of its input threshold.
    """
    if flop.clock_edge == "rise":
        idle, active, to_idle = 0.0, vdd, "fall"
    else:
        idle, active, to_idle = vdd, 0.0, "rise"
    active_ramp = levels.ramp(slew_s, flop.clock_edge)
    idle_ramp = levels.ramp(slew_s, to_idle)
    threshold = levels.input[flop.clock_edge]
    capture = active_ramp * (threshold if flop.clock_edge == "rise" else 1 - threshold)
    start = half_period / 2
    clock = [(0.0, idle)]
    edges = []
    for count in range(3):
        edge = start + 2 * count * half_period
        clock += [(edge, idle), (edge + active_ramp, active),
                  (edge + half_period, active), (edge + half_period + idle_ramp, idle)]
        edges.append(edge + capture)

    first = 0 if not flop.inverting else 1
    data = [(0.0, first * vdd)]
    level = first
    for count in (1, 2):
        change = start + (2 * count - 1) * half_period + (half_period + idle_ramp) / 2
        data_ramp = levels.ramp(DATA_SLEW_S, "rise" if level == 0 else "fall")
        data += [(change, level * vdd), (change + data_ramp, (1 - level) * vdd)]
        level = 1 - level
    stop = start + 5 * half_period + idle_ramp
    return pwl(clock), pwl(data), edges, stop


def clock_to_q_row(kit, corner, cell, netlist, slew_s, loads_f, window, levels=None):
    """One deck for a grid row: every load at one clock slew, both output edges.

    The levels are those of the kit's own header unless given.
    """
    if levels is None:
        levels = kit_levels(kit)
    flop = FLOPS[cell]
    vdd = corner.vdd
    half = window.half_period(max(levels.ramp(slew_s, sense) for sense in SENSES))
    clock_wave, data_wave, edges, stop = flop_waves(flop, vdd, slew_s, half, levels)
    ports = " ".join(port.lower() for port in subckt_ports(netlist, cell))
    out = flop.output.lower()
    clk = flop.clock.lower()
    clock_sense = flop.clock_edge
    trigger = spice_number(levels.input[clock_sense] * vdd)
    step = max_step(slew_s)

    lines = []
    measures = []
    for index, load in enumerate(loads_f):
        lines += [f"alterparam cl={spice_number(load)}", "reset",
                  f"tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)} uic"]
        for which, edge, sense in ((1, edges[1], "rise"), (2, edges[2], "fall")):
            after = spice_number(edge - half / 2)
            target = spice_number(levels.output[sense] * vdd)
            lower, upper = levels.slew_lower[sense] * vdd, levels.slew_upper[sense] * vdd
            first, second = (lower, upper) if sense == "rise" else (upper, lower)
            lines += [
                f"meas tran cq_{sense}_{index} trig v({clk}) val={trigger} td={after} "
                f"{clock_sense}=1 targ v({out}) val={target} td={after} {sense}=1",
                f"meas tran tr_{sense}_{index} trig v({out}) val={spice_number(first)} td={after} "
                f"{sense}=1 targ v({out}) val={spice_number(second)} td={after} {sense}=1",
                f"meas tran end_{sense}_{index} find v({out}) at={spice_number(edge + half * 0.9)}",
            ]
            measures += [f"cq_{sense}_{index}", f"tr_{sense}_{index}", f"end_{sense}_{index}"]

    text = render("clock_to_q.sp", cell=cell, corner=corner.name, slew_ps=f"{slew_s * 1e12:g}",
                  models=corner.models, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=spice_number(vdd), first_load=spice_number(loads_f[0]),
                  clock_wave=clock_wave, data_wave=data_wave, ports=ports, output=out,
                  control="\n".join(lines))
    name = f"{corner.name}/clock_to_q/{cell}/slew_{slew_s * 1e12:g}ps"
    return Deck(name, text, includes=(corner.models, netlist), measures=tuple(measures),
                transients=len(loads_f))


def read_row(result, vdd, count, deck_path):
    """Delays and slews of one row in ps; a wrong stored level is a CharacterisationError."""
    names = ("end_rise", "end_fall", "cq_rise", "cq_fall", "tr_rise", "tr_fall")
    values = finite_measures(result, [f"{name}_{index}" for index in range(count)
                                       for name in names], deck_path)
    row = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": []}
    for index in range(count):
        high = values[f"end_rise_{index}"]
        low = values[f"end_fall_{index}"]
        if abs(high - vdd) > LEVEL_TOLERANCE * vdd or abs(low) > LEVEL_TOLERANCE * vdd:
            raise CharacterisationError(f"{deck_path}: point {index} stored {high:.3f} V and "
                                        f"{low:.3f} V, not the rails")
        for name in ("cq_rise", "cq_fall", "tr_rise", "tr_fall"):
            if values[f"{name}_{index}"] <= 0:
                raise CharacterisationError(f"{deck_path}: {name}_{index} is not positive")
        row["cell_rise"].append(values[f"cq_rise_{index}"] * 1e12)
        row["cell_fall"].append(values[f"cq_fall_{index}"] * 1e12)
        row["rise_transition"].append(values[f"tr_rise_{index}"] * 1e12)
        row["fall_transition"].append(values[f"tr_fall_{index}"] * 1e12)
    return row


def window_deck(kit, corner, cell, netlist, slews_s, loads_f, levels=None):
    """The slowest grid point with a long window, which sizes the corner's phases."""
    probe = Window(margin_s=_round_up(1e-9 / corner.vdd ** 2, 100e-12))
    deck = clock_to_q_row(kit, corner, cell, netlist, max(slews_s), [max(loads_f)], probe,
                          levels)
    deck.name = f"{corner.name}/window/{cell}"
    return deck


def window_from(result, deck, vdd):
    row = read_row(result, vdd, 1, deck.path)
    slowest = max(row["cell_rise"][0] + row["rise_transition"][0],
                  row["cell_fall"][0] + row["fall_transition"][0]) * 1e-12
    return Window(margin_s=_round_up(2 * slowest, 10e-12))


def size_window(runner, kit, corner, cell, netlist, slews_s, loads_f, levels=None):
    """Run the slowest grid point with a long window and size the corner's phases from it."""
    deck = window_deck(kit, corner, cell, netlist, slews_s, loads_f, levels)
    return window_from(runner.run([deck], label=f"{corner.name} window, {cell}")[0], deck,
                       corner.vdd)


def clock_to_q_decks(kit, corner, cell, netlist, header, window):
    levels = check_thresholds(header)
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    loads_f = [load * 1e-15 for load in loads_ff]
    return [clock_to_q_row(kit, corner, cell, netlist, slew * 1e-12, loads_f, window, levels)
            for slew in slews_ps]


def arc_tables(cell, header, decks, results, vdd):
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    tables = ArcTables(cell, list(slews_ps), list(loads_ff))
    for deck, result in zip(decks, results):
        row = read_row(result, vdd, len(loads_ff), deck.path)
        for name, values in row.items():
            getattr(tables, name).append(values)
    return tables
