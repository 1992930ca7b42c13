from tocsin.kit import subckt_ports
from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.timing import (FLOPS, LEVEL_TOLERANCE, RAMP_PER_SLEW, CharacterisationError,
                           finite_measures, pwl)

PIN_CAP_SLEW_S = 20e-12
PIN_CAP_LOAD_F = 2.88e-15
PIN_CAP_SETTLE_S = 100e-12


def pin_cap_deck(kit, corner, cell, netlist, load_f=PIN_CAP_LOAD_F, settle_s=PIN_CAP_SETTLE_S):
    """Charge drawn from each input's source over its swing, both edges, with the output quiet.

    D is ramped while the clock holds the master latch open; the clock is ramped with D at the
    level already stored, so the output never switches.
    """
    flop = FLOPS[cell]
    vdd = corner.vdd
    ramp = PIN_CAP_SLEW_S * RAMP_PER_SLEW
    idle, active = (0.0, vdd) if flop.clock_edge == "rise" else (vdd, 0.0)
    phase = ramp + settle_s
    init = phase
    events = {
        "data_rise": init + 2 * phase,
        "data_fall": init + 3 * phase,
        "clock_active": init + 4 * phase,
        "clock_idle": init + 5 * phase,
    }
    clock = [(0.0, idle), (init, idle), (init + ramp, active), (init + phase, active),
             (init + phase + ramp, idle), (events["clock_active"], idle),
             (events["clock_active"] + ramp, active), (events["clock_idle"], active),
             (events["clock_idle"] + ramp, idle)]
    data = [(0.0, 0.0), (events["data_rise"], 0.0), (events["data_rise"] + ramp, vdd),
            (events["data_fall"], vdd), (events["data_fall"] + ramp, 0.0)]
    stop = events["clock_idle"] + phase

    clock_rise = "clock_active" if flop.clock_edge == "rise" else "clock_idle"
    clock_fall = "clock_idle" if flop.clock_edge == "rise" else "clock_active"
    windows = {
        f"q_{flop.data.lower()}_rise": ("vd", events["data_rise"]),
        f"q_{flop.data.lower()}_fall": ("vd", events["data_fall"]),
        f"q_{flop.clock.lower()}_rise": ("vclk", events[clock_rise]),
        f"q_{flop.clock.lower()}_fall": ("vclk", events[clock_fall]),
    }
    lines = [f"meas tran {name} integ i({source}) from={spice_number(start)} "
             f"to={spice_number(start + phase)}" for name, (source, start) in windows.items()]
    lines.append(f"meas tran q_end find v({flop.output.lower()}) at={spice_number(stop - ramp)}")
    step = max_step(PIN_CAP_SLEW_S)
    text = render("pin_cap.sp", cell=cell, corner=corner.name,
                  slew_ps=f"{PIN_CAP_SLEW_S * 1e12:g}", models=corner.models, netlist=netlist,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd), clock_wave=pwl(clock),
                  data_wave=pwl(data), ports=" ".join(p.lower() for p in subckt_ports(netlist, cell)),
                  output=flop.output.lower(), load=spice_number(load_f), step=spice_number(step),
                  stop=spice_number(stop), measures="\n".join(lines))
    return Deck(f"{corner.name}/pin_cap/{cell}", text, includes=(corner.models, netlist),
                measures=tuple(windows) + ("q_end",), transients=1)


def read_pin_caps(result, cell, vdd, deck_path):
    """Rise and fall capacitance in fF of each input; the output must have stayed put."""
    flop = FLOPS[cell]
    values = finite_measures(result, [f"q_{pin.lower()}_{sense}" for pin in (flop.clock, flop.data)
                                       for sense in ("rise", "fall")] + ["q_end"], deck_path)
    held = vdd * flop.output_level(0)
    if abs(values["q_end"] - held) > LEVEL_TOLERANCE * vdd:
        raise CharacterisationError(f"{deck_path}: output ended at {values['q_end']:.3f} V, "
                                    f"not the stored level {held:.2f} V")
    caps = {}
    for pin in (flop.clock, flop.data):
        rise = -values[f"q_{pin.lower()}_rise"] / vdd * 1e15
        fall = values[f"q_{pin.lower()}_fall"] / vdd * 1e15
        if rise <= 0 or fall <= 0:
            raise CharacterisationError(f"{deck_path}: {pin} drew {rise:.4f} fF rising and "
                                        f"{fall:.4f} fF falling")
        caps[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    return caps
