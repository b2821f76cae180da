v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=D}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=CLK}
C {opin.sym} -500 -80 0 0 {name=p5 lab=Q}
C {opin.sym} -500 -50 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=CLKB}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=CLKB}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=VSSD}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 20 120 0 0 {name=l14 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=VDDD}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=D}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 220 150 0 0 {name=l20 lab=VSSD}
C {lab_pin.sym} 180 120 0 0 {name=l21 lab=D}
C {lab_pin.sym} 220 120 0 0 {name=l22 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=DD}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=DB}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 0 {name=l27 lab=DD}
C {lab_pin.sym} 420 150 0 0 {name=l28 lab=VSSD}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 420 120 0 0 {name=l30 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=SA}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=DB}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M8
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=SA}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=DB}
C {lab_pin.sym} -20 420 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 20 420 0 0 {name=l38 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M9
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 220 270 0 0 {name=l40 lab=VDDD}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=SA}
C {lab_pin.sym} 220 300 0 0 {name=l42 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M10
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 390 0 0 {name=l43 lab=OA}
C {lab_pin.sym} 220 450 0 0 {name=l44 lab=VSSD}
C {lab_pin.sym} 180 420 0 0 {name=l45 lab=SA}
C {lab_pin.sym} 220 420 0 0 {name=l46 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=FA}
C {lab_pin.sym} 420 270 0 0 {name=l48 lab=VDDD}
C {lab_pin.sym} 380 300 0 0 {name=l49 lab=OA}
C {lab_pin.sym} 420 300 0 0 {name=l50 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M12
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 390 0 0 {name=l51 lab=FA}
C {lab_pin.sym} 420 450 0 0 {name=l52 lab=VSSD}
C {lab_pin.sym} 380 420 0 0 {name=l53 lab=OA}
C {lab_pin.sym} 420 420 0 0 {name=l54 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M13
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 330 0 0 {name=l55 lab=SA}
C {lab_pin.sym} 620 270 0 0 {name=l56 lab=FA}
C {lab_pin.sym} 580 300 0 0 {name=l57 lab=CLKB}
C {lab_pin.sym} 620 300 0 0 {name=l58 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=M14
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 390 0 0 {name=l59 lab=SA}
C {lab_pin.sym} 620 450 0 0 {name=l60 lab=FA}
C {lab_pin.sym} 580 420 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 620 420 0 0 {name=l62 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M15
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 0 {name=l63 lab=PA}
C {lab_pin.sym} 820 270 0 0 {name=l64 lab=VDDD}
C {lab_pin.sym} 780 300 0 0 {name=l65 lab=OA}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M16
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 390 0 0 {name=l67 lab=PA}
C {lab_pin.sym} 820 450 0 0 {name=l68 lab=VSSD}
C {lab_pin.sym} 780 420 0 0 {name=l69 lab=OA}
C {lab_pin.sym} 820 420 0 0 {name=l70 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M17
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 1020 270 0 0 {name=l72 lab=VDDD}
C {lab_pin.sym} 980 300 0 0 {name=l73 lab=PA}
C {lab_pin.sym} 1020 300 0 0 {name=l74 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=M18
L=0.175
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 390 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 1020 450 0 0 {name=l76 lab=VSSD}
C {lab_pin.sym} 980 420 0 0 {name=l77 lab=PA}
C {lab_pin.sym} 1020 420 0 0 {name=l78 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=SB}
C {lab_pin.sym} 20 570 0 0 {name=l80 lab=DD}
C {lab_pin.sym} -20 600 0 0 {name=l81 lab=CLK}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M20
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 0 {name=l83 lab=SB}
C {lab_pin.sym} 20 750 0 0 {name=l84 lab=DD}
C {lab_pin.sym} -20 720 0 0 {name=l85 lab=CLKB}
C {lab_pin.sym} 20 720 0 0 {name=l86 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M21
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l87 lab=OB}
C {lab_pin.sym} 220 570 0 0 {name=l88 lab=VDDD}
C {lab_pin.sym} 180 600 0 0 {name=l89 lab=SB}
C {lab_pin.sym} 220 600 0 0 {name=l90 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M22
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 690 0 0 {name=l91 lab=OB}
C {lab_pin.sym} 220 750 0 0 {name=l92 lab=VSSD}
C {lab_pin.sym} 180 720 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 220 720 0 0 {name=l94 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l95 lab=FB}
C {lab_pin.sym} 420 570 0 0 {name=l96 lab=VDDD}
C {lab_pin.sym} 380 600 0 0 {name=l97 lab=OB}
C {lab_pin.sym} 420 600 0 0 {name=l98 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M24
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 690 0 0 {name=l99 lab=FB}
C {lab_pin.sym} 420 750 0 0 {name=l100 lab=VSSD}
C {lab_pin.sym} 380 720 0 0 {name=l101 lab=OB}
C {lab_pin.sym} 420 720 0 0 {name=l102 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M25
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=SB}
C {lab_pin.sym} 620 570 0 0 {name=l104 lab=FB}
C {lab_pin.sym} 580 600 0 0 {name=l105 lab=CLKB}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M26
L=0.175
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 690 0 0 {name=l107 lab=SB}
C {lab_pin.sym} 620 750 0 0 {name=l108 lab=FB}
C {lab_pin.sym} 580 720 0 0 {name=l109 lab=CLK}
C {lab_pin.sym} 620 720 0 0 {name=l110 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M27
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l111 lab=PB}
C {lab_pin.sym} 820 570 0 0 {name=l112 lab=VDDD}
C {lab_pin.sym} 780 600 0 0 {name=l113 lab=OB}
C {lab_pin.sym} 820 600 0 0 {name=l114 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M28
L=0.175
W=0.995
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 690 0 0 {name=l115 lab=PB}
C {lab_pin.sym} 820 750 0 0 {name=l116 lab=VSSD}
C {lab_pin.sym} 780 720 0 0 {name=l117 lab=OB}
C {lab_pin.sym} 820 720 0 0 {name=l118 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M29
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 1020 570 0 0 {name=l120 lab=VDDD}
C {lab_pin.sym} 980 600 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 1020 600 0 0 {name=l122 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=M30
L=0.175
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 690 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 1020 750 0 0 {name=l124 lab=VSSD}
C {lab_pin.sym} 980 720 0 0 {name=l125 lab=PB}
C {lab_pin.sym} 1020 720 0 0 {name=l126 lab=VSSD}
