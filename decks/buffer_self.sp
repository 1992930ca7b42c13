* @cell@ output-stage buffer (@nfin_n@/@nfin_p@ fins), step input, unloaded and at @check_load_ff@ fF, at @corner@
.include "@models@"
.option klu
.temp @temp@
.param vdd=@vdd@

.subckt buffer in out vdd
@stage@
.ends

vdd vdd 0 {vdd}
vin in 0 pwl(@input_wave@)
xself in self vdd buffer
xload in loaded vdd buffer
cl loaded 0 @check_load@

* the transient starts from the operating point
.control
tran @step@ @stop@ 0 @step@
@measures@
.endc
.end
