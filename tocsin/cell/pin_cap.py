from tocsin.cell.timing import (FLOPS, LEVEL_TOLERANCE, RAMP_PER_SLEW, CharacterisationError,
                                finite_measures, pwl, stored_state)
from tocsin.kit import subckt_ports
from tocsin.spice import Deck, max_step, render, spice_number

PIN_CAP_SLEW_S = 20e-12
PIN_CAP_LOAD_F = 2.88e-15
PIN_CAP_SETTLE_S = 100e-12
DATA_STATES = ("open", "closed")        # master latch during the D ramps
SENSES = ("rise", "fall")


def window_names(flop):
    """Charge measurements of the deck, D once per master latch state, then the clock."""
    data = [f"q_{flop.data.lower()}_{state}_{sense}" for state in DATA_STATES for sense in SENSES]
    return data + [f"q_{flop.clock.lower()}_{sense}" for sense in SENSES]


def pin_cap_deck(kit, corner, cell, netlist, load_f=PIN_CAP_LOAD_F, settle_s=PIN_CAP_SETTLE_S):
    """Charge drawn from each input's source over its own ramp, both edges, output quiet.

    D is ramped with the master latch open (clock idle) and again with it closed (clock active).
    The clock is ramped with D at the level already stored, so the output never switches.
    """
    flop = FLOPS[cell]
    vdd = corner.vdd
    ramp = PIN_CAP_SLEW_S * RAMP_PER_SLEW
    idle, active = (0.0, vdd) if flop.clock_edge == "rise" else (vdd, 0.0)
    phase = ramp + settle_s
    order = ["data_warm_rise", "data_warm_fall", "data_open_rise", "data_open_fall",
             "clock_active", "data_closed_rise", "data_closed_fall", "clock_idle"]
    events = {name: (index + 1) * phase for index, name in enumerate(order)}
    stop = events["clock_idle"] + phase

    # waves
    clock = [(0.0, idle), (events["clock_active"], idle), (events["clock_active"] + ramp, active),
             (events["clock_idle"], active), (events["clock_idle"] + ramp, idle)]

    # D toggles once before its measured edges, because its first rise from the operating point
    # reads about 3% high on DFFHQNx1
    data = [(0.0, 0.0)]
    for state in ("warm",) + DATA_STATES:
        rise, fall = events[f"data_{state}_rise"], events[f"data_{state}_fall"]
        data += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]

    # charge windows
    # The charge is taken over the source's ramp, the pin's own transition, and leaves out the
    # Miller charge drawn once the pin sits at its rail. The window opens a step early, while the
    # pin is static, because an integral from the ramp's breakpoint can drop the step after it.
    step = max_step(PIN_CAP_SLEW_S)
    clock_rise = "clock_active" if flop.clock_edge == "rise" else "clock_idle"
    clock_fall = "clock_idle" if flop.clock_edge == "rise" else "clock_active"
    starts = [("vd", events[f"data_{state}_{sense}"]) for state in DATA_STATES for sense in SENSES]
    starts += [("vclk", events[clock_rise]), ("vclk", events[clock_fall])]
    names = window_names(flop)
    lines = [f"meas tran {name} integ i({source}) from={spice_number(start - step)} "
             f"to={spice_number(start + ramp)}" for name, (source, start) in zip(names, starts)]

    # output excursion over the whole transient
    output = flop.output.lower()
    for kind in ("max", "min"):
        lines.append(f"meas tran out_{kind} {kind} v({output}) from=0 to={spice_number(stop)}")

    text = render("pin_cap.sp", cell=cell, corner=corner.name,
                  slew_ps=f"{PIN_CAP_SLEW_S * 1e12:g}", models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), clock_wave=pwl(clock),
                  data_wave=pwl(data), ports=" ".join(p.lower() for p in subckt_ports(netlist, cell)),
                  output=output, load=spice_number(load_f), step=spice_number(step),
                  stored=stored_state(kit, netlist, cell, vdd, flop.output_level(0)),
                  stop=spice_number(stop), measures="\n".join(lines))
    return Deck(f"{corner.name}/pin_cap/{cell}", text, includes=(corner.models, netlist),
                measures=tuple(names) + ("out_max", "out_min"), transients=1)


def pin_charges(result, cell, vdd, deck_path):
    """Capacitance in fF of every charge window, by measurement name; the output must stay put."""
    flop = FLOPS[cell]
    names = window_names(flop)
    values = finite_measures(result, names + ["out_max", "out_min"], deck_path)

    held = vdd * flop.output_level(0)
    for name in ("out_max", "out_min"):
        if abs(values[name] - held) > LEVEL_TOLERANCE * vdd:
            raise CharacterisationError(f"{deck_path}: output reached {values[name]:.3f} V "
                                        f"({name}), away from the stored level {held:.2f} V")

    caps = {}
    for name in names:
        sign = -1 if name.endswith("_rise") else 1
        caps[name] = sign * values[name] / vdd * 1e15
    drew = [name for name in names if caps[name] <= 0]
    if drew:
        raise CharacterisationError(f"{deck_path}: " + ", ".join(
            f"{name} drew {caps[name]:.4f} fF" for name in drew))
    return caps


def read_pin_caps(result, cell, vdd, deck_path):
    """Rise and fall capacitance in fF of each input; D takes the larger of its two latch states."""
    flop = FLOPS[cell]
    caps = pin_charges(result, cell, vdd, deck_path)
    pins = {}
    for pin in (flop.clock, flop.data):
        pins[pin] = {}
        for sense in SENSES:
            if pin == flop.data:
                value = max(caps[f"q_{pin.lower()}_{state}_{sense}"] for state in DATA_STATES)
            else:
                value = caps[f"q_{pin.lower()}_{sense}"]
            pins[pin][f"{sense}_capacitance"] = value
    return pins
