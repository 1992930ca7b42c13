* @cell@ output-stage devices (@nfin_n@/@nfin_p@ fins), drain current over gate and drain from @low@ V to @high@ V, at @corner@
.include "@models@"
.option klu
.temp @temp@

* The nested sweeps start each point from the last one, and at the default reltol of 1e-3
* they stopped up to 0.07% of the largest current away from a tight solve, so reltol is set
* to 1e-6.
.option reltol=1e-6

vdd vdd 0 @vdd@

* NMOS: source and bulk at 0, gate and drain swept from 0
vgn gn 0 0
vdn dn 0 0
vin dn dni 0
N1 dni gn 0 0 nmos_rvt L=@length@ nfin=@nfin_n@

* PMOS: source and bulk at VDD, gate and drain swept down from VDD by Vsg and Vsd
vsg vdd gp 0
vsd vdd dp 0
vip dpi dp 0
N2 dpi gp vdd vdd pmos_rvt L=@length@ nfin=@nfin_p@

* DC sweeps only, so no start state is needed. The drain is the inner sweep, so each
* gate voltage writes one row of the table.
.control
set wr_singlescale

* NMOS TABLE
dc vdn @low@ @high@ @step@ vgn @low@ @high@ @step@
let vgs = v(gn)
let vds = v(dn)
let id = i(vin)
wrdata table_n.dat vgs vds id

* PMOS TABLE
dc vsd @low@ @high@ @step@ vsg @low@ @high@ @step@
let vsg = v(vdd) - v(gp)
let vsd = v(vdd) - v(dp)
let isd = i(vip)
wrdata table_p.dat vsg vsd isd
.endc
.end
