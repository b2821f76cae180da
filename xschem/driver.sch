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
W=13.44
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=AP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2
L=0.175
W=6.72
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=AP}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VSSD}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3
L=0.495
W='0.42*(units+2.5)'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 220 -30 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4
L=0.175
W='2*(units+2.5)-0.005'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 220 150 0 0 {name=l14 lab=VSSD}
C {lab_pin.sym} 180 120 0 0 {name=l15 lab=AP}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5
L=0.495
W='0.42*(16-units)+0.42'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 420 -30 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=AP}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6
L=0.175
W='2*(16-units)+0.42'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=VSSD}
C {lab_pin.sym} 420 150 0 0 {name=l22 lab=VSSD}
C {lab_pin.sym} 380 120 0 0 {name=l23 lab=AP}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7
L=0.15
W=13.44
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=AN}
C {lab_pin.sym} 720 -30 0 0 {name=l26 lab=VDDD}
C {lab_pin.sym} 680 0 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=M8
L=0.175
W=6.72
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 90 0 0 {name=l29 lab=AN}
C {lab_pin.sym} 720 150 0 0 {name=l30 lab=VSSD}
C {lab_pin.sym} 680 120 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 720 120 0 0 {name=l32 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M9
L=0.495
W='0.42*(units+2.5)'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=GN}
C {lab_pin.sym} 920 -30 0 0 {name=l34 lab=VDDD}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=AN}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M10
L=0.175
W='2*(units+2.5)-0.005'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 90 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 920 150 0 0 {name=l38 lab=VSSD}
C {lab_pin.sym} 880 120 0 0 {name=l39 lab=AN}
C {lab_pin.sym} 920 120 0 0 {name=l40 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M11
L=0.495
W='0.42*(16-units)+0.42'
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} 1120 -30 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 1080 0 0 0 {name=l43 lab=AN}
C {lab_pin.sym} 1120 0 0 0 {name=l44 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=M12
L=0.175
W='2*(16-units)+0.42'
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 90 0 0 {name=l45 lab=VSSD}
C {lab_pin.sym} 1120 150 0 0 {name=l46 lab=VSSD}
C {lab_pin.sym} 1080 120 0 0 {name=l47 lab=AN}
C {lab_pin.sym} 1120 120 0 0 {name=l48 lab=VSSD}
T {pre-driver of one size, final inverter per unit of load (switch and 2.5 units of gate wire), pad devices on the pre-driver output} 0 -150 0 0 0.3 0.3 {}
