* RC step with a 1 s transient at a 1 fs step, far past any run ceiling
.option klu
.temp 25
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1f

* the source is 0 V at t=0, so the transient starts from the zero operating point
.control
tran 1f 1 0 1f
meas tran vend find v(out) at=1
.endc
.end
