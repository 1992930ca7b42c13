import math

from tocsin.spice import Deck, max_step, render, spice_number
from tocsin.xtalk.glitch import (HELD, HOLDERS, LEAD_S, TABLE_KEYS, XtalkError, read_glitches,
                                 route_lines, segment_values)
from tocsin.xtalk.nets import route

NEAR = "vic0"
PAIRS_PER_LINE = 4
MEASURES = ("far0_0", "peak_0", "up_0", "down_0", "end_0", "near_low_0", "near_high_0")


# HOLDING TABLE
def holding_table(model, held):
    """Voltage across the holding device from its rail and the current it carries, checked."""
    if held not in HELD:
        raise XtalkError(f"held level {held!r} is not low or high")
    device = HOLDERS[held]
    across_key, current_key = TABLE_KEYS[device]
    try:
        table = model["holding"][device]
        across = [float(value) for value in table[across_key]]
        current = [float(value) for value in table[current_key]]
    except (KeyError, TypeError, ValueError) as error:
        raise XtalkError(f"{device} holding table: {error!r}") from None
    if len(across) != len(current) or len(across) < 2:
        raise XtalkError(f"{device} holding table: {len(across)} voltages, "
                         f"{len(current)} currents")
    if not all(math.isfinite(value) for value in across + current):
        raise XtalkError(f"{device} holding table holds a value that is not finite")
    if not all(high > low for low, high in zip(across, across[1:])):
        raise XtalkError(f"{device} holding table: voltages not strictly increasing")
    return across, current


def holding_source(model, held):
    """B source from the table: the NMOS draws the victim to 0, the PMOS feeds it from vdd."""
    across, current = holding_table(model, held)
    if held == "low":
        terminals, control = f"{NEAR} 0", f"v({NEAR})"
    else:
        terminals, control = f"vdd {NEAR}", f"v(vdd)-v({NEAR})"

    # repr, so that every point reads back as exactly the table's value
    pairs = [f"{x!r}, {y!r}" for x, y in zip(across, current)]
    rows = [", ".join(pairs[index:index + PAIRS_PER_LINE])
            for index in range(0, len(pairs), PAIRS_PER_LINE)]
    lines = [f"bhold {terminals} i = pwl({control},"]
    lines += [f"+ {row}," for row in rows[:-1]]
    lines.append(f"+ {rows[-1]})")
    return "\n".join(lines)


# DECK
def network_deck(point, layers, far_load_f, cout_hold_f, model, held, corner, stop_s, name):
    """The predicted network of one point in ngspice, the holding device a table-driven B source."""
    holder = holding_source(model, held)
    vdd = corner.vdd
    slew_s = point.slew_ps * 1e-12
    step = float(spice_number(max_step(slew_s)))
    settled = stop_s - 2 * step
    if not settled > LEAD_S + slew_s:
        raise XtalkError(f"{point.label}: the far end is read at {settled:.4g} s, before the "
                         f"aggressor's ramp ends at {LEAD_S + slew_s:.4g} s")
    if not cout_hold_f > 0 or not far_load_f >= 0:
        raise XtalkError(f"{point.label}: cout_hold {cout_hold_f:g} F, far load {far_load_f:g} F")

    elements = route(point, layers, far_load_f)
    lines, far = route_lines(elements, NEAR)
    values = segment_values(point, layers, far_load_f)
    rail = 0.0 if held == "low" else vdd
    start, end = (0.0, vdd) if held == "low" else (vdd, 0.0)
    extreme, into, back = ("max", "rise", "fall") if held == "low" else ("min", "fall", "rise")

    text = render("xtalk_network.sp", held=held, device=HOLDERS[held], form=point.form,
                  direction="rising" if held == "low" else "falling", corner=corner.name,
                  temp=f"{corner.temp:g}", vdd=spice_number(vdd),
                  **{key: spice_number(value) for key, value in values.items()},
                  chold=spice_number(cout_hold_f), route=lines, lead=spice_number(LEAD_S),
                  holder=holder, step=spice_number(step), stop=spice_number(stop_s),
                  far=far, extreme=extreme, rail=spice_number(rail), into=into, back=back,
                  settled=spice_number(settled),
                  **{"from": spice_number(start), "to": spice_number(end)})
    return Deck(name, text, measures=MEASURES, transients=1)


def read_network(result, deck_path, point, model, held, vdd):
    """Peak in % of VDD and width in ps, as read_glitches gives them, once the victim's near
    end is found to have stayed inside the holding table."""
    across, _ = holding_table(model, held)
    values = result["measures"]
    for name in ("near_low_0", "near_high_0"):
        if not math.isfinite(values.get(name, math.nan)):
            raise XtalkError(f"{deck_path}: {point.label}: no value of {name}")
    low, high = values["near_low_0"], values["near_high_0"]
    if held == "high":
        low, high = vdd - high, vdd - low
    if low < across[0] or high > across[-1]:
        raise XtalkError(f"{deck_path}: {point.label}: the holding device went from {low:.4f} V "
                         f"to {high:.4f} V, outside its table's {across[0]:g} V to "
                         f"{across[-1]:g} V")
    return read_glitches(result, deck_path, [point], held, vdd)[0]
