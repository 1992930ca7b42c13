* @cell@ output-stage buffer (@nfin_n@/@nfin_p@ fins), @edge_ps@ ps input edge into each load, at @corner@
.include "@models@"
.option klu
.temp @temp@
.param vdd=@vdd@ cl=@first_load@ v0=0 v1=@vdd@

vdd vdd 0 {vdd}
vin in 0 pwl(0 {v0} @delay@ {v0} {@delay@+@edge@} {v1})
@stage@
cl out 0 {cl}

* each transient starts from the operating point, which an inverter has exactly one of
.control
set wr_singlescale
@control@
.endc
.end
