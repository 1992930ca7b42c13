* @model@ drain current sweeps, nfin=@nfin@, at @corner@ (@vdd@ V, @temp@ C)
.include "@models@"
.option klu
.temp @temp@

* Source and bulk sit at 0 V, so a PMOS gets negative gate and drain voltages. The sweeps
* write magnitudes.
vg g 0 0
vd d 0 0
N1 d g 0 0 @model@ L=@length@ nfin=@nfin@

* DC sweeps only, so no start state is needed
.control
set wr_singlescale
* wrdata appends, so the run folder must not hold output.dat or transfer.dat already
set appendwrite

* OUTPUT FAMILY
foreach gate @output_gates@
  alter vg dc = $gate
  dc vd 0 @stop@ @step@
  let vgs = @sign@*v(g)
  let vds = @sign@*v(d)
  let id = @current_sign@*i(vd)
  wrdata output.dat vgs vds id
end

* TRANSFER FAMILY
foreach drain @transfer_drains@
  alter vd dc = $drain
  dc vg 0 @stop@ @step@
  let vgs = @sign@*v(g)
  let vds = @sign@*v(d)
  let id = @current_sign@*i(vd)
  wrdata transfer.dat vgs vds id
end
.endc
.end
