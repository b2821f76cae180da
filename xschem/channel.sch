v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VSSA}
C {ipin.sym} -500 -80 0 0 {name=p5 lab=D}
C {ipin.sym} -500 -50 0 0 {name=p6 lab=CLK}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=COM}
C {iopin.sym} -500 10 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -500 40 0 0 {name=p9 lab=OUTN}
C {latch.sym} 0 0 0 0 {name=xlatch}
C {lab_pin.sym} -60 0 0 0 {name=l0_0 lab=VDDD}
C {lab_pin.sym} -60 20 0 0 {name=l0_1 lab=VSSD}
C {lab_pin.sym} -60 40 0 0 {name=l0_2 lab=D}
C {lab_pin.sym} -60 60 0 0 {name=l0_3 lab=CLK}
C {lab_pin.sym} -60 80 0 0 {name=l0_4 lab=Q}
C {lab_pin.sym} -60 100 0 0 {name=l0_5 lab=QB}
C {driver.sym} 300 0 0 0 {name=xdriver units=16}
C {lab_pin.sym} 240 0 0 0 {name=l1_0 lab=VDDD}
C {lab_pin.sym} 240 20 0 0 {name=l1_1 lab=VSSD}
C {lab_pin.sym} 240 40 0 0 {name=l1_2 lab=Q}
C {lab_pin.sym} 240 60 0 0 {name=l1_3 lab=QB}
C {lab_pin.sym} 240 80 0 0 {name=l1_4 lab=GP}
C {lab_pin.sym} 240 100 0 0 {name=l1_5 lab=GN}
C {switch_pair.sym} 600 0 0 0 {name=xswitch units=16}
C {lab_pin.sym} 540 0 0 0 {name=l2_0 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=l2_1 lab=COM}
C {lab_pin.sym} 540 40 0 0 {name=l2_2 lab=GP}
C {lab_pin.sym} 540 60 0 0 {name=l2_3 lab=GN}
C {lab_pin.sym} 540 80 0 0 {name=l2_4 lab=OUTP}
C {lab_pin.sym} 540 100 0 0 {name=l2_5 lab=OUTN}
T {one channel: the latch, the 16-unit driver and its switch pair; VSSA reaches only the P+ ring of the switch pair} -60 200 0 0 0.3 0.3 {}
