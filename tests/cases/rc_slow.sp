* RC step whose transient takes a few seconds (600k steps of 1 fs), copy @copy@
.option klu
.temp 25
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1f

* the source is 0 V at t=0, so the transient starts from the zero operating point
.control
* no progress lines, so an ngspice left behind by its worker is not ended by a closed pipe
set norefvalue
tran 1f 600p 0 1f
meas tran vend find v(out) at=600p
* the marker shows that the transient ran to its end
shell touch @marker@
.endc
.end
