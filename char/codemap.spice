dac8 code mapping, every code in one dc sweep with the latches transparent
@models@
@options@
.include @stdcells@
.include @netlist@
.param supply=@supply@

vdda vdda 0 {supply}
vddd vddd 0 {supply}
vssa vssa 0 0
vssd vssd 0 0
vclk clk 0 0
iref iref vssa 16u

* half a code is added before floor() so that a rounding error in v(code) cannot flip a bit
vcode code 0 0
bd7 d7 0 v = {supply}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bd6 d6 0 v = {supply}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bd5 d5 0 v = {supply}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd4 d4 0 v = {supply}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd3 d3 0 v = {supply}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd2 d2 0 v = {supply}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd1 d1 0 v = {supply}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd0 d0 0 v = {supply}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

xdac d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vssa vddd vssd dac8

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata @out@ v(outp) v(outn) i(vdda)
quit
.endc
.end
