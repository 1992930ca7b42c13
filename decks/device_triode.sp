* @cell@ output-stage devices (@nfin_n@/@nfin_p@ fins) held on, Vgs = VDD, drain swept, at @corner@
.include "@models@"
.option klu
.temp @temp@

vdd vdd 0 @vdd@
vdn dn 0 0
vdp dp 0 @vdd@
@devices@

* DC sweeps only, so no start state is needed
.control
set wr_singlescale

* NMOS: gate at VDD, source at 0, Vds from @low@ V to @high@ V
dc vdn @low@ @high@ @step@
let vds = v(dn)
let id = -i(vdn)
wrdata holding_n.dat vds id

* PMOS: gate at 0, source at VDD, Vsd from @low@ V to @high@ V, so the drain runs down
dc vdp @p_start@ @p_stop@ -@step@
let vsd = @vdd@ - v(dp)
let isd = i(vdp)
wrdata holding_p.dat vsd isd
.endc
.end
