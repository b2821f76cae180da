v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -400 0 0 {name=VDDA value="dc \{vdd\} pwl(0 0 1u \{vdd\})"}
C {lab_pin.sym} -400 -430 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -400 -370 0 0 {name=l2 lab=0}
C {vsource.sym} -250 -400 0 0 {name=VDDD value="dc \{vdd\}"}
C {lab_pin.sym} -250 -430 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} -250 -370 0 0 {name=l4 lab=0}
C {isource.sym} -100 -400 0 0 {name=IREF value=16u}
C {lab_pin.sym} -100 -430 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} -100 -370 0 0 {name=l6 lab=NREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1
L=4
W=32
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=NREF}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=NREF}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=0}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=0}
C {vsource.sym} 200 -330 0 0 {name=VSINK value="0"}
C {lab_pin.sym} 200 -360 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 200 -300 0 0 {name=l12 lab=SINK}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN2
L=4
W=32
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=SINK}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=NREF}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=0}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=0}
C {bias.sym} 500 -400 0 0 {name=xbias}
C {lab_pin.sym} 440 -400 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 440 -380 0 0 {name=l18 lab=0}
C {lab_pin.sym} 440 -360 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 440 -340 0 0 {name=l20 lab=VBC}
C {msb_source.sym} 0 0 0 0 {name=xcM1}
C {lab_pin.sym} -60 0 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -60 40 0 0 {name=l23 lab=VBC}
C {lab_pin.sym} -60 60 0 0 {name=l24 lab=CM1}
C {vsource.sym} 0 200 0 0 {name=VM1 value="0"}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=CM1}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=0}
C {msb_source.sym} 300 0 0 0 {name=xcM2}
C {lab_pin.sym} 240 0 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 240 20 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 240 40 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} 240 60 0 0 {name=l30 lab=CM2}
C {vsource.sym} 300 200 0 0 {name=VM2 value="0"}
C {lab_pin.sym} 300 170 0 0 {name=l31 lab=CM2}
C {lab_pin.sym} 300 230 0 0 {name=l32 lab=0}
C {msb_source.sym} 600 0 0 0 {name=xcM3}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 540 40 0 0 {name=l35 lab=VBC}
C {lab_pin.sym} 540 60 0 0 {name=l36 lab=CM3}
C {vsource.sym} 600 200 0 0 {name=VM3 value="0"}
C {lab_pin.sym} 600 170 0 0 {name=l37 lab=CM3}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=0}
C {msb_source.sym} 900 0 0 0 {name=xcM4}
C {lab_pin.sym} 840 0 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 840 20 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 840 40 0 0 {name=l41 lab=VBC}
C {lab_pin.sym} 840 60 0 0 {name=l42 lab=CM4}
C {vsource.sym} 900 200 0 0 {name=VM4 value="0"}
C {lab_pin.sym} 900 170 0 0 {name=l43 lab=CM4}
C {lab_pin.sym} 900 230 0 0 {name=l44 lab=0}
C {msb_source.sym} 1200 0 0 0 {name=xcM5}
C {lab_pin.sym} 1140 0 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1140 20 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1140 40 0 0 {name=l47 lab=VBC}
C {lab_pin.sym} 1140 60 0 0 {name=l48 lab=CM5}
C {vsource.sym} 1200 200 0 0 {name=VM5 value="0"}
C {lab_pin.sym} 1200 170 0 0 {name=l49 lab=CM5}
C {lab_pin.sym} 1200 230 0 0 {name=l50 lab=0}
C {msb_source.sym} 1500 0 0 0 {name=xcM6}
C {lab_pin.sym} 1440 0 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 1440 20 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 1440 40 0 0 {name=l53 lab=VBC}
C {lab_pin.sym} 1440 60 0 0 {name=l54 lab=CM6}
C {vsource.sym} 1500 200 0 0 {name=VM6 value="0"}
C {lab_pin.sym} 1500 170 0 0 {name=l55 lab=CM6}
C {lab_pin.sym} 1500 230 0 0 {name=l56 lab=0}
C {msb_source.sym} 1800 0 0 0 {name=xcM7}
C {lab_pin.sym} 1740 0 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1740 20 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1740 40 0 0 {name=l59 lab=VBC}
C {lab_pin.sym} 1740 60 0 0 {name=l60 lab=CM7}
C {vsource.sym} 1800 200 0 0 {name=VM7 value="0"}
C {lab_pin.sym} 1800 170 0 0 {name=l61 lab=CM7}
C {lab_pin.sym} 1800 230 0 0 {name=l62 lab=0}
C {msb_source.sym} 2100 0 0 0 {name=xcM8}
C {lab_pin.sym} 2040 0 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 2040 20 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 2040 40 0 0 {name=l65 lab=VBC}
C {lab_pin.sym} 2040 60 0 0 {name=l66 lab=CM8}
C {vsource.sym} 2100 200 0 0 {name=VM8 value="0"}
C {lab_pin.sym} 2100 170 0 0 {name=l67 lab=CM8}
C {lab_pin.sym} 2100 230 0 0 {name=l68 lab=0}
C {msb_source.sym} 2400 0 0 0 {name=xcM9}
C {lab_pin.sym} 2340 0 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 2340 20 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2340 40 0 0 {name=l71 lab=VBC}
C {lab_pin.sym} 2340 60 0 0 {name=l72 lab=CM9}
C {vsource.sym} 2400 200 0 0 {name=VM9 value="0"}
C {lab_pin.sym} 2400 170 0 0 {name=l73 lab=CM9}
C {lab_pin.sym} 2400 230 0 0 {name=l74 lab=0}
C {msb_source.sym} 2700 0 0 0 {name=xcM10}
C {lab_pin.sym} 2640 0 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 2640 20 0 0 {name=l76 lab=VBP}
C {lab_pin.sym} 2640 40 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} 2640 60 0 0 {name=l78 lab=CM10}
C {vsource.sym} 2700 200 0 0 {name=VM10 value="0"}
C {lab_pin.sym} 2700 170 0 0 {name=l79 lab=CM10}
C {lab_pin.sym} 2700 230 0 0 {name=l80 lab=0}
C {msb_source.sym} 3000 0 0 0 {name=xcM11}
C {lab_pin.sym} 2940 0 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 2940 20 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2940 40 0 0 {name=l83 lab=VBC}
C {lab_pin.sym} 2940 60 0 0 {name=l84 lab=CM11}
C {vsource.sym} 3000 200 0 0 {name=VM11 value="0"}
C {lab_pin.sym} 3000 170 0 0 {name=l85 lab=CM11}
C {lab_pin.sym} 3000 230 0 0 {name=l86 lab=0}
C {msb_source.sym} 3300 0 0 0 {name=xcM12}
C {lab_pin.sym} 3240 0 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 3240 20 0 0 {name=l88 lab=VBP}
C {lab_pin.sym} 3240 40 0 0 {name=l89 lab=VBC}
C {lab_pin.sym} 3240 60 0 0 {name=l90 lab=CM12}
C {vsource.sym} 3300 200 0 0 {name=VM12 value="0"}
C {lab_pin.sym} 3300 170 0 0 {name=l91 lab=CM12}
C {lab_pin.sym} 3300 230 0 0 {name=l92 lab=0}
C {msb_source.sym} 3600 0 0 0 {name=xcM13}
C {lab_pin.sym} 3540 0 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 3540 20 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 3540 40 0 0 {name=l95 lab=VBC}
C {lab_pin.sym} 3540 60 0 0 {name=l96 lab=CM13}
C {vsource.sym} 3600 200 0 0 {name=VM13 value="0"}
C {lab_pin.sym} 3600 170 0 0 {name=l97 lab=CM13}
C {lab_pin.sym} 3600 230 0 0 {name=l98 lab=0}
C {msb_source.sym} 3900 0 0 0 {name=xcM14}
C {lab_pin.sym} 3840 0 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 3840 20 0 0 {name=l100 lab=VBP}
C {lab_pin.sym} 3840 40 0 0 {name=l101 lab=VBC}
C {lab_pin.sym} 3840 60 0 0 {name=l102 lab=CM14}
C {vsource.sym} 3900 200 0 0 {name=VM14 value="0"}
C {lab_pin.sym} 3900 170 0 0 {name=l103 lab=CM14}
C {lab_pin.sym} 3900 230 0 0 {name=l104 lab=0}
C {msb_source.sym} 4200 0 0 0 {name=xcM15}
C {lab_pin.sym} 4140 0 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 4140 20 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 4140 40 0 0 {name=l107 lab=VBC}
C {lab_pin.sym} 4140 60 0 0 {name=l108 lab=CM15}
C {vsource.sym} 4200 200 0 0 {name=VM15 value="0"}
C {lab_pin.sym} 4200 170 0 0 {name=l109 lab=CM15}
C {lab_pin.sym} 4200 230 0 0 {name=l110 lab=0}
C {binary_source8.sym} 4500 0 0 0 {name=xcL3}
C {lab_pin.sym} 4440 0 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 4440 20 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 4440 40 0 0 {name=l113 lab=VBC}
C {lab_pin.sym} 4440 60 0 0 {name=l114 lab=CL3}
C {vsource.sym} 4500 200 0 0 {name=VL3 value="0"}
C {lab_pin.sym} 4500 170 0 0 {name=l115 lab=CL3}
C {lab_pin.sym} 4500 230 0 0 {name=l116 lab=0}
C {binary_source4.sym} 4800 0 0 0 {name=xcL2}
C {lab_pin.sym} 4740 0 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 4740 20 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 4740 40 0 0 {name=l119 lab=VBC}
C {lab_pin.sym} 4740 60 0 0 {name=l120 lab=CL2}
C {vsource.sym} 4800 200 0 0 {name=VL2 value="0"}
C {lab_pin.sym} 4800 170 0 0 {name=l121 lab=CL2}
C {lab_pin.sym} 4800 230 0 0 {name=l122 lab=0}
C {binary_source2.sym} 5100 0 0 0 {name=xcL1}
C {lab_pin.sym} 5040 0 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 5040 20 0 0 {name=l124 lab=VBP}
C {lab_pin.sym} 5040 40 0 0 {name=l125 lab=VBC}
C {lab_pin.sym} 5040 60 0 0 {name=l126 lab=CL1}
C {vsource.sym} 5100 200 0 0 {name=VL1 value="0"}
C {lab_pin.sym} 5100 170 0 0 {name=l127 lab=CL1}
C {lab_pin.sym} 5100 230 0 0 {name=l128 lab=0}
C {unit_source.sym} 5400 0 0 0 {name=xcL0}
C {lab_pin.sym} 5340 0 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} 5340 20 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 5340 40 0 0 {name=l131 lab=VBC}
C {lab_pin.sym} 5340 60 0 0 {name=l132 lab=CL0}
C {vsource.sym} 5400 200 0 0 {name=VL0 value="0"}
C {lab_pin.sym} 5400 170 0 0 {name=l133 lab=CL0}
C {lab_pin.sym} 5400 230 0 0 {name=l134 lab=0}
C {code_shown.sym} -400 400 0 0 {name=s1 only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames
op
wrdata bias_startup_op.txt v(vdda) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vl3) i(vl2) i(vl1) i(vl0) i(vsink)
tran 20n 16u
wrdata bias_startup_tran.txt v(vdda) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vl3) i(vl2) i(vl1) i(vl0) i(vsink)
.endc"}
