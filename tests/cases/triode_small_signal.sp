* @cell@ output-stage devices held on at Vds = 0, small-signal RON by .tf, at @corner@
.include "@models@"
.option klu
.temp @temp@

vdd vdd 0 @vdd@
vdn dn 0 0
vdp dp 0 @vdd@
@devices@

* each tf linearises at the DC operating point, so it needs no start state
.control
tf i(vdn) vdn
let ron_n = vdn#input_impedance
print ron_n
tf i(vdp) vdp
let ron_p = vdp#input_impedance
print ron_p
.endc
.end
