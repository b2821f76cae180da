v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=Q}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=QB}
C {opin.sym} -300 -80 0 0 {name=p5 lab=GP}
C {opin.sym} -300 -50 0 0 {name=p6 lab=GN}
C {driver.sym} 0 0 0 0 {name=x1 units=1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=VSSD}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=QB}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=GP}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=GN}
