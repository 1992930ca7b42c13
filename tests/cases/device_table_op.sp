* {cell} output-stage devices at single bias points, drain current by .op, at {corner}
.include "{models}"
.option klu
.option reltol=1e-6
.temp {temp}

vdd vdd 0 {vdd}
{devices}

.control
op
{prints}
.endc
.end
