* stand-in binned models for tests/test_bins.py, sizes in metres as in the kit
* standin__nfet: three bins, continuous across the L edge at 1 um and the W edge at 10 um
* standin__nfet_jump: two bins whose vth0 differs by 10 mV across the L edge at 1 um

.subckt standin__nfet d g s b l=1 w=1 nf=1
Mstandin__nfet d g s b standin_model l = {l} w = {w} nf = {nf}
.ends standin__nfet

.subckt standin__nfet_jump d g s b l=1 w=1 nf=1
Mstandin__nfet_jump d g s b standin_jump_model l = {l} w = {w} nf = {nf}
.ends standin__nfet_jump

.model standin_model.1 nmos
+ level = 54 version = 4.5
+ lmin = 1.5e-07 lmax = 1e-06 wmin = 5e-07
+ wmax = 1e-05
+ toxe = 4.1e-09 vth0 = 0.45 u0 = 0.03

.model standin_model.2 nmos
+ level = 54 version = 4.5
+ lmin = 1e-06 lmax = 4e-06 wmin = 5e-07
+ wmax = 1e-05
+ toxe = 4.1e-09 vth0 = 0.45 u0 = 0.03

.model standin_model.3 nmos
+ level = 54 version = 4.5
+ lmin = 1.5e-07 lmax = 4e-06 wmin = 1e-05
+ wmax = 2e-05
+ toxe = 4.1e-09 vth0 = 0.45 u0 = 0.03

.model standin_jump_model.1 nmos
+ level = 54 version = 4.5
+ lmin = 1.5e-07 lmax = 1e-06 wmin = 5e-07
+ wmax = 1e-05
+ toxe = 4.1e-09 vth0 = 0.45 u0 = 0.03

.model standin_jump_model.2 nmos
+ level = 54 version = 4.5
+ lmin = 1e-06 lmax = 4e-06 wmin = 5e-07
+ wmax = 1e-05
+ toxe = 4.1e-09 vth0 = 0.46 u0 = 0.03
