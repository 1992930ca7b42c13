* @cell@ switching victim, output @edge@ on @form@ routes, coupled aggressor, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@ rseg=@rseg@ cg=@cg@ cc=@cc@ cfar=@cfar@ rdrv=@rdrv@ tr=@tr@
.param afrom=@afrom@ ato=@ato@ astart=@astart@

vdd vdd 0 {vdd}
vss vss 0 0
vclk @clock@ 0 pwl(@clock_wave@)
vd @data@ 0 @data_level@
xdut @ports@ @cell@

* victim from the cell's output, aggressor from its driver, far ends loaded by the D pin
@route@
rdrv asrc agg0 {rdrv}
vagg asrc 0 pwl(0 {afrom} {astart} {afrom} {astart+tr} {ato})

* every transient starts from the operating point with the old output level stored, D
* already at the new one and the clock idle
@stored@

.control
@control@
.endc
.end
