* @cell@ clock to output, one input slew row (@slew_ps@ ps) at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@ cl=@first_load@ high=@first_high@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(@clock_wave@)
vd d 0 pwl(@data_wave@)
xdut @ports@ @cell@
cload @output@ 0 {cl}

* every transient starts from the operating point with the output stored low
@stored@

.control
@control@
.endc
.end
