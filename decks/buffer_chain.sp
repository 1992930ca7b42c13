* @cell@ output-stage buffer (@nfin_n@/@nfin_p@ fins) driving its copy, and the gate charge of a copy, at @corner@
.include "@models@"
.option klu
.temp @temp@
.param vdd=@vdd@

.subckt buffer in out vdd
@stage@
.ends

vdd vdd 0 {vdd}

* CHAIN
vin in 0 pwl(@input_wave@)
xdrive in mid vdd buffer
xcopy mid far vdd buffer

* GATE CHARGE
vgate gate_source 0 pwl(@gate_wave@)
vq gate_source gate 0
xgate gate gate_out vdd buffer

* the transient starts from the operating point
.control
tran @step@ @stop@ 0 @step@
@measures@
.endc
.end
