* @cell@ output-stage buffer (@nfin_n@/@nfin_p@ fins), ramp inputs into loads, at @corner@
.include "@models@"
@netlist@
.option klu
.temp @temp@
.param vdd=@vdd@ tr=@first_ramp@ cl=@first_load@ v0=0 v1=@vdd@

vdd vdd 0 {vdd}
vin in 0 pwl(0 {v0} @delay@ {v0} {@delay@+tr} {v1})

* 0 V sources in the drains read the drain current of each device
@stage@
cl out 0 {cl}

* each transient starts from the operating point, which an inverter has exactly one of
.control
set wr_singlescale
@control@
.endc
.end
