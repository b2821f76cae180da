v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VBP}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VBC}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M2
L=0.495
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 180 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=VBC}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=MID}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VDDA}
