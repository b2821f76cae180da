v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=Q}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=QB}
C {opin.sym} -500 -80 0 0 {name=p5 lab=GP}
C {opin.sym} -500 -50 0 0 {name=p6 lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W='0.84*units'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=AP}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2
L=0.175
W='0.42*units'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSSD}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3
L=0.495
W='0.42*units'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=GP}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=VDDD}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=AP}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4
L=0.175
W='2*units'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=GP}
C {lab_pin.sym} 220 150 0 0 {name=l20 lab=VSSD}
C {lab_pin.sym} 180 120 0 0 {name=l21 lab=AP}
C {lab_pin.sym} 220 120 0 0 {name=l22 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5
L=0.15
W='0.84*units'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=AN}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6
L=0.175
W='0.42*units'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 0 {name=l27 lab=AN}
C {lab_pin.sym} 420 150 0 0 {name=l28 lab=VSSD}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 420 120 0 0 {name=l30 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7
L=0.495
W='0.42*units'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 620 -30 0 0 {name=l32 lab=VDDD}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=AN}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M8
L=0.175
W='2*units'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 90 0 0 {name=l35 lab=GN}
C {lab_pin.sym} 620 150 0 0 {name=l36 lab=VSSD}
C {lab_pin.sym} 580 120 0 0 {name=l37 lab=AN}
C {lab_pin.sym} 620 120 0 0 {name=l38 lab=VSSD}
