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
C {iopin.sym} -500 -80 0 0 {name=p5 lab=M1}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=M2}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=M3}
C {iopin.sym} -500 10 0 0 {name=p8 lab=M4}
C {iopin.sym} -500 40 0 0 {name=p9 lab=M5}
C {iopin.sym} -500 70 0 0 {name=p10 lab=M6}
C {iopin.sym} -500 100 0 0 {name=p11 lab=M7}
C {iopin.sym} -500 130 0 0 {name=p12 lab=M8}
C {iopin.sym} -500 160 0 0 {name=p13 lab=M9}
C {iopin.sym} -500 190 0 0 {name=p14 lab=M10}
C {iopin.sym} -500 220 0 0 {name=p15 lab=M11}
C {iopin.sym} -500 250 0 0 {name=p16 lab=M12}
C {iopin.sym} -500 280 0 0 {name=p17 lab=M13}
C {iopin.sym} -500 310 0 0 {name=p18 lab=M14}
C {iopin.sym} -500 340 0 0 {name=p19 lab=M15}
C {iopin.sym} -500 370 0 0 {name=p20 lab=L3}
C {iopin.sym} -500 400 0 0 {name=p21 lab=L2}
C {iopin.sym} -500 430 0 0 {name=p22 lab=L1}
C {iopin.sym} -500 460 0 0 {name=p23 lab=L0}
C {msb_source.sym} 0 0 0 0 {name=xcM1}
C {lab_pin.sym} -60 0 0 0 {name=lM1_0 lab=VDDA}
C {lab_pin.sym} -60 20 0 0 {name=lM1_1 lab=VBP}
C {lab_pin.sym} -60 40 0 0 {name=lM1_2 lab=VBC}
C {lab_pin.sym} -60 60 0 0 {name=lM1_3 lab=M1}
C {msb_source.sym} 300 0 0 0 {name=xcM2}
C {lab_pin.sym} 240 0 0 0 {name=lM2_0 lab=VDDA}
C {lab_pin.sym} 240 20 0 0 {name=lM2_1 lab=VBP}
C {lab_pin.sym} 240 40 0 0 {name=lM2_2 lab=VBC}
C {lab_pin.sym} 240 60 0 0 {name=lM2_3 lab=M2}
C {msb_source.sym} 600 0 0 0 {name=xcM3}
C {lab_pin.sym} 540 0 0 0 {name=lM3_0 lab=VDDA}
C {lab_pin.sym} 540 20 0 0 {name=lM3_1 lab=VBP}
C {lab_pin.sym} 540 40 0 0 {name=lM3_2 lab=VBC}
C {lab_pin.sym} 540 60 0 0 {name=lM3_3 lab=M3}
C {msb_source.sym} 900 0 0 0 {name=xcM4}
C {lab_pin.sym} 840 0 0 0 {name=lM4_0 lab=VDDA}
C {lab_pin.sym} 840 20 0 0 {name=lM4_1 lab=VBP}
C {lab_pin.sym} 840 40 0 0 {name=lM4_2 lab=VBC}
C {lab_pin.sym} 840 60 0 0 {name=lM4_3 lab=M4}
C {msb_source.sym} 1200 0 0 0 {name=xcM5}
C {lab_pin.sym} 1140 0 0 0 {name=lM5_0 lab=VDDA}
C {lab_pin.sym} 1140 20 0 0 {name=lM5_1 lab=VBP}
C {lab_pin.sym} 1140 40 0 0 {name=lM5_2 lab=VBC}
C {lab_pin.sym} 1140 60 0 0 {name=lM5_3 lab=M5}
C {msb_source.sym} 1500 0 0 0 {name=xcM6}
C {lab_pin.sym} 1440 0 0 0 {name=lM6_0 lab=VDDA}
C {lab_pin.sym} 1440 20 0 0 {name=lM6_1 lab=VBP}
C {lab_pin.sym} 1440 40 0 0 {name=lM6_2 lab=VBC}
C {lab_pin.sym} 1440 60 0 0 {name=lM6_3 lab=M6}
C {msb_source.sym} 1800 0 0 0 {name=xcM7}
C {lab_pin.sym} 1740 0 0 0 {name=lM7_0 lab=VDDA}
C {lab_pin.sym} 1740 20 0 0 {name=lM7_1 lab=VBP}
C {lab_pin.sym} 1740 40 0 0 {name=lM7_2 lab=VBC}
C {lab_pin.sym} 1740 60 0 0 {name=lM7_3 lab=M7}
C {msb_source.sym} 2100 0 0 0 {name=xcM8}
C {lab_pin.sym} 2040 0 0 0 {name=lM8_0 lab=VDDA}
C {lab_pin.sym} 2040 20 0 0 {name=lM8_1 lab=VBP}
C {lab_pin.sym} 2040 40 0 0 {name=lM8_2 lab=VBC}
C {lab_pin.sym} 2040 60 0 0 {name=lM8_3 lab=M8}
C {msb_source.sym} 2400 0 0 0 {name=xcM9}
C {lab_pin.sym} 2340 0 0 0 {name=lM9_0 lab=VDDA}
C {lab_pin.sym} 2340 20 0 0 {name=lM9_1 lab=VBP}
C {lab_pin.sym} 2340 40 0 0 {name=lM9_2 lab=VBC}
C {lab_pin.sym} 2340 60 0 0 {name=lM9_3 lab=M9}
C {msb_source.sym} 2700 0 0 0 {name=xcM10}
C {lab_pin.sym} 2640 0 0 0 {name=lM10_0 lab=VDDA}
C {lab_pin.sym} 2640 20 0 0 {name=lM10_1 lab=VBP}
C {lab_pin.sym} 2640 40 0 0 {name=lM10_2 lab=VBC}
C {lab_pin.sym} 2640 60 0 0 {name=lM10_3 lab=M10}
C {msb_source.sym} 0 200 0 0 {name=xcM11}
C {lab_pin.sym} -60 200 0 0 {name=lM11_0 lab=VDDA}
C {lab_pin.sym} -60 220 0 0 {name=lM11_1 lab=VBP}
C {lab_pin.sym} -60 240 0 0 {name=lM11_2 lab=VBC}
C {lab_pin.sym} -60 260 0 0 {name=lM11_3 lab=M11}
C {msb_source.sym} 300 200 0 0 {name=xcM12}
C {lab_pin.sym} 240 200 0 0 {name=lM12_0 lab=VDDA}
C {lab_pin.sym} 240 220 0 0 {name=lM12_1 lab=VBP}
C {lab_pin.sym} 240 240 0 0 {name=lM12_2 lab=VBC}
C {lab_pin.sym} 240 260 0 0 {name=lM12_3 lab=M12}
C {msb_source.sym} 600 200 0 0 {name=xcM13}
C {lab_pin.sym} 540 200 0 0 {name=lM13_0 lab=VDDA}
C {lab_pin.sym} 540 220 0 0 {name=lM13_1 lab=VBP}
C {lab_pin.sym} 540 240 0 0 {name=lM13_2 lab=VBC}
C {lab_pin.sym} 540 260 0 0 {name=lM13_3 lab=M13}
C {msb_source.sym} 900 200 0 0 {name=xcM14}
C {lab_pin.sym} 840 200 0 0 {name=lM14_0 lab=VDDA}
C {lab_pin.sym} 840 220 0 0 {name=lM14_1 lab=VBP}
C {lab_pin.sym} 840 240 0 0 {name=lM14_2 lab=VBC}
C {lab_pin.sym} 840 260 0 0 {name=lM14_3 lab=M14}
C {msb_source.sym} 1200 200 0 0 {name=xcM15}
C {lab_pin.sym} 1140 200 0 0 {name=lM15_0 lab=VDDA}
C {lab_pin.sym} 1140 220 0 0 {name=lM15_1 lab=VBP}
C {lab_pin.sym} 1140 240 0 0 {name=lM15_2 lab=VBC}
C {lab_pin.sym} 1140 260 0 0 {name=lM15_3 lab=M15}
C {binary_source8.sym} 1500 200 0 0 {name=xcL3}
C {lab_pin.sym} 1440 200 0 0 {name=lL3_0 lab=VDDA}
C {lab_pin.sym} 1440 220 0 0 {name=lL3_1 lab=VBP}
C {lab_pin.sym} 1440 240 0 0 {name=lL3_2 lab=VBC}
C {lab_pin.sym} 1440 260 0 0 {name=lL3_3 lab=L3}
C {binary_source4.sym} 1800 200 0 0 {name=xcL2}
C {lab_pin.sym} 1740 200 0 0 {name=lL2_0 lab=VDDA}
C {lab_pin.sym} 1740 220 0 0 {name=lL2_1 lab=VBP}
C {lab_pin.sym} 1740 240 0 0 {name=lL2_2 lab=VBC}
C {lab_pin.sym} 1740 260 0 0 {name=lL2_3 lab=L2}
C {binary_source2.sym} 2100 200 0 0 {name=xcL1}
C {lab_pin.sym} 2040 200 0 0 {name=lL1_0 lab=VDDA}
C {lab_pin.sym} 2040 220 0 0 {name=lL1_1 lab=VBP}
C {lab_pin.sym} 2040 240 0 0 {name=lL1_2 lab=VBC}
C {lab_pin.sym} 2040 260 0 0 {name=lL1_3 lab=L1}
C {unit_source.sym} 2400 200 0 0 {name=xcL0}
C {lab_pin.sym} 2340 200 0 0 {name=lL0_0 lab=VDDA}
C {lab_pin.sym} 2340 220 0 0 {name=lL0_1 lab=VBP}
C {lab_pin.sym} 2340 240 0 0 {name=lL0_2 lab=VBC}
C {lab_pin.sym} 2340 260 0 0 {name=lL0_3 lab=L0}
C {unit_source_dummy.sym} 0 500 0 0 {name=xd[68:0]}
C {lab_pin.sym} -60 500 0 0 {name=ld lab=VDDA}
T {68 dummy units ring the 16 x 16 core, and one more sits in the core} -60 540 0 0 0.3 0.3 {}
