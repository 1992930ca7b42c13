import math
from dataclasses import dataclass, field

from tocsin.kit import KitError, read_header, stage_gate_nets, subckt_ports, trace_output_stage
from tocsin.spice import Deck, max_step, render, spice_number

RAMP_PER_SLEW = 1.0 / 0.8          # a straight ramp's 0-100% time over its 10-90% time
DATA_SLEW_S = 20e-12
LEVEL_TOLERANCE = 0.1              # a settled output lies within 10% of VDD of its rail
LEAD_S = 10e-12                    # the stored state alone, before the first clock edge
SETUP_V2_S = 0.15e-9               # D settled before the second edge, times VDD squared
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
    """Phase after each capturing clock edge, sized for each load.

    With probes, the margin for a load is twice its slowest delay plus output slew,
    interpolated in load between the probed points at the grid's largest slew. Without, every
    load takes margin_s.
    """
    margin_s: float = 0.0
    probes: tuple = ()             # (load in F, delay plus output slew in s), by load

    def margin(self, load_f):
        if not self.probes:
            return self.margin_s
        (low, slow_low), (high, slow_high) = self.probes[0], self.probes[-1]
        if high == low:
            return _round_up(2 * max(slow_low, slow_high), 10e-12)
        slowest = slow_low + (slow_high - slow_low) * (load_f - low) / (high - low)
        return _round_up(2 * max(slowest, slow_low, 0.0), 10e-12)

    def phase(self, ramp_s, load_f):
        return _round_up(ramp_s + self.margin(load_f), 10e-12)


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
def setup_allowance(vdd):
    """Time from D settled to the second capturing edge, 310 ps at 0.7 V.

    It scales as 1/VDD², as the probe's long phase does.
    """
    return _round_up(SETUP_V2_S / vdd ** 2, 10e-12)


def flop_times(flop, slew_s, high_s, levels, setup_s):
    """Event times of one transient that starts from the stored state.

    The clock's first capturing edge starts LEAD_S after t = 0 and the phase after it lasts
    high_s. D changes as the clock returns to idle, and the second capturing edge starts setup_s
    after D has settled. The edges returned are the capturing clock's crossings of its input
    threshold.
    """
    active_ramp = levels.ramp(slew_s, flop.clock_edge)
    idle_ramp = levels.ramp(slew_s, "fall" if flop.clock_edge == "rise" else "rise")
    threshold = levels.input[flop.clock_edge]
    capture = active_ramp * (threshold if flop.clock_edge == "rise" else 1 - threshold)
    data_level = flop_data(flop)[0]
    data_ramp = levels.ramp(DATA_SLEW_S, "fall" if data_level else "rise")
    idle = LEAD_S + high_s + idle_ramp
    second = idle + data_ramp + setup_s
    edges = [LEAD_S + capture, second + capture]
    return {"active_ramp": active_ramp, "idle_ramp": idle_ramp, "data_ramp": data_ramp,
            "idle": idle, "second": second, "edges": edges, "stop": edges[1] + high_s}


def flop_data(flop):
    """D before and after the first capturing edge: the first capture makes the output rise."""
    first = 0 if flop.output_level(0) == 1 else 1
    return first, 1 - first


def flop_waves(flop, vdd, slew_s, levels, setup_s, high="high"):
    """Clock and data PWL text of a transient from the stored state, in the parameter high.

    The output is stored low. The first capturing edge makes it rise and the second, after D
    has toggled, makes it fall.
    """
    if flop.clock_edge == "rise":
        idle, active = 0.0, vdd
    else:
        idle, active = vdd, 0.0
    times = flop_times(flop, slew_s, 0.0, levels, setup_s)

    def at(offset, level, after_high=True):
        time = f"{{{offset:.9g}+{high}}}" if after_high else f"{offset:.9g}"
        return f"{time} {spice_number(level)}"

    clock = [at(0.0, idle, False), at(LEAD_S, idle, False),
             at(LEAD_S + times["active_ramp"], active, False), at(LEAD_S, active),
             at(times["idle"], idle), at(times["second"], idle),
             at(times["second"] + times["active_ramp"], active)]
    before, after = flop_data(flop)
    data = [at(0.0, before * vdd, False), at(times["idle"], before * vdd),
            at(times["idle"] + times["data_ramp"], after * vdd)]
    return " ".join(clock), " ".join(data)


def stored_state(kit, netlist, cell, vdd, output_level):
    """The .ic line that stores output_level, set on the node that drives the output stage."""
    flop = FLOPS[cell]
    stage = trace_output_stage(kit.cdl_netlist, cell)
    if stage.output != flop.output:
        raise KitError(kit.cdl_netlist, f"output stage of {cell} on {flop.output}, found on "
                                        f"{stage.output}")
    level = spice_number((1 - output_level) * vdd)
    nodes = stage_gate_nets(netlist, cell, flop.output)
    return ".ic " + " ".join(f"v(xdut.{node.lower()})={level}" for node in nodes)


def clock_to_q_row(kit, corner, cell, netlist, slew_s, loads_f, window, levels=None,
                   setup_s=None):
    """One deck for a grid row: every load at one clock slew, both output edges.

    Each transient starts from the operating point with the output stored low, and its phase is
    sized for its own load. The levels are those of the kit's own header and the setup
    allowance that of the corner unless given.
    """
    if levels is None:
        levels = kit_levels(kit)
    flop = FLOPS[cell]
    vdd = corner.vdd
    ramp = max(levels.ramp(slew_s, sense) for sense in SENSES)
    setup = setup_allowance(vdd) if setup_s is None else setup_s
    clock_wave, data_wave = flop_waves(flop, vdd, slew_s, levels, setup)
    ports = " ".join(port.lower() for port in subckt_ports(netlist, cell))
    out = flop.output.lower()
    clk = flop.clock.lower()
    clock_sense = flop.clock_edge
    trigger = spice_number(levels.input[clock_sense] * vdd)
    step = max_step(slew_s)

    lines = []
    measures = []
    for index, load in enumerate(loads_f):
        high = window.phase(ramp, load)
        times = flop_times(flop, slew_s, high, levels, setup)
        lines += [f"alterparam cl={spice_number(load)}", f"alterparam high={spice_number(high)}",
                  "reset", f"tran {spice_number(step)} {spice_number(times['stop'])} 0 "
                  f"{spice_number(step)}",
                  f"meas tran start_{index} find v({out}) at=0"]
        measures.append(f"start_{index}")
        for edge, after, sense in ((times["edges"][0], 0.0, "rise"),
                                   (times["edges"][1], times["idle"], "fall")):
            after = spice_number(after)
            target = spice_number(levels.output[sense] * vdd)
            lower, upper = levels.slew_lower[sense] * vdd, levels.slew_upper[sense] * vdd
            first, second = (lower, upper) if sense == "rise" else (upper, lower)
            lines += [
                f"meas tran cq_{sense}_{index} trig v({clk}) val={trigger} td={after} "
                f"{clock_sense}=1 targ v({out}) val={target} td={after} {sense}=1",
                f"meas tran tr_{sense}_{index} trig v({out}) val={spice_number(first)} td={after} "
                f"{sense}=1 targ v({out}) val={spice_number(second)} td={after} {sense}=1",
                f"meas tran end_{sense}_{index} find v({out}) at={spice_number(edge + high * 0.9)}",
            ]
            measures += [f"cq_{sense}_{index}", f"tr_{sense}_{index}", f"end_{sense}_{index}"]
        # the row's process would otherwise hold every transient's vectors to its end
        lines.append("destroy all")

    text = render("clock_to_q.sp", cell=cell, corner=corner.name, slew_ps=f"{slew_s * 1e12:g}",
                  models=corner.models, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=spice_number(vdd), first_load=spice_number(loads_f[0]),
                  first_high=spice_number(window.phase(ramp, loads_f[0])),
                  stored=stored_state(kit, netlist, cell, vdd, 0),
                  clock_wave=clock_wave, data_wave=data_wave, ports=ports, output=out,
                  control="\n".join(lines))
    name = f"{corner.name}/clock_to_q/{cell}/slew_{slew_s * 1e12:g}ps"
    return Deck(name, text, includes=(corner.models, netlist), measures=tuple(measures),
                transients=len(loads_f))


def read_row(result, vdd, count, deck_path):
    """Delays and slews of one row in ps; a wrong stored level is a CharacterisationError."""
    names = ("start", "end_rise", "end_fall", "cq_rise", "cq_fall", "tr_rise", "tr_fall")
    values = finite_measures(result, [f"{name}_{index}" for index in range(count)
                                       for name in names], deck_path)
    row = {"cell_rise": [], "cell_fall": [], "rise_transition": [], "fall_transition": []}
    for index in range(count):
        start = values[f"start_{index}"]
        if abs(start) > LEVEL_TOLERANCE * vdd:
            raise CharacterisationError(f"{deck_path}: point {index} started at {start:.3f} V, "
                                        "not the stored 0 V")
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
    """The largest slew at the smallest and largest load, with a long phase, which sizes the
    phase of every grid point."""
    probe = Window(margin_s=_round_up(1e-9 / corner.vdd ** 2, 100e-12))
    deck = clock_to_q_row(kit, corner, cell, netlist, max(slews_s), [min(loads_f), max(loads_f)],
                          probe, levels)
    deck.name = f"{corner.name}/window/{cell}"
    return deck


def window_from(result, deck, vdd, loads_f):
    """Phases sized from the probed points of window_deck."""
    row = read_row(result, vdd, 2, deck.path)
    probes = []
    for index, load in enumerate(sorted([min(loads_f), max(loads_f)])):
        slowest = max(row["cell_rise"][index] + row["rise_transition"][index],
                      row["cell_fall"][index] + row["fall_transition"][index]) * 1e-12
        probes.append((load, slowest))
    return Window(probes=tuple(probes))


def size_window(runner, kit, corner, cell, netlist, slews_s, loads_f, levels=None):
    """Run the probed points and size each grid point's phase from them."""
    deck = window_deck(kit, corner, cell, netlist, slews_s, loads_f, levels)
    return window_from(runner.run([deck], label=f"{corner.name} window, {cell}")[0], deck,
                       corner.vdd, loads_f)


def clock_to_q_decks(kit, corner, cell, netlist, header, window):
    levels = check_thresholds(header)
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    loads_f = [load * 1e-15 for load in loads_ff]
    return [clock_to_q_row(kit, corner, cell, netlist, slew * 1e-12, loads_f, window, levels)
            for slew in slews_ps]


# CI SAMPLE SUB-GRID
@dataclass(frozen=True)
class GridPart:
    """A clock-to-Q deck and the grid indices of its slew and of each of its loads."""
    deck: Deck
    slew_index: int
    load_indices: tuple


def sample_indices(count):
    """First, middle and last index of an axis of count values."""
    if count < 3:
        raise CharacterisationError(f"an axis of {count} values has no first, middle and last")
    return (0, count // 2, count - 1)


def grid_parts(kit, corner, cell, netlist, header, window, sample=False):
    """The clock-to-Q decks of the grid, or of the sample's sub-grid alone.

    The sub-grid's points have decks of their own, so that the sample and the full run
    simulate them in the very same decks and write the same values.
    """
    levels = check_thresholds(header)
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    kept_slews, kept_loads = sample_indices(len(slews_ps)), sample_indices(len(loads_ff))
    other_loads = tuple(index for index in range(len(loads_ff)) if index not in kept_loads)
    parts = []
    for slew_index, slew in enumerate(slews_ps):
        if slew_index in kept_slews:
            groups = [("_sample", kept_loads)] + ([] if sample else [("_rest", other_loads)])
        elif sample:
            continue
        else:
            groups = [("", tuple(range(len(loads_ff))))]
        for suffix, indices in groups:
            deck = clock_to_q_row(kit, corner, cell, netlist, slew * 1e-12,
                                  [loads_ff[index] * 1e-15 for index in indices], window, levels)
            deck.name += suffix
            parts.append(GridPart(deck, slew_index, indices))
    return parts


def arc_tables(cell, header, parts, results, vdd, sample=False):
    """Delay and slew tables of the grid, or of the sample's sub-grid, from grid_parts."""
    slews_ps, loads_ff = header.indices["delay_template_7x7"]
    slew_indices = sample_indices(len(slews_ps)) if sample else tuple(range(len(slews_ps)))
    load_indices = sample_indices(len(loads_ff)) if sample else tuple(range(len(loads_ff)))
    found = {}
    for part, result in zip(parts, results, strict=True):
        row = read_row(result, vdd, len(part.load_indices), part.deck.path)
        for name, values in row.items():
            for load_index, value in zip(part.load_indices, values, strict=True):
                key = (name, part.slew_index, load_index)
                if key in found:
                    raise CharacterisationError(f"{part.deck.path}: {name} at slew index "
                                                f"{part.slew_index}, load index {load_index} "
                                                "is given twice")
                found[key] = value

    tables = ArcTables(cell, [slews_ps[index] for index in slew_indices],
                       [loads_ff[index] for index in load_indices])
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for slew_index in slew_indices:
            missing = [index for index in load_indices if (name, slew_index, index) not in found]
            if missing:
                raise CharacterisationError(f"{cell}: no {name} at slew index {slew_index}, "
                                            f"load indices {missing}")
            getattr(tables, name).append([found[(name, slew_index, index)]
                                          for index in load_indices])
    return tables
