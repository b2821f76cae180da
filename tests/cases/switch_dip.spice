switch pair of 16 units driven by ideal gate ramps, for the hand estimate of the common-node dip
* written for tests/test_driver.py, which fills the fields between at signs
* GN holds the OUTN switch on. GP falls in 20 ps from 1 ns, so that the OUTP switch turns on
* while the other is still on; GN then rises in 240 ps, as the driver's gates do at tt
@models@
.include @netlist@
@options@

vdda vdda 0 @supply@
vgp gp 0 pwl(0 @supply@ 1n @supply@ 1.02n 0)
vgn gn 0 pwl(0 0 1.02n 0 1.26n @supply@)
xswitch vdda com gp gn outp outn switch_pair units=16
icom vdda com 64u
voutp outp 0 0.2
voutn outn 0 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cgs_on = abs(@m.xswitch.xm2.msky130_fd_pr__pfet_01v8_lvt[cgs])
let capbs_on = @m.xswitch.xm2.msky130_fd_pr__pfet_01v8_lvt[capbs]
let capbs_off = @m.xswitch.xm1.msky130_fd_pr__pfet_01v8_lvt[capbs]
let vth_on = abs(@m.xswitch.xm2.msky130_fd_pr__pfet_01v8_lvt[vth])
let vcom = v(com)
wrdata op.txt cgs_on capbs_on capbs_off vth_on vcom
tran 1p 3n 0 2p
wrdata @out@ v(com) v(gp) v(gn)
quit
.endc
.end
