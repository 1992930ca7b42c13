* @cell@ output-stage devices (@nfin_n@/@nfin_p@ fins), gate ramps and gate bias with the drain clamped, at @corner@
.include "@models@"
.option klu
.temp @temp@
.param vdd=@vdd@ tr=@first_ramp@ vd=0 g0=0 g1=@vdd@

vdd vdd 0 {vdd}
vg in 0 dc {g0} ac 1 pwl(0 {g0} @delay@ {g0} {@delay@+tr} {g1})
vclamp clamp 0 {vd}
vq clamp out 0
@stage@

* each transient starts from the operating point, set by the clamp and the gate's first level
.control
@control@
.endc
.end
