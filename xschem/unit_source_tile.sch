v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VBP}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VBC}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=OUT0}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=OUT1}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=OUT2}
C {iopin.sym} -500 10 0 0 {name=p8 lab=OUT3}
C {unit_source.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l0_0 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=l0_1 lab=VBP}
C {lab_pin.sym} -60 40 0 0 {name=l0_2 lab=VBC}
C {lab_pin.sym} -60 60 0 0 {name=l0_3 lab=OUT0}
C {unit_source.sym} 0 120 0 0 {name=x1}
C {lab_pin.sym} -60 120 0 0 {name=l1_0 lab=VDDA}
C {lab_pin.sym} -60 140 0 0 {name=l1_1 lab=VBP}
C {lab_pin.sym} -60 160 0 0 {name=l1_2 lab=VBC}
C {lab_pin.sym} -60 180 0 0 {name=l1_3 lab=OUT1}
C {unit_source.sym} 0 240 0 0 {name=x2}
C {lab_pin.sym} -60 240 0 0 {name=l2_0 lab=VDDA}
C {lab_pin.sym} -60 260 0 0 {name=l2_1 lab=VBP}
C {lab_pin.sym} -60 280 0 0 {name=l2_2 lab=VBC}
C {lab_pin.sym} -60 300 0 0 {name=l2_3 lab=OUT2}
C {unit_source.sym} 0 360 0 0 {name=x3}
C {lab_pin.sym} -60 360 0 0 {name=l3_0 lab=VDDA}
C {lab_pin.sym} -60 380 0 0 {name=l3_1 lab=VBP}
C {lab_pin.sym} -60 400 0 0 {name=l3_2 lab=VBC}
C {lab_pin.sym} -60 420 0 0 {name=l3_3 lab=OUT3}
C {unit_source_dummy.sym} 300 0 0 0 {name=x4}
C {lab_pin.sym} 240 0 0 0 {name=ld0 lab=VDDA}
C {unit_source_dummy.sym} 500 0 0 0 {name=x5}
C {lab_pin.sym} 440 0 0 0 {name=ld1 lab=VDDA}
C {unit_source_dummy.sym} 700 0 0 0 {name=x6}
C {lab_pin.sym} 640 0 0 0 {name=ld2 lab=VDDA}
C {unit_source_dummy.sym} 300 60 0 0 {name=x7}
C {lab_pin.sym} 240 60 0 0 {name=ld3 lab=VDDA}
C {unit_source_dummy.sym} 500 60 0 0 {name=x8}
C {lab_pin.sym} 440 60 0 0 {name=ld4 lab=VDDA}
C {unit_source_dummy.sym} 700 60 0 0 {name=x9}
C {lab_pin.sym} 640 60 0 0 {name=ld5 lab=VDDA}
C {unit_source_dummy.sym} 300 120 0 0 {name=x10}
C {lab_pin.sym} 240 120 0 0 {name=ld6 lab=VDDA}
C {unit_source_dummy.sym} 500 120 0 0 {name=x11}
C {lab_pin.sym} 440 120 0 0 {name=ld7 lab=VDDA}
C {unit_source_dummy.sym} 700 120 0 0 {name=x12}
C {lab_pin.sym} 640 120 0 0 {name=ld8 lab=VDDA}
C {unit_source_dummy.sym} 300 180 0 0 {name=x13}
C {lab_pin.sym} 240 180 0 0 {name=ld9 lab=VDDA}
C {unit_source_dummy.sym} 500 180 0 0 {name=x14}
C {lab_pin.sym} 440 180 0 0 {name=ld10 lab=VDDA}
C {unit_source_dummy.sym} 700 180 0 0 {name=x15}
C {lab_pin.sym} 640 180 0 0 {name=ld11 lab=VDDA}
