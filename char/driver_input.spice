dac8 driver driven by ideal edges, for the charge its inputs draw and its own delay
* fields between at signs are filled in by python3 -m padweave.sizing
@models@
.include @stdcells@
.include @netlist@
@options@

vdda vdda 0 @supply@
vddd vddd 0 @supply@
vssd vssd 0 0
vq q 0 pwl(0 0 @rise_one@ 0 {@rise_one@ + @edge@} @supply@ @fall_one@ @supply@ {@fall_one@ + @edge@} 0)
vqb qb 0 pwl(0 @supply@ @rise_one@ @supply@ {@rise_one@ + @edge@} 0 @fall_one@ 0 {@fall_one@ + @edge@} @supply@)
xdriver vddd vssd q qb gp gn driver units=@units@
xswitch vdda com gp gn outp outn switch_pair units=@units@
* the planned gate wire
cwp gp 0 @wire@
cwn gn 0 @wire@
icom vdda com @current@
voutp outp 0 @output@
voutn outn 0 @output@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @stop@ 0 @step@
wrdata @out@ i(vq) i(vqb) v(gp) v(gn)
quit
.endc
.end
