v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=COM}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=GP}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=GN}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W='0.995*units'
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=COM}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.35
W='0.995*units'
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=COM}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=GN}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=VDDA}
