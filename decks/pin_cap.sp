* @cell@ input pin capacitance, charge over each input's own ramp at @slew_ps@ ps slew, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(@clock_wave@)
vd d 0 pwl(@data_wave@)
xdut @ports@ @cell@
cload @output@ 0 @load@

* the deck starts from the operating point with D = 0 stored
@stored@

.control
tran @step@ @stop@ 0 @step@
@measures@
.endc
.end
