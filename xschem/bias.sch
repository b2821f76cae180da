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
C {unit_source.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -60 40 0 0 {name=l7 lab=VBC}
C {lab_pin.sym} -60 60 0 0 {name=l8 lab=VBP}
C {unit_source.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 0 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 140 20 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 140 40 0 0 {name=l11 lab=VBC}
C {lab_pin.sym} 140 60 0 0 {name=l12 lab=VBP}
C {unit_source.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 340 20 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 340 40 0 0 {name=l15 lab=VBC}
C {lab_pin.sym} 340 60 0 0 {name=l16 lab=VBP}
C {unit_source.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 540 40 0 0 {name=l19 lab=VBC}
C {lab_pin.sym} 540 60 0 0 {name=l20 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=NCOPY}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M2
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=NCOPY}
C {lab_pin.sym} 220 270 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M3
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=NCOPY}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M4
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=NCOPY}
C {lab_pin.sym} 620 270 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M5
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=NCOPY}
C {lab_pin.sym} 20 530 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=NCOPY}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M6
L=2
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 0 {name=l41 lab=VBC}
C {lab_pin.sym} 220 530 0 0 {name=l42 lab=VSSA}
C {lab_pin.sym} 180 500 0 0 {name=l43 lab=NCOPY}
C {lab_pin.sym} 220 500 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M7
L=2
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 530 0 0 {name=l45 lab=VBC}
C {lab_pin.sym} 420 470 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 380 500 0 0 {name=l47 lab=VBC}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M8
L=8
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 20 670 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} -20 700 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M10
L=8
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 730 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 420 670 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 380 700 0 0 {name=l55 lab=VBC}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M9
L=8
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 730 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 220 670 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 180 700 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 220 700 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M11
L=8
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 730 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 620 670 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 580 700 0 0 {name=l63 lab=VBC}
C {lab_pin.sym} 620 700 0 0 {name=l64 lab=VDDA}
