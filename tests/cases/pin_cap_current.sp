* @cell@ input pin capacitance from a constant @current@ A charging current, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.model catch d is=1e-15 n=0.1

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pwl(@clock_wave@)
vd d_source 0 pwl(@data_wave@)
vclk_hold clk_hold 0 pwl(@clock_hold@)
vd_hold d_hold 0 pwl(@data_hold@)
sclk clk_source clk clk_hold 0 hold
sd d_source d d_hold 0 hold
iclk 0 clk pwl(@clock_current@)
id 0 d pwl(@data_current@)

* each pin is caught by a diode just past a rail, so the current left in the pulse does not
* overdrive it. A pin driven past its rail changed the next edge's figure by 4%.
dclk_high clk vdd catch
dclk_low vss clk catch
dd_high d vdd catch
dd_low vss d catch
xdut @ports@ @cell@
cload @output@ 0 @load@

* uic starts every node at 0 V, and the first clock pulse stores D = 0 while both pins are held
.control
tran @step@ @stop@ 0 @step@ uic
@measures@
.endc
.end
