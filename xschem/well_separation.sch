v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=D[7:0]}
C {opin.sym} -500 -170 0 0 {name=p2 lab=T[15:1]}
C {opin.sym} -500 -140 0 0 {name=p3 lab=B[3:0]}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VSSD}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -500 10 0 0 {name=p8 lab=VBP}
C {iopin.sym} -500 40 0 0 {name=p9 lab=VBC}
C {iopin.sym} -500 70 0 0 {name=p10 lab=OUT0}
C {iopin.sym} -500 100 0 0 {name=p11 lab=OUT1}
C {iopin.sym} -500 130 0 0 {name=p12 lab=OUT2}
C {iopin.sym} -500 160 0 0 {name=p13 lab=OUT3}
C {decoder.sym} 0 0 0 0 {name=xdecoder}
C {lab_pin.sym} -60 0 0 0 {name=ld0 lab=D[7:0]}
C {lab_pin.sym} -60 20 0 0 {name=ld1 lab=T[15:1]}
C {lab_pin.sym} -60 40 0 0 {name=ld2 lab=B[3:0]}
C {lab_pin.sym} -60 60 0 0 {name=ld3 lab=VDDD}
C {lab_pin.sym} -60 80 0 0 {name=ld4 lab=VSSD}
C {unit_source_tile.sym} 400 0 0 0 {name=xtile}
C {lab_pin.sym} 340 0 0 0 {name=lt0 lab=VDDA}
C {lab_pin.sym} 340 20 0 0 {name=lt1 lab=VSSA}
C {lab_pin.sym} 340 40 0 0 {name=lt2 lab=VBP}
C {lab_pin.sym} 340 60 0 0 {name=lt3 lab=VBC}
C {lab_pin.sym} 340 80 0 0 {name=lt4 lab=OUT0}
C {lab_pin.sym} 340 100 0 0 {name=lt5 lab=OUT1}
C {lab_pin.sym} 340 120 0 0 {name=lt6 lab=OUT2}
C {lab_pin.sym} 340 140 0 0 {name=lt7 lab=OUT3}
T {the decoder row in its deep N-well, and 10 um from it an analog N-well with its N+ and P+ rings} -60 200 0 0 0.3 0.3 {}
