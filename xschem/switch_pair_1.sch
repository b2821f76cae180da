v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=COM}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=GP}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=GN}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=OUTN}
C {switch_pair.sym} 0 0 0 0 {name=x1 units=1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=COM}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=GP}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=GN}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=OUTN}
