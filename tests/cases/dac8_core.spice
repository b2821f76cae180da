* dac8 drawn as an analog core beside its latches, for the check of the listed nets
.subckt dac8 CLK IREF OUTP OUTN VDDA VSSA VDDD VSSD
xlM1 VDDD VSSD T1 CLK QM1 QBM1 latch
xcore VDDA VSSA IREF QM1 QBM1 CM1 OUTP OUTN analog_core
.ends

.subckt analog_core VDDA VSSA IREF Q QB COM OUTP OUTN
xdM1 VDDA VSSA Q QB GPM1 GNM1 driver units=16
xsM1 VDDA COM GPM1 GNM1 OUTP OUTN switch_pair units=16
M1 COM IREF VDDA VDDA pmos w=16 l=2
R1 OUTP VSSA 400
C1 OUTN VSSA 0.5p
.ends

.subckt switch_pair VDDA COM GP GN OUTP OUTN units=1
XM1 OUTP GP COM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W='0.995 * units' nf=1
+ mult=1 m=1
XM2 OUTN GN COM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W='0.995 * units' nf=1
+ mult=1 m=1
.ends
