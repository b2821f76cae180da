one dac8 channel: latch, driver and switch pair with an ideal source current
* fields between at signs are filled in by python3 -m padweave.sizing
@models@
.include @stdcells@
.include @netlist@
@options@

vdda vdda 0 @supply@
vddd vddd 0 @supply@
vssd vssd 0 0
vclk clk 0 pulse(0 @supply@ 0 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 @rise_one@ 0 {@rise_one@ + 100p} @supply@ @fall_one@ @supply@ {@fall_one@ + 100p} 0)
xlatch vddd vssd d clk q qb latch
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
wrdata @out@ v(clk) v(q) v(qb) v(gp) v(gn) v(com) i(voutp) i(voutn)
quit
.endc
.end
