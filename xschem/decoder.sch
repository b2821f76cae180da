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
C {sky130_stdcells/conb_1.sym} 0 -300 0 0 {name=xtie VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 -320 0 1 {name=l6 lab=HI}
C {lab_pin.sym} 60 -280 0 1 {name=l7 lab=LO}
C {sky130_stdcells/a21o_1.sym} 0 0 0 0 {name=xx1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 -40 0 0 {name=l8 lab=D[6]}
C {lab_pin.sym} -80 0 0 0 {name=l9 lab=HI}
C {lab_pin.sym} -80 40 0 0 {name=l10 lab=D[7]}
C {lab_pin.sym} 80 0 0 1 {name=l11 lab=X1}
C {sky130_stdcells/a21o_1.sym} 300 0 0 0 {name=xx2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 -40 0 0 {name=l12 lab=D[7]}
C {lab_pin.sym} 220 0 0 0 {name=l13 lab=HI}
C {lab_pin.sym} 220 40 0 0 {name=l14 lab=LO}
C {lab_pin.sym} 380 0 0 1 {name=l15 lab=X2}
C {sky130_stdcells/a21o_1.sym} 600 0 0 0 {name=xx3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 -40 0 0 {name=l16 lab=D[7]}
C {lab_pin.sym} 520 0 0 0 {name=l17 lab=D[6]}
C {lab_pin.sym} 520 40 0 0 {name=l18 lab=LO}
C {lab_pin.sym} 680 0 0 1 {name=l19 lab=X3}
C {sky130_stdcells/a21o_1.sym} 900 0 0 0 {name=xy0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -40 0 0 {name=l20 lab=D[4]}
C {lab_pin.sym} 820 0 0 0 {name=l21 lab=HI}
C {lab_pin.sym} 820 40 0 0 {name=l22 lab=D[5]}
C {lab_pin.sym} 980 0 0 1 {name=l23 lab=Y0}
C {sky130_stdcells/a21o_1.sym} 1200 0 0 0 {name=xy1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1120 -40 0 0 {name=l24 lab=D[5]}
C {lab_pin.sym} 1120 0 0 0 {name=l25 lab=HI}
C {lab_pin.sym} 1120 40 0 0 {name=l26 lab=LO}
C {lab_pin.sym} 1280 0 0 1 {name=l27 lab=Y1}
C {sky130_stdcells/a21o_1.sym} 1500 0 0 0 {name=xy2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1420 -40 0 0 {name=l28 lab=D[5]}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=D[4]}
C {lab_pin.sym} 1420 40 0 0 {name=l30 lab=LO}
C {lab_pin.sym} 1580 0 0 1 {name=l31 lab=Y2}
C {sky130_stdcells/a21o_1.sym} 0 200 0 0 {name=xt1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 160 0 0 {name=l32 lab=HI}
C {lab_pin.sym} -80 200 0 0 {name=l33 lab=Y0}
C {lab_pin.sym} -80 240 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 80 200 0 1 {name=l35 lab=T[1]}
C {sky130_stdcells/a21o_1.sym} 300 200 0 0 {name=xt2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 160 0 0 {name=l36 lab=HI}
C {lab_pin.sym} 220 200 0 0 {name=l37 lab=Y1}
C {lab_pin.sym} 220 240 0 0 {name=l38 lab=X1}
C {lab_pin.sym} 380 200 0 1 {name=l39 lab=T[2]}
C {sky130_stdcells/a21o_1.sym} 600 200 0 0 {name=xt3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 160 0 0 {name=l40 lab=HI}
C {lab_pin.sym} 520 200 0 0 {name=l41 lab=Y2}
C {lab_pin.sym} 520 240 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 680 200 0 1 {name=l43 lab=T[3]}
C {sky130_stdcells/a21o_1.sym} 900 200 0 0 {name=xt4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 160 0 0 {name=l44 lab=HI}
C {lab_pin.sym} 820 200 0 0 {name=l45 lab=LO}
C {lab_pin.sym} 820 240 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 980 200 0 1 {name=l47 lab=T[4]}
C {sky130_stdcells/a21o_1.sym} 0 350 0 0 {name=xt5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 310 0 0 {name=l48 lab=X1}
C {lab_pin.sym} -80 350 0 0 {name=l49 lab=Y0}
C {lab_pin.sym} -80 390 0 0 {name=l50 lab=X2}
C {lab_pin.sym} 80 350 0 1 {name=l51 lab=T[5]}
C {sky130_stdcells/a21o_1.sym} 300 350 0 0 {name=xt6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 310 0 0 {name=l52 lab=X1}
C {lab_pin.sym} 220 350 0 0 {name=l53 lab=Y1}
C {lab_pin.sym} 220 390 0 0 {name=l54 lab=X2}
C {lab_pin.sym} 380 350 0 1 {name=l55 lab=T[6]}
C {sky130_stdcells/a21o_1.sym} 600 350 0 0 {name=xt7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 310 0 0 {name=l56 lab=X1}
C {lab_pin.sym} 520 350 0 0 {name=l57 lab=Y2}
C {lab_pin.sym} 520 390 0 0 {name=l58 lab=X2}
C {lab_pin.sym} 680 350 0 1 {name=l59 lab=T[7]}
C {sky130_stdcells/a21o_1.sym} 900 350 0 0 {name=xt8 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 310 0 0 {name=l60 lab=X1}
C {lab_pin.sym} 820 350 0 0 {name=l61 lab=LO}
C {lab_pin.sym} 820 390 0 0 {name=l62 lab=X2}
C {lab_pin.sym} 980 350 0 1 {name=l63 lab=T[8]}
C {sky130_stdcells/a21o_1.sym} 0 500 0 0 {name=xt9 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 460 0 0 {name=l64 lab=X2}
C {lab_pin.sym} -80 500 0 0 {name=l65 lab=Y0}
C {lab_pin.sym} -80 540 0 0 {name=l66 lab=X3}
C {lab_pin.sym} 80 500 0 1 {name=l67 lab=T[9]}
C {sky130_stdcells/a21o_1.sym} 300 500 0 0 {name=xt10 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 460 0 0 {name=l68 lab=X2}
C {lab_pin.sym} 220 500 0 0 {name=l69 lab=Y1}
C {lab_pin.sym} 220 540 0 0 {name=l70 lab=X3}
C {lab_pin.sym} 380 500 0 1 {name=l71 lab=T[10]}
C {sky130_stdcells/a21o_1.sym} 600 500 0 0 {name=xt11 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 460 0 0 {name=l72 lab=X2}
C {lab_pin.sym} 520 500 0 0 {name=l73 lab=Y2}
C {lab_pin.sym} 520 540 0 0 {name=l74 lab=X3}
C {lab_pin.sym} 680 500 0 1 {name=l75 lab=T[11]}
C {sky130_stdcells/a21o_1.sym} 900 500 0 0 {name=xt12 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 460 0 0 {name=l76 lab=X2}
C {lab_pin.sym} 820 500 0 0 {name=l77 lab=LO}
C {lab_pin.sym} 820 540 0 0 {name=l78 lab=X3}
C {lab_pin.sym} 980 500 0 1 {name=l79 lab=T[12]}
C {sky130_stdcells/a21o_1.sym} 0 650 0 0 {name=xt13 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 610 0 0 {name=l80 lab=X3}
C {lab_pin.sym} -80 650 0 0 {name=l81 lab=Y0}
C {lab_pin.sym} -80 690 0 0 {name=l82 lab=LO}
C {lab_pin.sym} 80 650 0 1 {name=l83 lab=T[13]}
C {sky130_stdcells/a21o_1.sym} 300 650 0 0 {name=xt14 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 610 0 0 {name=l84 lab=X3}
C {lab_pin.sym} 220 650 0 0 {name=l85 lab=Y1}
C {lab_pin.sym} 220 690 0 0 {name=l86 lab=LO}
C {lab_pin.sym} 380 650 0 1 {name=l87 lab=T[14]}
C {sky130_stdcells/a21o_1.sym} 600 650 0 0 {name=xt15 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 610 0 0 {name=l88 lab=X3}
C {lab_pin.sym} 520 650 0 0 {name=l89 lab=Y2}
C {lab_pin.sym} 520 690 0 0 {name=l90 lab=LO}
C {lab_pin.sym} 680 650 0 1 {name=l91 lab=T[15]}
C {sky130_stdcells/a21o_1.sym} 0 900 0 0 {name=xb0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 860 0 0 {name=l92 lab=D[0]}
C {lab_pin.sym} -80 900 0 0 {name=l93 lab=HI}
C {lab_pin.sym} -80 940 0 0 {name=l94 lab=LO}
C {lab_pin.sym} 80 900 0 1 {name=l95 lab=B[0]}
C {sky130_stdcells/a21o_1.sym} 300 900 0 0 {name=xb1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 860 0 0 {name=l96 lab=D[1]}
C {lab_pin.sym} 220 900 0 0 {name=l97 lab=HI}
C {lab_pin.sym} 220 940 0 0 {name=l98 lab=LO}
C {lab_pin.sym} 380 900 0 1 {name=l99 lab=B[1]}
C {sky130_stdcells/a21o_1.sym} 600 900 0 0 {name=xb2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 860 0 0 {name=l100 lab=D[2]}
C {lab_pin.sym} 520 900 0 0 {name=l101 lab=HI}
C {lab_pin.sym} 520 940 0 0 {name=l102 lab=LO}
C {lab_pin.sym} 680 900 0 1 {name=l103 lab=B[2]}
C {sky130_stdcells/a21o_1.sym} 900 900 0 0 {name=xb3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 860 0 0 {name=l104 lab=D[3]}
C {lab_pin.sym} 820 900 0 0 {name=l105 lab=HI}
C {lab_pin.sym} 820 940 0 0 {name=l106 lab=LO}
C {lab_pin.sym} 980 900 0 1 {name=l107 lab=B[3]}
