* DFFHQNx1 operating point on the rewritten netlist
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 0
vd d 0 {vdd}
xdut @ports@ DFFHQNx1_ASAP7_75t_R

* the clock is held low, so the slave latch keeps whichever state the op solution settles in
.control
op
let qn_level = v(qn)
let supply = -i(vdd)
print qn_level supply
.endc
.end
