* resistor divider with r2 from @values@
.include "@values@"
.option klu
.temp 25
vin in 0 1
r1 in out 1k
r2 out 0 {r2val}

* a DC operating point needs no start state
.control
op
let vout = v(out)
print vout
@extra@
.endc
.end
