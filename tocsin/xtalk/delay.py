import math

from tocsin.cell.timing import FLOPS, RAMP_PER_SLEW, Flop
from tocsin.kit import KitError, stage_gate_nets, stored_nets, subckt_ports, trace_output_stage
from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.xtalk.glitch import (RAIL_FRACTION, measured, XtalkError, route_lines, segment_values,
                                 window)
from tocsin.xtalk.nets import route

EDGES = ("rise", "fall")           # of the victim's output
AGGRESSORS = ("quiet", "against", "with")
KINDS = {"against": "push-out", "with": "speed-up"}
CLOCK_SLEW_S = 20e-12
# The clock moves 200 ps after t = 0, so that an aggressor can switch well before the victim
CLOCK_LEAD_S = 200e-12
CLOCK_HALF_S = CLOCK_LEAD_S + CLOCK_SLEW_S * RAMP_PER_SLEW / 2   # the clock's 50% point
CLOCK_TOLERANCE_S = 0.01e-12
# Clock to output is a fixed allowance added to the quiet window. It is generous at tt, where
# DFFHQNx1 switches its pin in about 100 ps on 70 um of M2, and is not scaled for a slower corner.
CLOCK_TO_OUTPUT_S = 200e-12
HALF = 0.5                         # of VDD: every arrival
SETTLED_FRACTION = 0.1             # of VDD: the far end at its new rail at the end of the window
SETTLE_BAND = 0.02                 # of VDD: around the new rail, the quiet far end's settle time
# The earliest offset puts a 30 ps aggressor's ramp just after t = 0 on 70 um of M2, so a
# slower aggressor or a shorter route needs a later list
OFFSETS_PS = tuple(range(-120, 61, 15))   # from the quiet far-end arrival
EXTEND_LIMIT = 20
REFINE_ROUNDS = 4                  # two offsets each
RETURN_S = 0.1e-12                 # a change under this has returned to zero
MEASURES = ("far0", "clk", "pin", "far", "end", "inhi", "inlo")
QUIET_MEASURES = ("settle", "peak")
# of VDD: the stage input's last crossings, through which its straight line is drawn
INPUT_LEVELS = (0.8, 0.2)


# SWITCHING CELL
# cells whose clock, data pin and output level are known, so their output can be switched. The
# latch DHLx2 is clocked into transparency, and DFFLQx4 captures on the falling clock.
SWITCHING = dict(FLOPS)
SWITCHING.update({
    "DFFLQx4_ASAP7_75t_R": Flop("CLK", "D", "Q", "fall", False),
    "DHLx2_ASAP7_75t_R": Flop("CLK", "D", "Q", "rise", False),
})


def switching_cell(kit, netlist, cell, edge, vdd):
    """Clock and data nets and levels, the cell's port list, its output, the stage input's
    probe, and the .ic line that stores the old output level."""
    if edge not in EDGES:
        raise XtalkError(f"edge {edge!r} is not rise or fall")
    flop = SWITCHING.get(cell)
    if flop is None:
        raise XtalkError(f"{cell}: not a flop with a known clock and data pin")
    stage = trace_output_stage(kit.cdl_netlist, cell)
    if stage.output != flop.output:
        raise KitError(kit.cdl_netlist, f"output stage of {cell} on {flop.output}, found on "
                                        f"{stage.output}")
    ports = subckt_ports(netlist, cell)
    others = [port for port in ports
              if port not in ("VDD", "VSS", flop.clock, flop.data, flop.output)]
    if others:
        raise XtalkError(f"{cell}: input {', '.join(others)} has no level")
    new = 1 if edge == "rise" else 0
    data = next(level for level in (0, 1) if flop.output_level(level) == new)

    idle, active = (0.0, vdd) if flop.clock_edge == "rise" else (vdd, 0.0)
    ramp = CLOCK_SLEW_S * RAMP_PER_SLEW
    wave = " ".join(f"{spice_number(time)} {spice_number(level)}"
                    for time, level in ((0.0, idle), (CLOCK_LEAD_S, idle),
                                        (CLOCK_LEAD_S + ramp, active)))

    nets, same = stored_nets(netlist, cell, flop.output)
    level = (new == 0) == same
    stored = ".ic " + " ".join(f"v(xdut.{net.lower()})={spice_number(level * vdd)}"
                               for net in nets)
    # The stage input is probed at the first gate net of its devices
    probe = f"xdut.{stage_gate_nets(netlist, cell, flop.output)[0].lower()}"
    return {"clock": flop.clock.lower(), "clock_wave": wave, "input": probe,
            "clock_edge": flop.clock_edge, "data": flop.data.lower(),
            "data_level": spice_number(data * vdd),
            "ports": " ".join(port.lower() for port in ports), "output": flop.output.lower(),
            "stored": stored}


# CASES
def case_label(point, aggressor, offset_s):
    if offset_s is None:
        return f"{point.label}, {aggressor} aggressor"
    return f"{point.label}, {aggressor} aggressor at {offset_s * 1e12:.4g} ps"


def aggressor_wave(point, aggressor, offset_s, edge, vdd):
    """Start level, end level and ramp start of the aggressor; a quiet one sits at the
    victim's starting rail."""
    start = 0.0 if edge == "rise" else vdd
    other = vdd - start
    if aggressor == "quiet":
        if offset_s is not None:
            raise XtalkError(f"{case_label(point, aggressor, offset_s)}: a quiet aggressor "
                             "has no offset")
        return start, start, CLOCK_LEAD_S
    if aggressor not in AGGRESSORS:
        raise XtalkError(f"aggressor {aggressor!r} is not one of {', '.join(AGGRESSORS)}")
    if offset_s is None:
        raise XtalkError(f"{point.label}: a switching aggressor needs an offset")
    ramp_start = offset_s - point.slew_ps * 1e-12 / 2
    # The operating point takes the aggressor's level at t = 0, so its ramp must start later
    if not ramp_start > 0:
        raise XtalkError(f"{case_label(point, aggressor, offset_s)}: the aggressor's ramp "
                         f"starts at {ramp_start * 1e12:.4g} ps, not after t = 0")
    if aggressor == "against":
        return other, start, ramp_start
    return start, other, ramp_start


def case_stop(point, layers, far_load_f, resistance, ramp_start):
    """The quiet window of the point after the clock's lead and the clock-to-output allowance,
    moved out by as much as the aggressor's ramp starts after the clock."""
    base = window(point, layers, far_load_f, resistance)
    return base + CLOCK_LEAD_S + CLOCK_TO_OUTPUT_S + max(0.0, ramp_start - CLOCK_LEAD_S)


def offset_stop(stop_s, settle_s, ramp_end_s):
    """Stop of a switching case, in s from t = 0, given its case_stop and the point's quiet
    settle time.

    The quiet far end takes settle_s - CLOCK_HALF_S from the clock edge to within SETTLE_BAND
    of its rail, and the case gives that whole response after the later of the quiet settle
    time and the end of the aggressor's ramp, never more than case_stop.
    """
    if not all(math.isfinite(value) for value in (stop_s, settle_s, ramp_end_s)):
        raise XtalkError(f"stop {stop_s}, settle time {settle_s} or ramp end {ramp_end_s} is not "
                         "a number")
    if not settle_s > CLOCK_HALF_S:
        raise XtalkError(f"the quiet far end settles at {settle_s * 1e12:.4f} ps, not after the "
                         f"clock's 50% point at {CLOCK_HALF_S * 1e12:.4f} ps")
    response = settle_s - CLOCK_HALF_S
    return min(stop_s, max(settle_s, ramp_end_s) + response)


def settle_level(edge, vdd):
    """Level and sense of the far end's last entry into SETTLE_BAND around its new rail."""
    if edge not in EDGES:
        raise XtalkError(f"edge {edge!r} is not rise or fall")
    if edge == "rise":
        return (1 - SETTLE_BAND) * vdd, "rise"
    return SETTLE_BAND * vdd, "fall"


# REFERENCE
def delay_deck(kit, corner, cell, netlist, edge, form, cases, layers, far_load_f, resistance,
               models=None, settles=None):
    """One deck for every case of one route form, the cell's output switching to edge.

    A case is (point, aggressor, offset_s), with offset_s the time of the aggressor's 50%
    point from t = 0, or None when it is quiet. resistance sizes the window only. settles maps
    a point to its quiet settle time in s from t = 0, which shortens the window of its
    switching cases by offset_stop; a quiet case keeps case_stop and measures its settle time.
    """
    cases = [case for case in cases if case[0].form == form]
    if not cases:
        raise XtalkError(f"no {form} case to simulate")
    vdd = corner.vdd
    cell_lines = switching_cell(kit, netlist, cell, edge, vdd)
    output = cell_lines["output"]
    elements = route(cases[0][0], layers, far_load_f)
    lines, far = route_lines(elements, output)
    half = spice_number(HALF * vdd)
    clock, clock_sense = cell_lines["clock"], cell_lines["clock_edge"]
    probe = cell_lines["input"]
    high, low = (spice_number(level * vdd) for level in INPUT_LEVELS)
    input_edge = "fall" if edge == "rise" else "rise"
    level, sense = settle_level(edge, vdd)
    extreme = "max" if edge == "rise" else "min"

    control = []
    measures = []
    parameters = []
    for index, (point, aggressor, offset_s) in enumerate(cases):
        values = segment_values(point, layers, far_load_f)
        values["afrom"], values["ato"], values["astart"] = aggressor_wave(point, aggressor,
                                                                          offset_s, edge, vdd)
        parameters.append(values)
        stop = case_stop(point, layers, far_load_f, resistance, values["astart"])
        if aggressor != "quiet" and settles is not None:
            if point not in settles:
                raise XtalkError(f"{case_label(point, aggressor, offset_s)}: no quiet settle "
                                 "time")
            try:
                stop = offset_stop(stop, settles[point], values["astart"] + values["tr"])
            except XtalkError as error:
                raise XtalkError(f"{case_label(point, aggressor, offset_s)}: {error}") from None
        step = spice_number(max_step(min(point.slew_ps * 1e-12, CLOCK_SLEW_S)))
        last = spice_number(stop - 2 * float(step))
        control += [f"alterparam {name}={spice_number(value)}" for name, value in values.items()]
        control += ["reset", f"tran {step} {spice_number(stop)} 0 {step}",
                    f"meas tran far0_{index} find v({far}) at=0",
                    f"meas tran clk_{index} when v({clock})={half} {clock_sense}=1",
                    f"meas tran pin_{index} when v({output})={half} {edge}=last",
                    f"meas tran far_{index} when v({far})={half} {edge}=last",
                    f"meas tran end_{index} find v({far}) at={last}",
                    f"meas tran inhi_{index} when v({probe})={high} {input_edge}=last",
                    f"meas tran inlo_{index} when v({probe})={low} {input_edge}=last"]
        names = MEASURES
        if aggressor == "quiet":
            control += [f"meas tran settle_{index} when v({far})={spice_number(level)} "
                        f"{sense}=last",
                        f"meas tran peak_{index} {extreme} v({far})"]
            names += QUIET_MEASURES
        control.append("destroy all")
        measures += [f"{name}_{index}" for name in names]

    text = render("xtalk_delay.sp", cell=cell, edge=edge, form=form, corner=corner.name,
                  models=models or corner.models, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=spice_number(vdd), clock=clock, clock_wave=cell_lines["clock_wave"],
                  data=cell_lines["data"], data_level=cell_lines["data_level"],
                  ports=cell_lines["ports"], route=lines,
                  **{name: spice_number(value) for name, value in parameters[0].items()},
                  stored=cell_lines["stored"], control="\n".join(control))
    return Deck(f"{corner.name}/xtalk_delay/{cell}/{edge}_{form}", text,
                includes=(models or corner.models, netlist), measures=tuple(measures),
                transients=len(cases)), cases


def read_delays(result, deck_path, cases, vdd, edge):
    """Pin and far-end arrivals in ps from the clock's 50% crossing, and the far end's
    arrival and the stage input's last crossings of INPUT_LEVELS in s from t = 0, one set per
    case; a quiet case adds the far end's settle time in s from t = 0."""
    if edge not in EDGES:
        raise XtalkError(f"edge {edge!r} is not rise or fall")
    values = result["measures"]
    start, end_rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    outward = 1 if edge == "rise" else -1
    found = []
    for index, (point, aggressor, offset_s) in enumerate(cases):
        label = case_label(point, aggressor, offset_s)
        where = f"{deck_path}: {label}"
        far0, clock, pin, far, end, high, low = measured(values, MEASURES, index, where)
        if abs(far0 - start) > RAIL_FRACTION * vdd:
            raise XtalkError(f"{deck_path}: {label}: far end at {far0:.4f} V at t = 0, off its "
                             f"{start:g} V rail")
        if abs(end - end_rail) > SETTLED_FRACTION * vdd:
            raise XtalkError(f"{deck_path}: {label}: far end at {end:.4f} V at the end of the "
                             f"window, not settled at {end_rail:g} V")
        if abs(clock - CLOCK_HALF_S) > CLOCK_TOLERANCE_S:
            raise XtalkError(f"{deck_path}: {label}: the clock crosses 50% at "
                             f"{clock * 1e12:.4f} ps, not at {CLOCK_HALF_S * 1e12:.4f} ps")
        if not (pin > clock and far > clock):
            raise XtalkError(f"{deck_path}: {label}: an arrival before the clock edge")
        row = {"pin_ps": (pin - clock) * 1e12, "far_ps": (far - clock) * 1e12,
               "far_s_abs": far, "input_high_s": high, "input_low_s": low}

        # The band's inner edge is crossed last at settle, so the far end must stay inside the
        # outer edge throughout and be inside the band at the end of the window
        if aggressor == "quiet":
            settle, peak = measured(values, QUIET_MEASURES, index, where)
            band = SETTLE_BAND * vdd
            if outward * (peak - end_rail) > band:
                raise XtalkError(f"{where}: far end reaches {peak:.4f} V, past the "
                                 f"{SETTLE_BAND:g} VDD band around {end_rail:g} V")
            if abs(end - end_rail) > band:
                raise XtalkError(f"{where}: far end at {end:.4f} V at the end of the window, "
                                 f"outside the {SETTLE_BAND:g} VDD band around {end_rail:g} V")
            if not settle > far:
                raise XtalkError(f"{where}: the far end settles at {settle * 1e12:.4f} ps, not "
                                 f"after its arrival at {far * 1e12:.4f} ps")
            row["settle_s"] = settle
        found.append(row)
    return found


# OFFSET SEARCH
def pick(kind, offsets, arrivals):
    """Index of the kept offset: the latest far-end arrival for push-out, the earliest for
    speed-up. A tie keeps the first."""
    if kind not in KINDS:
        raise XtalkError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if not offsets or len(offsets) != len(arrivals):
        raise XtalkError(f"{len(offsets)} offsets and {len(arrivals)} arrivals")
    if not all(math.isfinite(arrival) for arrival in arrivals):
        raise XtalkError(f"an arrival is not a number: {arrivals}")
    choose = max if kind == "against" else min
    return choose(range(len(arrivals)), key=lambda index: arrivals[index])


def search(kind, quiet_far_s, simulate, offsets_ps=OFFSETS_PS, limit=EXTEND_LIMIT,
           refine=REFINE_ROUNDS, where="sweep", strict=True):
    """Kept aggressor offset of one case and its far-end arrival, both in s from t = 0.

    simulate takes a list of aggressor 50% times and gives the far-end arrival of each. The
    steps are those of search_steps.
    """
    steps = search_steps(kind, quiet_far_s, offsets_ps, limit, refine, where, strict)
    return drive({0: steps}, lambda requests: {0: simulate(requests[0])})[0]


def drive(searches, simulate_all):
    """Results of several searches run side by side, keyed as searches is.

    Each round gathers the offsets every unfinished search asks for, and simulate_all takes
    them keyed alike and gives back the arrivals keyed alike, so one batch of decks serves a
    round.
    An answer that is an exception is raised inside its search.
    """
    requests = {}
    results = {}
    for key, steps in searches.items():
        try:
            requests[key] = next(steps)
        except StopIteration as stop:
            results[key] = stop.value
    while requests:
        answers = simulate_all(requests)
        following = {}
        for key in requests:
            steps = searches[key]
            try:
                if isinstance(answers[key], Exception):
                    following[key] = steps.throw(answers[key])
                else:
                    following[key] = steps.send(answers[key])
            except StopIteration as stop:
                results[key] = stop.value
        requests = following
    return results


def guarded(steps):
    """A search whose XtalkError ends it with {"error": message} in place of its result."""
    try:
        return (yield from steps)
    except XtalkError as error:
        return {"error": str(error)}


def search_steps(kind, quiet_far_s, offsets_ps=OFFSETS_PS, limit=EXTEND_LIMIT,
                 refine=REFINE_ROUNDS, where="sweep", strict=True):
    """The offset search of one case as a generator: it yields lists of aggressor 50% times,
    is sent the far-end arrival of each, and returns the kept offset.

    The list runs over offsets_ps from the quiet arrival and is extended at its spacing until the
    change returns to zero, for at most limit more offsets. Then, refine times, the offsets
    halfway between the kept offset and each of its neighbours are simulated. The kept offset is
    picked from every offset simulated. Returns it, its arrival, every offset and arrival, and
    how many of them the sweep took.

    A kept offset at either end of the sweep is an error, or with strict false is returned
    unrefined with "end" naming the end.
    """
    if kind not in KINDS:
        raise XtalkError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    name = f"{where}: {KINDS[kind]}"
    if len(offsets_ps) < 3 or any(b <= a for a, b in zip(offsets_ps, offsets_ps[1:])):
        raise XtalkError(f"{name}: offsets {list(offsets_ps)} are not three or more, rising")

    def checked(offsets, arrivals):
        arrivals = list(arrivals)
        if len(arrivals) != len(offsets):
            raise XtalkError(f"{name}: {len(arrivals)} arrivals for {len(offsets)} offsets")
        if not all(math.isfinite(arrival) for arrival in arrivals):
            raise XtalkError(f"{name}: an arrival is not a number: {arrivals}")
        return arrivals

    def at(offset):
        return f"{(offset - quiet_far_s) * 1e12:+.4g} ps"

    # sweep
    offsets = [quiet_far_s + offset * 1e-12 for offset in offsets_ps]
    arrivals = checked(offsets, (yield list(offsets)))
    spacing = offsets[-1] - offsets[-2]
    added = 0
    while abs(arrivals[-1] - quiet_far_s) >= RETURN_S:
        if added == limit:
            raise XtalkError(f"{name}: the far end still moves "
                             f"{(arrivals[-1] - quiet_far_s) * 1e12:+.4g} ps at offset "
                             f"{at(offsets[-1])}, {limit} offsets past the list")
        offsets.append(offsets[-1] + spacing)
        arrivals += checked(offsets[-1:], (yield offsets[-1:]))
        added += 1
    swept = len(offsets)

    # An early aggressor can still move the arrival most, on a long route whose far end
    # switches late, so the sweep also grows at its early end while the pick sits there
    index = pick(kind, offsets, arrivals)
    earlier = 0
    while index == 0 and earlier < limit:
        offsets.insert(0, offsets[0] - spacing)
        arrivals.insert(0, checked(offsets[:1], (yield offsets[:1]))[0])
        earlier += 1
        swept += 1
        index = pick(kind, offsets, arrivals)
    if index in (0, swept - 1):
        end = "first" if index == 0 else "last"
        if strict:
            raise XtalkError(f"{name}: the kept offset {at(offsets[index])} is the {end} of the "
                             "sweep")
        return {"offset_s": offsets[index], "far_s": arrivals[index], "offsets_s": offsets,
                "arrivals_s": arrivals, "swept": swept, "end": end}

    # The kept offset's neighbours bracket the extreme, which lies at a cliff for push-out and
    # can lie inside either neighbouring interval for speed-up, so each round simulates the
    # middle of both intervals
    for _ in range(refine):
        order = sorted(range(len(offsets)), key=lambda index: offsets[index])
        place = order.index(pick(kind, offsets, arrivals))
        kept = offsets[order[place]]
        middles = [(kept + offsets[order[place + step]]) / 2 for step in (-1, 1)]
        offsets += middles
        arrivals += checked(middles, (yield middles))

    index = pick(kind, offsets, arrivals)
    return {"offset_s": offsets[index], "far_s": arrivals[index], "offsets_s": offsets,
            "arrivals_s": arrivals, "swept": swept}


# REFERENCE CASES
def simulated_cases(runner, kit, corner, plans, layers, far_load_f, models=None, label="switching",
                    kinds=tuple(KINDS)):
    """Quiet arrival and the kept push-out and speed-up (those of kinds) of every planned
    point, simulated.

    plans maps (cell, edge) to (netlist, window resistance, points). Returns, keyed by (cell,
    edge, point), the quiet run's row with the two kept searches, or the error that stopped
    the point. The searches of every point run side by side, one batch of decks a round, and
    each offset case runs to offset_stop from its point's quiet settle time.
    """
    vdd = corner.vdd
    quiet_decks = []
    for (cell, edge), (netlist, resistance, points) in plans.items():
        for form in {point.form for point in points}:
            cases = [(point, "quiet", None) for point in points if point.form == form]
            deck, cases = delay_deck(kit, corner, cell, netlist, edge, form, cases, layers,
                                     far_load_f, resistance, models)
            quiet_decks.append((cell, edge, deck, cases))
    results = runner.run([deck for _, _, deck, _ in quiet_decks], label=f"{label}, quiet")

    found = {}
    searches = {}
    for (cell, edge, deck, cases), result in zip(quiet_decks, results):
        for (point, _, _), row in zip(cases, read_delays(result, deck.path, cases, vdd, edge)):
            found[(cell, edge, point)] = {"quiet": row}
            for kind in kinds:
                steps = search_steps(kind, row["far_s_abs"],
                                     where=f"{cell} {edge}, {point.label}")
                searches[(cell, edge, point, kind)] = guarded(steps)

    rounds = []

    # Each offset deck of a round gets a name of its own, which its rendered deck and any
    # failed run folder take
    def simulate_all(requests):
        rounds.append(len(rounds) + 1)
        keys = list(requests)
        decks = []
        for cell, edge, point, kind in keys:
            netlist, resistance, points = plans[(cell, edge)]
            cases = [(point, kind, offset) for offset in requests[(cell, edge, point, kind)]]
            settles = {point: found[(cell, edge, point)]["quiet"]["settle_s"]}
            deck, cases = delay_deck(kit, corner, cell, netlist, edge, point.form, cases, layers,
                                     far_load_f, resistance, models, settles)
            deck.name += f"_{kind}_{points.index(point)}_round{rounds[-1]}"
            decks.append((deck, cases))
        results = runner.run([deck for deck, _ in decks], label=f"{label}, offsets")
        answers = {}
        for key, (deck, cases), result in zip(keys, decks, results):
            try:
                answers[key] = [row["far_s_abs"]
                                for row in read_delays(result, deck.path, cases, vdd, key[1])]
            except XtalkError as error:
                answers[key] = error
        return answers

    for (cell, edge, point, kind), result in drive(searches, simulate_all).items():
        case = found[(cell, edge, point)]
        if "error" in result:
            case["error"] = result["error"]
        else:
            case[kind] = result
    return found
