* @cell@ quiet victim held @held@, @form@ routes, aggressor @direction@, at @corner@
.include "@models@"
.include "@netlist@"
.option klu
.temp @temp@
.param vdd=@vdd@ rseg=@rseg@ cg=@cg@ cc=@cc@ cfar=@cfar@ rdrv=@rdrv@ tr=@tr@

vdd vdd 0 {vdd}
vss vss 0 0
@pins@
xdut @ports@ @cell@

* victim from the cell's output, aggressor from its driver, far ends loaded by the D pin
@route@
rdrv asrc agg0 {rdrv}
vagg asrc 0 pwl(0 @from@ @lead@ @from@ {@lead@+tr} @to@)

* every transient starts from the operating point with the output's level stored
@stored@

.control
@control@
.endc
.end
