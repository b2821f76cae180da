v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VBP}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VBC}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=OUT}
C {unit_source.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -60 40 0 0 {name=l7 lab=VBC}
C {lab_pin.sym} -60 60 0 0 {name=l8 lab=OUT}
C {unit_source.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 140 20 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 140 40 0 0 {name=l11 lab=VBC}
C {lab_pin.sym} 140 60 0 0 {name=l12 lab=OUT}
