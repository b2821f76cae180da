v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=CLK}
C {opin.sym} -300 -80 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -50 0 0 {name=p6 lab=QB}
C {latch.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=VSSD}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=D}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=QB}
