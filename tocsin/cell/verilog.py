from tocsin.cell.liberty import clock_timing_type, table_entry
from tocsin.cell.timing import FLOPS

SPECIFY_SLEW_PS = 20.0
SPECIFY_LOAD_FF = 2.88


def flop_model(library, cell, banner):
    """Behavioural model whose specify block holds the Liberty's delays at one table entry."""
    flop = FLOPS[cell]
    arc = (library, cell, flop.output, flop.clock, clock_timing_type(flop))
    rise = table_entry(*arc, "cell_rise", SPECIFY_SLEW_PS, SPECIFY_LOAD_FF)
    fall = table_entry(*arc, "cell_fall", SPECIFY_SLEW_PS, SPECIFY_LOAD_FF)
    edge = "posedge" if flop.clock_edge == "rise" else "negedge"
    polarity = "-:" if flop.inverting else "+:"
    value = "~stored" if flop.inverting else "stored"
    lines = [f"// {line}" for line in banner] + [
        "`timescale 1ps/1fs",
        "",
        f"module {cell} ({flop.clock}, {flop.data}, {flop.output});",
        f"  input {flop.clock}, {flop.data};",
        f"  output {flop.output};",
        "  reg stored;",
        "",
        f"  always @({edge} {flop.clock})",
        f"    stored <= {flop.data};",
        "",
        f"  assign {flop.output} = {value};",
        "",
        "  // delays at clock slew 20 ps and load 2.88 fF",
        "  specify",
        f"    ({edge} {flop.clock} => ({flop.output} {polarity} {flop.data})) = ({rise:.3f}, {fall:.3f});",
        "  endspecify",
        "endmodule",
    ]
    return "\n".join(lines) + "\n", {"cell_rise": rise, "cell_fall": fall}
