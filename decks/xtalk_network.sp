* quiet victim held @held@ by the @device@ holding table, @form@ route, aggressor @direction@, at @corner@
.option klu
.temp @temp@
.param vdd=@vdd@ rseg=@rseg@ cg=@cg@ cc=@cc@ cfar=@cfar@ rdrv=@rdrv@ tr=@tr@ chold=@chold@

vdd vdd 0 {vdd}

* victim from the held output, aggressor from its driver, far ends loaded by the D pin
@route@
chold vic0 0 {chold}
rdrv asrc agg0 {rdrv}
vagg asrc 0 pwl(0 @from@ @lead@ @from@ {@lead@+tr} @to@)

* holding device as its Id(Vds) table. pwl() extrapolates past the table's ends, so the near end's
* range is measured and checked against the table.
@holder@

* the transient starts from the operating point, the victim at its rail
.control
tran @step@ @stop@ 0 @step@
meas tran far0_0 find v(@far@) at=0
meas tran peak_0 @extreme@ v(@far@) from=0 to=@stop@
let half_0 = (peak_0 + @rail@) / 2
meas tran up_0 when v(@far@)=half_0 @into@=1
meas tran down_0 when v(@far@)=half_0 @back@=last
meas tran end_0 find v(@far@) at=@settled@
meas tran near_low_0 min v(vic0) from=0 to=@stop@
meas tran near_high_0 max v(vic0) from=0 to=@stop@
.endc
.end
