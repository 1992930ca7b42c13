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

* uic starts every node at 0 V, and the first clock edge stores D = 0
.control
tran @step@ @stop@ 0 @step@ uic
@measures@
.endc
.end
