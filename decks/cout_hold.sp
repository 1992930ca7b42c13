* @cell@ output capacitance with the output held @held@, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@ freq=@first_hz@

vdd vdd 0 {vdd}
vss vss 0 0
@pins@
xdut @ports@ @cell@
vout @output@ 0 sin(@level@ @amplitude@ {freq} @delay@)

* every transient starts from the operating point with the output's level stored; the current
* in phase with the sine's slope is the capacitive part, and the conductance's part averages out
@stored@

.control
@control@
.endc
.end
