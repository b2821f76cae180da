v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=VSSA}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=VSSA}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=OUTN}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=VSSA}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R6
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 700 30 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 680 0 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R9
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l28 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R10
W=1.41
L=5.74
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=VSSA}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=VSSA}
