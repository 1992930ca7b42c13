* @cell@ input pin capacitance from the delay of a step through @resistance@ ohm, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pwl(@clock_wave@)
vd d_source 0 pwl(@data_wave@)
rclk clk_source clk @resistance@
rd d_source d @resistance@
xdut @ports@ @cell@
cload @output@ 0 @load@

* uic starts every node at 0 V, and the first clock pulse stores D = 0
.control
tran @step@ @stop@ 0 @step@ uic
@measures@
.endc
.end
