dac8 latch with an ideal capacitor on each output
* fields between at signs are filled in by python3 -m padweave.sizing
@models@
.include @stdcells@
.include @netlist@
@options@

vddd vddd 0 @supply@
vssd vssd 0 0
vclk clk 0 pulse(0 @supply@ 0 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 @rise_one@ 0 {@rise_one@ + 100p} @supply@ @fall_one@ @supply@ {@fall_one@ + 100p} 0)
xlatch vddd vssd d clk q qb latch
cq q 0 @load@
cqb qb 0 @load@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @stop@ 0 @step@
wrdata @out@ v(clk) v(q) v(qb)
quit
.endc
.end
