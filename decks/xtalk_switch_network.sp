* switching victim, output @edge@ through the stage's device tables, @form@ route, aggressor @aggressor@, at @corner@
.option klu
.temp @temp@
.param vdd=@vdd@ rseg=@rseg@ cg=@cg@ cc=@cc@ cfar=@cfar@ rdrv=@rdrv@ tr=@tr@
.param cout=@cout@ cgd=@cgd@ cgate=@cgate@ rin=@rin@
.param afrom=@afrom@ ato=@ato@ astart=@astart@

vdd vdd 0 {vdd}

* victim from the stage output, aggressor from its driver, far ends loaded by the D pin
@route@
cout out 0 {cout}
rdrv asrc agg0 {rdrv}
vagg asrc 0 pwl(0 {afrom} {astart} {afrom} {astart+tr} {ato})

* stage input node, driven through rin by a straight ramp and kicked by the output through Cgd
vin src 0 pwl(0 @infrom@ @instart@ @infrom@ @inend@ @into@)
rin src in {rin}
cgate in 0 {cgate}
cgd in out {cgd}

* OUTPUT STAGE
* Each device is a table2d current source, x the drain voltage and y the gate voltage. table2d
* takes its current bilinearly from the four corners of the cell and only its slopes from ENO,
* so the Newton steps see ENO slopes while the converged current is the bilinear one. It does
* not extrapolate. Outside its table it returns without setting its output and prints
* nothing, so the device voltages' range is measured and checked against the tables.
an %v(out) %v(in) %i(out) ntable
ap %vd(vdd out) %vd(vdd in) %id(vdd out) ptable
.model ntable table2d (file="@nmos@")
.model ptable table2d (file="@pmos@")

* the transient starts from the operating point, the victim at its old rail
.control
tran @step@ @stop@ 0 @step@
meas tran pin when v(out)=@half@ @edge@=last
meas tran far when v(@far@)=@half@ @edge@=last
meas tran in_low min v(in) from=0 to=@stop@
meas tran in_high max v(in) from=0 to=@stop@
meas tran out_low min v(out) from=0 to=@stop@
meas tran out_high max v(out) from=0 to=@stop@
.endc
.end
