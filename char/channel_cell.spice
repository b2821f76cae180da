one extracted channel cell: latch, 16-unit driver and switch pair with an ideal source current
* fields between at signs are filled in by python3 -m padweave.sizing.cell
@models@
.include @netlist@
@options@

vdda vdda 0 @supply@
vddd vddd 0 @supply@
vssd vssd 0 0
vssa vssa 0 0
vclk clk 0 pulse(0 @supply@ 0 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 @rise_one@ 0 {@rise_one@ + 100p} @supply@ @fall_one@ @supply@ {@fall_one@ + 100p} 0)
xchannel vddd vssd vdda vssa d clk com outp outn channel
icom vdda com @current@
voutp outp 0 @output@
voutn outn 0 @output@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @stop@ 0 @step@
let gp = v(xchannel.gp)
let gn = v(xchannel.gn)
wrdata @out@ v(clk) gp gn v(com) i(voutp) i(voutn)
quit
.endc
.end
