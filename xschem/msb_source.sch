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
C {unit_source.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 340 20 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 340 40 0 0 {name=l15 lab=VBC}
C {lab_pin.sym} 340 60 0 0 {name=l16 lab=OUT}
C {unit_source.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 540 40 0 0 {name=l19 lab=VBC}
C {lab_pin.sym} 540 60 0 0 {name=l20 lab=OUT}
C {unit_source.sym} 0 120 0 0 {name=x4}
C {lab_pin.sym} -60 120 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} -60 140 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -60 160 0 0 {name=l23 lab=VBC}
C {lab_pin.sym} -60 180 0 0 {name=l24 lab=OUT}
C {unit_source.sym} 200 120 0 0 {name=x5}
C {lab_pin.sym} 140 120 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 140 140 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 140 160 0 0 {name=l27 lab=VBC}
C {lab_pin.sym} 140 180 0 0 {name=l28 lab=OUT}
C {unit_source.sym} 400 120 0 0 {name=x6}
C {lab_pin.sym} 340 120 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 340 140 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 340 160 0 0 {name=l31 lab=VBC}
C {lab_pin.sym} 340 180 0 0 {name=l32 lab=OUT}
C {unit_source.sym} 600 120 0 0 {name=x7}
C {lab_pin.sym} 540 120 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 540 140 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 540 160 0 0 {name=l35 lab=VBC}
C {lab_pin.sym} 540 180 0 0 {name=l36 lab=OUT}
C {unit_source.sym} 0 240 0 0 {name=x8}
C {lab_pin.sym} -60 240 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} -60 260 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} -60 280 0 0 {name=l39 lab=VBC}
C {lab_pin.sym} -60 300 0 0 {name=l40 lab=OUT}
C {unit_source.sym} 200 240 0 0 {name=x9}
C {lab_pin.sym} 140 240 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 140 260 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 140 280 0 0 {name=l43 lab=VBC}
C {lab_pin.sym} 140 300 0 0 {name=l44 lab=OUT}
C {unit_source.sym} 400 240 0 0 {name=x10}
C {lab_pin.sym} 340 240 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 340 260 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 340 280 0 0 {name=l47 lab=VBC}
C {lab_pin.sym} 340 300 0 0 {name=l48 lab=OUT}
C {unit_source.sym} 600 240 0 0 {name=x11}
C {lab_pin.sym} 540 240 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 540 260 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 540 280 0 0 {name=l51 lab=VBC}
C {lab_pin.sym} 540 300 0 0 {name=l52 lab=OUT}
C {unit_source.sym} 0 360 0 0 {name=x12}
C {lab_pin.sym} -60 360 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} -60 380 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} -60 400 0 0 {name=l55 lab=VBC}
C {lab_pin.sym} -60 420 0 0 {name=l56 lab=OUT}
C {unit_source.sym} 200 360 0 0 {name=x13}
C {lab_pin.sym} 140 360 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 140 380 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 140 400 0 0 {name=l59 lab=VBC}
C {lab_pin.sym} 140 420 0 0 {name=l60 lab=OUT}
C {unit_source.sym} 400 360 0 0 {name=x14}
C {lab_pin.sym} 340 360 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 340 380 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 340 400 0 0 {name=l63 lab=VBC}
C {lab_pin.sym} 340 420 0 0 {name=l64 lab=OUT}
C {unit_source.sym} 600 360 0 0 {name=x15}
C {lab_pin.sym} 540 360 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 540 380 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 540 400 0 0 {name=l67 lab=VBC}
C {lab_pin.sym} 540 420 0 0 {name=l68 lab=OUT}
