v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=D[7:0]}
C {ipin.sym} -500 -170 0 0 {name=p2 lab=CLK}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=IREF}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -500 -50 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -500 -20 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -500 10 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -500 40 0 0 {name=p9 lab=VSSD}
C {decoder.sym} 0 -400 0 0 {name=xdec}
C {lab_pin.sym} -60 -400 0 0 {name=l10 lab=D[7:0]}
C {lab_pin.sym} -60 -380 0 0 {name=l11 lab=T[15:1]}
C {lab_pin.sym} -60 -360 0 0 {name=l12 lab=B[3:0]}
C {lab_pin.sym} -60 -340 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} -60 -320 0 0 {name=l14 lab=VSSD}
C {bias.sym} 300 -400 0 0 {name=xbias}
C {lab_pin.sym} 240 -400 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 240 -380 0 0 {name=l16 lab=VSSA}
C {lab_pin.sym} 240 -360 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 240 -340 0 0 {name=l18 lab=VBC}
C {loads.sym} 600 -400 0 0 {name=xload}
C {lab_pin.sym} 540 -400 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 540 -380 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 540 -360 0 0 {name=l21 lab=VSSA}
C {latch.sym} 0 0 0 0 {name=xlM1}
C {lab_pin.sym} -60 0 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} -60 20 0 0 {name=l23 lab=VSSD}
C {lab_pin.sym} -60 40 0 0 {name=l24 lab=T[1]}
C {lab_pin.sym} -60 60 0 0 {name=l25 lab=CLK}
C {lab_pin.sym} -60 80 0 0 {name=l26 lab=QM1}
C {lab_pin.sym} -60 100 0 0 {name=l27 lab=QBM1}
C {driver.sym} 0 200 0 0 {name=xdM1 units=16}
C {lab_pin.sym} -60 200 0 0 {name=l28 lab=VDDD}
C {lab_pin.sym} -60 220 0 0 {name=l29 lab=VSSD}
C {lab_pin.sym} -60 240 0 0 {name=l30 lab=QM1}
C {lab_pin.sym} -60 260 0 0 {name=l31 lab=QBM1}
C {lab_pin.sym} -60 280 0 0 {name=l32 lab=GPM1}
C {lab_pin.sym} -60 300 0 0 {name=l33 lab=GNM1}
C {switch_pair.sym} 0 400 0 0 {name=xsM1 units=16}
C {lab_pin.sym} -60 400 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} -60 420 0 0 {name=l35 lab=CM1}
C {lab_pin.sym} -60 440 0 0 {name=l36 lab=GPM1}
C {lab_pin.sym} -60 460 0 0 {name=l37 lab=GNM1}
C {lab_pin.sym} -60 480 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} -60 500 0 0 {name=l39 lab=OUTN}
C {msb_source.sym} 0 600 0 0 {name=xcM1}
C {lab_pin.sym} -60 600 0 0 {name=l40 lab=VDDA}
C {lab_pin.sym} -60 620 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} -60 640 0 0 {name=l42 lab=VBC}
C {lab_pin.sym} -60 660 0 0 {name=l43 lab=CM1}
C {latch.sym} 300 0 0 0 {name=xlM2}
C {lab_pin.sym} 240 0 0 0 {name=l44 lab=VDDD}
C {lab_pin.sym} 240 20 0 0 {name=l45 lab=VSSD}
C {lab_pin.sym} 240 40 0 0 {name=l46 lab=T[2]}
C {lab_pin.sym} 240 60 0 0 {name=l47 lab=CLK}
C {lab_pin.sym} 240 80 0 0 {name=l48 lab=QM2}
C {lab_pin.sym} 240 100 0 0 {name=l49 lab=QBM2}
C {driver.sym} 300 200 0 0 {name=xdM2 units=16}
C {lab_pin.sym} 240 200 0 0 {name=l50 lab=VDDD}
C {lab_pin.sym} 240 220 0 0 {name=l51 lab=VSSD}
C {lab_pin.sym} 240 240 0 0 {name=l52 lab=QM2}
C {lab_pin.sym} 240 260 0 0 {name=l53 lab=QBM2}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=GPM2}
C {lab_pin.sym} 240 300 0 0 {name=l55 lab=GNM2}
C {switch_pair.sym} 300 400 0 0 {name=xsM2 units=16}
C {lab_pin.sym} 240 400 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 240 420 0 0 {name=l57 lab=CM2}
C {lab_pin.sym} 240 440 0 0 {name=l58 lab=GPM2}
C {lab_pin.sym} 240 460 0 0 {name=l59 lab=GNM2}
C {lab_pin.sym} 240 480 0 0 {name=l60 lab=OUTP}
C {lab_pin.sym} 240 500 0 0 {name=l61 lab=OUTN}
C {msb_source.sym} 300 600 0 0 {name=xcM2}
C {lab_pin.sym} 240 600 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 240 620 0 0 {name=l63 lab=IREF}
C {lab_pin.sym} 240 640 0 0 {name=l64 lab=VBC}
C {lab_pin.sym} 240 660 0 0 {name=l65 lab=CM2}
C {latch.sym} 600 0 0 0 {name=xlM3}
C {lab_pin.sym} 540 0 0 0 {name=l66 lab=VDDD}
C {lab_pin.sym} 540 20 0 0 {name=l67 lab=VSSD}
C {lab_pin.sym} 540 40 0 0 {name=l68 lab=T[3]}
C {lab_pin.sym} 540 60 0 0 {name=l69 lab=CLK}
C {lab_pin.sym} 540 80 0 0 {name=l70 lab=QM3}
C {lab_pin.sym} 540 100 0 0 {name=l71 lab=QBM3}
C {driver.sym} 600 200 0 0 {name=xdM3 units=16}
C {lab_pin.sym} 540 200 0 0 {name=l72 lab=VDDD}
C {lab_pin.sym} 540 220 0 0 {name=l73 lab=VSSD}
C {lab_pin.sym} 540 240 0 0 {name=l74 lab=QM3}
C {lab_pin.sym} 540 260 0 0 {name=l75 lab=QBM3}
C {lab_pin.sym} 540 280 0 0 {name=l76 lab=GPM3}
C {lab_pin.sym} 540 300 0 0 {name=l77 lab=GNM3}
C {switch_pair.sym} 600 400 0 0 {name=xsM3 units=16}
C {lab_pin.sym} 540 400 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 540 420 0 0 {name=l79 lab=CM3}
C {lab_pin.sym} 540 440 0 0 {name=l80 lab=GPM3}
C {lab_pin.sym} 540 460 0 0 {name=l81 lab=GNM3}
C {lab_pin.sym} 540 480 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 540 500 0 0 {name=l83 lab=OUTN}
C {msb_source.sym} 600 600 0 0 {name=xcM3}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} 540 620 0 0 {name=l85 lab=IREF}
C {lab_pin.sym} 540 640 0 0 {name=l86 lab=VBC}
C {lab_pin.sym} 540 660 0 0 {name=l87 lab=CM3}
C {latch.sym} 900 0 0 0 {name=xlM4}
C {lab_pin.sym} 840 0 0 0 {name=l88 lab=VDDD}
C {lab_pin.sym} 840 20 0 0 {name=l89 lab=VSSD}
C {lab_pin.sym} 840 40 0 0 {name=l90 lab=T[4]}
C {lab_pin.sym} 840 60 0 0 {name=l91 lab=CLK}
C {lab_pin.sym} 840 80 0 0 {name=l92 lab=QM4}
C {lab_pin.sym} 840 100 0 0 {name=l93 lab=QBM4}
C {driver.sym} 900 200 0 0 {name=xdM4 units=16}
C {lab_pin.sym} 840 200 0 0 {name=l94 lab=VDDD}
C {lab_pin.sym} 840 220 0 0 {name=l95 lab=VSSD}
C {lab_pin.sym} 840 240 0 0 {name=l96 lab=QM4}
C {lab_pin.sym} 840 260 0 0 {name=l97 lab=QBM4}
C {lab_pin.sym} 840 280 0 0 {name=l98 lab=GPM4}
C {lab_pin.sym} 840 300 0 0 {name=l99 lab=GNM4}
C {switch_pair.sym} 900 400 0 0 {name=xsM4 units=16}
C {lab_pin.sym} 840 400 0 0 {name=l100 lab=VDDA}
C {lab_pin.sym} 840 420 0 0 {name=l101 lab=CM4}
C {lab_pin.sym} 840 440 0 0 {name=l102 lab=GPM4}
C {lab_pin.sym} 840 460 0 0 {name=l103 lab=GNM4}
C {lab_pin.sym} 840 480 0 0 {name=l104 lab=OUTP}
C {lab_pin.sym} 840 500 0 0 {name=l105 lab=OUTN}
C {msb_source.sym} 900 600 0 0 {name=xcM4}
C {lab_pin.sym} 840 600 0 0 {name=l106 lab=VDDA}
C {lab_pin.sym} 840 620 0 0 {name=l107 lab=IREF}
C {lab_pin.sym} 840 640 0 0 {name=l108 lab=VBC}
C {lab_pin.sym} 840 660 0 0 {name=l109 lab=CM4}
C {latch.sym} 1200 0 0 0 {name=xlM5}
C {lab_pin.sym} 1140 0 0 0 {name=l110 lab=VDDD}
C {lab_pin.sym} 1140 20 0 0 {name=l111 lab=VSSD}
C {lab_pin.sym} 1140 40 0 0 {name=l112 lab=T[5]}
C {lab_pin.sym} 1140 60 0 0 {name=l113 lab=CLK}
C {lab_pin.sym} 1140 80 0 0 {name=l114 lab=QM5}
C {lab_pin.sym} 1140 100 0 0 {name=l115 lab=QBM5}
C {driver.sym} 1200 200 0 0 {name=xdM5 units=16}
C {lab_pin.sym} 1140 200 0 0 {name=l116 lab=VDDD}
C {lab_pin.sym} 1140 220 0 0 {name=l117 lab=VSSD}
C {lab_pin.sym} 1140 240 0 0 {name=l118 lab=QM5}
C {lab_pin.sym} 1140 260 0 0 {name=l119 lab=QBM5}
C {lab_pin.sym} 1140 280 0 0 {name=l120 lab=GPM5}
C {lab_pin.sym} 1140 300 0 0 {name=l121 lab=GNM5}
C {switch_pair.sym} 1200 400 0 0 {name=xsM5 units=16}
C {lab_pin.sym} 1140 400 0 0 {name=l122 lab=VDDA}
C {lab_pin.sym} 1140 420 0 0 {name=l123 lab=CM5}
C {lab_pin.sym} 1140 440 0 0 {name=l124 lab=GPM5}
C {lab_pin.sym} 1140 460 0 0 {name=l125 lab=GNM5}
C {lab_pin.sym} 1140 480 0 0 {name=l126 lab=OUTP}
C {lab_pin.sym} 1140 500 0 0 {name=l127 lab=OUTN}
C {msb_source.sym} 1200 600 0 0 {name=xcM5}
C {lab_pin.sym} 1140 600 0 0 {name=l128 lab=VDDA}
C {lab_pin.sym} 1140 620 0 0 {name=l129 lab=IREF}
C {lab_pin.sym} 1140 640 0 0 {name=l130 lab=VBC}
C {lab_pin.sym} 1140 660 0 0 {name=l131 lab=CM5}
C {latch.sym} 1500 0 0 0 {name=xlM6}
C {lab_pin.sym} 1440 0 0 0 {name=l132 lab=VDDD}
C {lab_pin.sym} 1440 20 0 0 {name=l133 lab=VSSD}
C {lab_pin.sym} 1440 40 0 0 {name=l134 lab=T[6]}
C {lab_pin.sym} 1440 60 0 0 {name=l135 lab=CLK}
C {lab_pin.sym} 1440 80 0 0 {name=l136 lab=QM6}
C {lab_pin.sym} 1440 100 0 0 {name=l137 lab=QBM6}
C {driver.sym} 1500 200 0 0 {name=xdM6 units=16}
C {lab_pin.sym} 1440 200 0 0 {name=l138 lab=VDDD}
C {lab_pin.sym} 1440 220 0 0 {name=l139 lab=VSSD}
C {lab_pin.sym} 1440 240 0 0 {name=l140 lab=QM6}
C {lab_pin.sym} 1440 260 0 0 {name=l141 lab=QBM6}
C {lab_pin.sym} 1440 280 0 0 {name=l142 lab=GPM6}
C {lab_pin.sym} 1440 300 0 0 {name=l143 lab=GNM6}
C {switch_pair.sym} 1500 400 0 0 {name=xsM6 units=16}
C {lab_pin.sym} 1440 400 0 0 {name=l144 lab=VDDA}
C {lab_pin.sym} 1440 420 0 0 {name=l145 lab=CM6}
C {lab_pin.sym} 1440 440 0 0 {name=l146 lab=GPM6}
C {lab_pin.sym} 1440 460 0 0 {name=l147 lab=GNM6}
C {lab_pin.sym} 1440 480 0 0 {name=l148 lab=OUTP}
C {lab_pin.sym} 1440 500 0 0 {name=l149 lab=OUTN}
C {msb_source.sym} 1500 600 0 0 {name=xcM6}
C {lab_pin.sym} 1440 600 0 0 {name=l150 lab=VDDA}
C {lab_pin.sym} 1440 620 0 0 {name=l151 lab=IREF}
C {lab_pin.sym} 1440 640 0 0 {name=l152 lab=VBC}
C {lab_pin.sym} 1440 660 0 0 {name=l153 lab=CM6}
C {latch.sym} 1800 0 0 0 {name=xlM7}
C {lab_pin.sym} 1740 0 0 0 {name=l154 lab=VDDD}
C {lab_pin.sym} 1740 20 0 0 {name=l155 lab=VSSD}
C {lab_pin.sym} 1740 40 0 0 {name=l156 lab=T[7]}
C {lab_pin.sym} 1740 60 0 0 {name=l157 lab=CLK}
C {lab_pin.sym} 1740 80 0 0 {name=l158 lab=QM7}
C {lab_pin.sym} 1740 100 0 0 {name=l159 lab=QBM7}
C {driver.sym} 1800 200 0 0 {name=xdM7 units=16}
C {lab_pin.sym} 1740 200 0 0 {name=l160 lab=VDDD}
C {lab_pin.sym} 1740 220 0 0 {name=l161 lab=VSSD}
C {lab_pin.sym} 1740 240 0 0 {name=l162 lab=QM7}
C {lab_pin.sym} 1740 260 0 0 {name=l163 lab=QBM7}
C {lab_pin.sym} 1740 280 0 0 {name=l164 lab=GPM7}
C {lab_pin.sym} 1740 300 0 0 {name=l165 lab=GNM7}
C {switch_pair.sym} 1800 400 0 0 {name=xsM7 units=16}
C {lab_pin.sym} 1740 400 0 0 {name=l166 lab=VDDA}
C {lab_pin.sym} 1740 420 0 0 {name=l167 lab=CM7}
C {lab_pin.sym} 1740 440 0 0 {name=l168 lab=GPM7}
C {lab_pin.sym} 1740 460 0 0 {name=l169 lab=GNM7}
C {lab_pin.sym} 1740 480 0 0 {name=l170 lab=OUTP}
C {lab_pin.sym} 1740 500 0 0 {name=l171 lab=OUTN}
C {msb_source.sym} 1800 600 0 0 {name=xcM7}
C {lab_pin.sym} 1740 600 0 0 {name=l172 lab=VDDA}
C {lab_pin.sym} 1740 620 0 0 {name=l173 lab=IREF}
C {lab_pin.sym} 1740 640 0 0 {name=l174 lab=VBC}
C {lab_pin.sym} 1740 660 0 0 {name=l175 lab=CM7}
C {latch.sym} 2100 0 0 0 {name=xlM8}
C {lab_pin.sym} 2040 0 0 0 {name=l176 lab=VDDD}
C {lab_pin.sym} 2040 20 0 0 {name=l177 lab=VSSD}
C {lab_pin.sym} 2040 40 0 0 {name=l178 lab=T[8]}
C {lab_pin.sym} 2040 60 0 0 {name=l179 lab=CLK}
C {lab_pin.sym} 2040 80 0 0 {name=l180 lab=QM8}
C {lab_pin.sym} 2040 100 0 0 {name=l181 lab=QBM8}
C {driver.sym} 2100 200 0 0 {name=xdM8 units=16}
C {lab_pin.sym} 2040 200 0 0 {name=l182 lab=VDDD}
C {lab_pin.sym} 2040 220 0 0 {name=l183 lab=VSSD}
C {lab_pin.sym} 2040 240 0 0 {name=l184 lab=QM8}
C {lab_pin.sym} 2040 260 0 0 {name=l185 lab=QBM8}
C {lab_pin.sym} 2040 280 0 0 {name=l186 lab=GPM8}
C {lab_pin.sym} 2040 300 0 0 {name=l187 lab=GNM8}
C {switch_pair.sym} 2100 400 0 0 {name=xsM8 units=16}
C {lab_pin.sym} 2040 400 0 0 {name=l188 lab=VDDA}
C {lab_pin.sym} 2040 420 0 0 {name=l189 lab=CM8}
C {lab_pin.sym} 2040 440 0 0 {name=l190 lab=GPM8}
C {lab_pin.sym} 2040 460 0 0 {name=l191 lab=GNM8}
C {lab_pin.sym} 2040 480 0 0 {name=l192 lab=OUTP}
C {lab_pin.sym} 2040 500 0 0 {name=l193 lab=OUTN}
C {msb_source.sym} 2100 600 0 0 {name=xcM8}
C {lab_pin.sym} 2040 600 0 0 {name=l194 lab=VDDA}
C {lab_pin.sym} 2040 620 0 0 {name=l195 lab=IREF}
C {lab_pin.sym} 2040 640 0 0 {name=l196 lab=VBC}
C {lab_pin.sym} 2040 660 0 0 {name=l197 lab=CM8}
C {latch.sym} 2400 0 0 0 {name=xlM9}
C {lab_pin.sym} 2340 0 0 0 {name=l198 lab=VDDD}
C {lab_pin.sym} 2340 20 0 0 {name=l199 lab=VSSD}
C {lab_pin.sym} 2340 40 0 0 {name=l200 lab=T[9]}
C {lab_pin.sym} 2340 60 0 0 {name=l201 lab=CLK}
C {lab_pin.sym} 2340 80 0 0 {name=l202 lab=QM9}
C {lab_pin.sym} 2340 100 0 0 {name=l203 lab=QBM9}
C {driver.sym} 2400 200 0 0 {name=xdM9 units=16}
C {lab_pin.sym} 2340 200 0 0 {name=l204 lab=VDDD}
C {lab_pin.sym} 2340 220 0 0 {name=l205 lab=VSSD}
C {lab_pin.sym} 2340 240 0 0 {name=l206 lab=QM9}
C {lab_pin.sym} 2340 260 0 0 {name=l207 lab=QBM9}
C {lab_pin.sym} 2340 280 0 0 {name=l208 lab=GPM9}
C {lab_pin.sym} 2340 300 0 0 {name=l209 lab=GNM9}
C {switch_pair.sym} 2400 400 0 0 {name=xsM9 units=16}
C {lab_pin.sym} 2340 400 0 0 {name=l210 lab=VDDA}
C {lab_pin.sym} 2340 420 0 0 {name=l211 lab=CM9}
C {lab_pin.sym} 2340 440 0 0 {name=l212 lab=GPM9}
C {lab_pin.sym} 2340 460 0 0 {name=l213 lab=GNM9}
C {lab_pin.sym} 2340 480 0 0 {name=l214 lab=OUTP}
C {lab_pin.sym} 2340 500 0 0 {name=l215 lab=OUTN}
C {msb_source.sym} 2400 600 0 0 {name=xcM9}
C {lab_pin.sym} 2340 600 0 0 {name=l216 lab=VDDA}
C {lab_pin.sym} 2340 620 0 0 {name=l217 lab=IREF}
C {lab_pin.sym} 2340 640 0 0 {name=l218 lab=VBC}
C {lab_pin.sym} 2340 660 0 0 {name=l219 lab=CM9}
C {latch.sym} 2700 0 0 0 {name=xlM10}
C {lab_pin.sym} 2640 0 0 0 {name=l220 lab=VDDD}
C {lab_pin.sym} 2640 20 0 0 {name=l221 lab=VSSD}
C {lab_pin.sym} 2640 40 0 0 {name=l222 lab=T[10]}
C {lab_pin.sym} 2640 60 0 0 {name=l223 lab=CLK}
C {lab_pin.sym} 2640 80 0 0 {name=l224 lab=QM10}
C {lab_pin.sym} 2640 100 0 0 {name=l225 lab=QBM10}
C {driver.sym} 2700 200 0 0 {name=xdM10 units=16}
C {lab_pin.sym} 2640 200 0 0 {name=l226 lab=VDDD}
C {lab_pin.sym} 2640 220 0 0 {name=l227 lab=VSSD}
C {lab_pin.sym} 2640 240 0 0 {name=l228 lab=QM10}
C {lab_pin.sym} 2640 260 0 0 {name=l229 lab=QBM10}
C {lab_pin.sym} 2640 280 0 0 {name=l230 lab=GPM10}
C {lab_pin.sym} 2640 300 0 0 {name=l231 lab=GNM10}
C {switch_pair.sym} 2700 400 0 0 {name=xsM10 units=16}
C {lab_pin.sym} 2640 400 0 0 {name=l232 lab=VDDA}
C {lab_pin.sym} 2640 420 0 0 {name=l233 lab=CM10}
C {lab_pin.sym} 2640 440 0 0 {name=l234 lab=GPM10}
C {lab_pin.sym} 2640 460 0 0 {name=l235 lab=GNM10}
C {lab_pin.sym} 2640 480 0 0 {name=l236 lab=OUTP}
C {lab_pin.sym} 2640 500 0 0 {name=l237 lab=OUTN}
C {msb_source.sym} 2700 600 0 0 {name=xcM10}
C {lab_pin.sym} 2640 600 0 0 {name=l238 lab=VDDA}
C {lab_pin.sym} 2640 620 0 0 {name=l239 lab=IREF}
C {lab_pin.sym} 2640 640 0 0 {name=l240 lab=VBC}
C {lab_pin.sym} 2640 660 0 0 {name=l241 lab=CM10}
C {latch.sym} 3000 0 0 0 {name=xlM11}
C {lab_pin.sym} 2940 0 0 0 {name=l242 lab=VDDD}
C {lab_pin.sym} 2940 20 0 0 {name=l243 lab=VSSD}
C {lab_pin.sym} 2940 40 0 0 {name=l244 lab=T[11]}
C {lab_pin.sym} 2940 60 0 0 {name=l245 lab=CLK}
C {lab_pin.sym} 2940 80 0 0 {name=l246 lab=QM11}
C {lab_pin.sym} 2940 100 0 0 {name=l247 lab=QBM11}
C {driver.sym} 3000 200 0 0 {name=xdM11 units=16}
C {lab_pin.sym} 2940 200 0 0 {name=l248 lab=VDDD}
C {lab_pin.sym} 2940 220 0 0 {name=l249 lab=VSSD}
C {lab_pin.sym} 2940 240 0 0 {name=l250 lab=QM11}
C {lab_pin.sym} 2940 260 0 0 {name=l251 lab=QBM11}
C {lab_pin.sym} 2940 280 0 0 {name=l252 lab=GPM11}
C {lab_pin.sym} 2940 300 0 0 {name=l253 lab=GNM11}
C {switch_pair.sym} 3000 400 0 0 {name=xsM11 units=16}
C {lab_pin.sym} 2940 400 0 0 {name=l254 lab=VDDA}
C {lab_pin.sym} 2940 420 0 0 {name=l255 lab=CM11}
C {lab_pin.sym} 2940 440 0 0 {name=l256 lab=GPM11}
C {lab_pin.sym} 2940 460 0 0 {name=l257 lab=GNM11}
C {lab_pin.sym} 2940 480 0 0 {name=l258 lab=OUTP}
C {lab_pin.sym} 2940 500 0 0 {name=l259 lab=OUTN}
C {msb_source.sym} 3000 600 0 0 {name=xcM11}
C {lab_pin.sym} 2940 600 0 0 {name=l260 lab=VDDA}
C {lab_pin.sym} 2940 620 0 0 {name=l261 lab=IREF}
C {lab_pin.sym} 2940 640 0 0 {name=l262 lab=VBC}
C {lab_pin.sym} 2940 660 0 0 {name=l263 lab=CM11}
C {latch.sym} 3300 0 0 0 {name=xlM12}
C {lab_pin.sym} 3240 0 0 0 {name=l264 lab=VDDD}
C {lab_pin.sym} 3240 20 0 0 {name=l265 lab=VSSD}
C {lab_pin.sym} 3240 40 0 0 {name=l266 lab=T[12]}
C {lab_pin.sym} 3240 60 0 0 {name=l267 lab=CLK}
C {lab_pin.sym} 3240 80 0 0 {name=l268 lab=QM12}
C {lab_pin.sym} 3240 100 0 0 {name=l269 lab=QBM12}
C {driver.sym} 3300 200 0 0 {name=xdM12 units=16}
C {lab_pin.sym} 3240 200 0 0 {name=l270 lab=VDDD}
C {lab_pin.sym} 3240 220 0 0 {name=l271 lab=VSSD}
C {lab_pin.sym} 3240 240 0 0 {name=l272 lab=QM12}
C {lab_pin.sym} 3240 260 0 0 {name=l273 lab=QBM12}
C {lab_pin.sym} 3240 280 0 0 {name=l274 lab=GPM12}
C {lab_pin.sym} 3240 300 0 0 {name=l275 lab=GNM12}
C {switch_pair.sym} 3300 400 0 0 {name=xsM12 units=16}
C {lab_pin.sym} 3240 400 0 0 {name=l276 lab=VDDA}
C {lab_pin.sym} 3240 420 0 0 {name=l277 lab=CM12}
C {lab_pin.sym} 3240 440 0 0 {name=l278 lab=GPM12}
C {lab_pin.sym} 3240 460 0 0 {name=l279 lab=GNM12}
C {lab_pin.sym} 3240 480 0 0 {name=l280 lab=OUTP}
C {lab_pin.sym} 3240 500 0 0 {name=l281 lab=OUTN}
C {msb_source.sym} 3300 600 0 0 {name=xcM12}
C {lab_pin.sym} 3240 600 0 0 {name=l282 lab=VDDA}
C {lab_pin.sym} 3240 620 0 0 {name=l283 lab=IREF}
C {lab_pin.sym} 3240 640 0 0 {name=l284 lab=VBC}
C {lab_pin.sym} 3240 660 0 0 {name=l285 lab=CM12}
C {latch.sym} 3600 0 0 0 {name=xlM13}
C {lab_pin.sym} 3540 0 0 0 {name=l286 lab=VDDD}
C {lab_pin.sym} 3540 20 0 0 {name=l287 lab=VSSD}
C {lab_pin.sym} 3540 40 0 0 {name=l288 lab=T[13]}
C {lab_pin.sym} 3540 60 0 0 {name=l289 lab=CLK}
C {lab_pin.sym} 3540 80 0 0 {name=l290 lab=QM13}
C {lab_pin.sym} 3540 100 0 0 {name=l291 lab=QBM13}
C {driver.sym} 3600 200 0 0 {name=xdM13 units=16}
C {lab_pin.sym} 3540 200 0 0 {name=l292 lab=VDDD}
C {lab_pin.sym} 3540 220 0 0 {name=l293 lab=VSSD}
C {lab_pin.sym} 3540 240 0 0 {name=l294 lab=QM13}
C {lab_pin.sym} 3540 260 0 0 {name=l295 lab=QBM13}
C {lab_pin.sym} 3540 280 0 0 {name=l296 lab=GPM13}
C {lab_pin.sym} 3540 300 0 0 {name=l297 lab=GNM13}
C {switch_pair.sym} 3600 400 0 0 {name=xsM13 units=16}
C {lab_pin.sym} 3540 400 0 0 {name=l298 lab=VDDA}
C {lab_pin.sym} 3540 420 0 0 {name=l299 lab=CM13}
C {lab_pin.sym} 3540 440 0 0 {name=l300 lab=GPM13}
C {lab_pin.sym} 3540 460 0 0 {name=l301 lab=GNM13}
C {lab_pin.sym} 3540 480 0 0 {name=l302 lab=OUTP}
C {lab_pin.sym} 3540 500 0 0 {name=l303 lab=OUTN}
C {msb_source.sym} 3600 600 0 0 {name=xcM13}
C {lab_pin.sym} 3540 600 0 0 {name=l304 lab=VDDA}
C {lab_pin.sym} 3540 620 0 0 {name=l305 lab=IREF}
C {lab_pin.sym} 3540 640 0 0 {name=l306 lab=VBC}
C {lab_pin.sym} 3540 660 0 0 {name=l307 lab=CM13}
C {latch.sym} 3900 0 0 0 {name=xlM14}
C {lab_pin.sym} 3840 0 0 0 {name=l308 lab=VDDD}
C {lab_pin.sym} 3840 20 0 0 {name=l309 lab=VSSD}
C {lab_pin.sym} 3840 40 0 0 {name=l310 lab=T[14]}
C {lab_pin.sym} 3840 60 0 0 {name=l311 lab=CLK}
C {lab_pin.sym} 3840 80 0 0 {name=l312 lab=QM14}
C {lab_pin.sym} 3840 100 0 0 {name=l313 lab=QBM14}
C {driver.sym} 3900 200 0 0 {name=xdM14 units=16}
C {lab_pin.sym} 3840 200 0 0 {name=l314 lab=VDDD}
C {lab_pin.sym} 3840 220 0 0 {name=l315 lab=VSSD}
C {lab_pin.sym} 3840 240 0 0 {name=l316 lab=QM14}
C {lab_pin.sym} 3840 260 0 0 {name=l317 lab=QBM14}
C {lab_pin.sym} 3840 280 0 0 {name=l318 lab=GPM14}
C {lab_pin.sym} 3840 300 0 0 {name=l319 lab=GNM14}
C {switch_pair.sym} 3900 400 0 0 {name=xsM14 units=16}
C {lab_pin.sym} 3840 400 0 0 {name=l320 lab=VDDA}
C {lab_pin.sym} 3840 420 0 0 {name=l321 lab=CM14}
C {lab_pin.sym} 3840 440 0 0 {name=l322 lab=GPM14}
C {lab_pin.sym} 3840 460 0 0 {name=l323 lab=GNM14}
C {lab_pin.sym} 3840 480 0 0 {name=l324 lab=OUTP}
C {lab_pin.sym} 3840 500 0 0 {name=l325 lab=OUTN}
C {msb_source.sym} 3900 600 0 0 {name=xcM14}
C {lab_pin.sym} 3840 600 0 0 {name=l326 lab=VDDA}
C {lab_pin.sym} 3840 620 0 0 {name=l327 lab=IREF}
C {lab_pin.sym} 3840 640 0 0 {name=l328 lab=VBC}
C {lab_pin.sym} 3840 660 0 0 {name=l329 lab=CM14}
C {latch.sym} 4200 0 0 0 {name=xlM15}
C {lab_pin.sym} 4140 0 0 0 {name=l330 lab=VDDD}
C {lab_pin.sym} 4140 20 0 0 {name=l331 lab=VSSD}
C {lab_pin.sym} 4140 40 0 0 {name=l332 lab=T[15]}
C {lab_pin.sym} 4140 60 0 0 {name=l333 lab=CLK}
C {lab_pin.sym} 4140 80 0 0 {name=l334 lab=QM15}
C {lab_pin.sym} 4140 100 0 0 {name=l335 lab=QBM15}
C {driver.sym} 4200 200 0 0 {name=xdM15 units=16}
C {lab_pin.sym} 4140 200 0 0 {name=l336 lab=VDDD}
C {lab_pin.sym} 4140 220 0 0 {name=l337 lab=VSSD}
C {lab_pin.sym} 4140 240 0 0 {name=l338 lab=QM15}
C {lab_pin.sym} 4140 260 0 0 {name=l339 lab=QBM15}
C {lab_pin.sym} 4140 280 0 0 {name=l340 lab=GPM15}
C {lab_pin.sym} 4140 300 0 0 {name=l341 lab=GNM15}
C {switch_pair.sym} 4200 400 0 0 {name=xsM15 units=16}
C {lab_pin.sym} 4140 400 0 0 {name=l342 lab=VDDA}
C {lab_pin.sym} 4140 420 0 0 {name=l343 lab=CM15}
C {lab_pin.sym} 4140 440 0 0 {name=l344 lab=GPM15}
C {lab_pin.sym} 4140 460 0 0 {name=l345 lab=GNM15}
C {lab_pin.sym} 4140 480 0 0 {name=l346 lab=OUTP}
C {lab_pin.sym} 4140 500 0 0 {name=l347 lab=OUTN}
C {msb_source.sym} 4200 600 0 0 {name=xcM15}
C {lab_pin.sym} 4140 600 0 0 {name=l348 lab=VDDA}
C {lab_pin.sym} 4140 620 0 0 {name=l349 lab=IREF}
C {lab_pin.sym} 4140 640 0 0 {name=l350 lab=VBC}
C {lab_pin.sym} 4140 660 0 0 {name=l351 lab=CM15}
C {latch.sym} 4500 0 0 0 {name=xlL3}
C {lab_pin.sym} 4440 0 0 0 {name=l352 lab=VDDD}
C {lab_pin.sym} 4440 20 0 0 {name=l353 lab=VSSD}
C {lab_pin.sym} 4440 40 0 0 {name=l354 lab=B[3]}
C {lab_pin.sym} 4440 60 0 0 {name=l355 lab=CLK}
C {lab_pin.sym} 4440 80 0 0 {name=l356 lab=QL3}
C {lab_pin.sym} 4440 100 0 0 {name=l357 lab=QBL3}
C {driver.sym} 4500 200 0 0 {name=xdL3 units=8}
C {lab_pin.sym} 4440 200 0 0 {name=l358 lab=VDDD}
C {lab_pin.sym} 4440 220 0 0 {name=l359 lab=VSSD}
C {lab_pin.sym} 4440 240 0 0 {name=l360 lab=QL3}
C {lab_pin.sym} 4440 260 0 0 {name=l361 lab=QBL3}
C {lab_pin.sym} 4440 280 0 0 {name=l362 lab=GPL3}
C {lab_pin.sym} 4440 300 0 0 {name=l363 lab=GNL3}
C {switch_pair.sym} 4500 400 0 0 {name=xsL3 units=8}
C {lab_pin.sym} 4440 400 0 0 {name=l364 lab=VDDA}
C {lab_pin.sym} 4440 420 0 0 {name=l365 lab=CL3}
C {lab_pin.sym} 4440 440 0 0 {name=l366 lab=GPL3}
C {lab_pin.sym} 4440 460 0 0 {name=l367 lab=GNL3}
C {lab_pin.sym} 4440 480 0 0 {name=l368 lab=OUTP}
C {lab_pin.sym} 4440 500 0 0 {name=l369 lab=OUTN}
C {binary_source8.sym} 4500 600 0 0 {name=xcL3}
C {lab_pin.sym} 4440 600 0 0 {name=l370 lab=VDDA}
C {lab_pin.sym} 4440 620 0 0 {name=l371 lab=IREF}
C {lab_pin.sym} 4440 640 0 0 {name=l372 lab=VBC}
C {lab_pin.sym} 4440 660 0 0 {name=l373 lab=CL3}
C {latch.sym} 4800 0 0 0 {name=xlL2}
C {lab_pin.sym} 4740 0 0 0 {name=l374 lab=VDDD}
C {lab_pin.sym} 4740 20 0 0 {name=l375 lab=VSSD}
C {lab_pin.sym} 4740 40 0 0 {name=l376 lab=B[2]}
C {lab_pin.sym} 4740 60 0 0 {name=l377 lab=CLK}
C {lab_pin.sym} 4740 80 0 0 {name=l378 lab=QL2}
C {lab_pin.sym} 4740 100 0 0 {name=l379 lab=QBL2}
C {driver.sym} 4800 200 0 0 {name=xdL2 units=4}
C {lab_pin.sym} 4740 200 0 0 {name=l380 lab=VDDD}
C {lab_pin.sym} 4740 220 0 0 {name=l381 lab=VSSD}
C {lab_pin.sym} 4740 240 0 0 {name=l382 lab=QL2}
C {lab_pin.sym} 4740 260 0 0 {name=l383 lab=QBL2}
C {lab_pin.sym} 4740 280 0 0 {name=l384 lab=GPL2}
C {lab_pin.sym} 4740 300 0 0 {name=l385 lab=GNL2}
C {switch_pair.sym} 4800 400 0 0 {name=xsL2 units=4}
C {lab_pin.sym} 4740 400 0 0 {name=l386 lab=VDDA}
C {lab_pin.sym} 4740 420 0 0 {name=l387 lab=CL2}
C {lab_pin.sym} 4740 440 0 0 {name=l388 lab=GPL2}
C {lab_pin.sym} 4740 460 0 0 {name=l389 lab=GNL2}
C {lab_pin.sym} 4740 480 0 0 {name=l390 lab=OUTP}
C {lab_pin.sym} 4740 500 0 0 {name=l391 lab=OUTN}
C {binary_source4.sym} 4800 600 0 0 {name=xcL2}
C {lab_pin.sym} 4740 600 0 0 {name=l392 lab=VDDA}
C {lab_pin.sym} 4740 620 0 0 {name=l393 lab=IREF}
C {lab_pin.sym} 4740 640 0 0 {name=l394 lab=VBC}
C {lab_pin.sym} 4740 660 0 0 {name=l395 lab=CL2}
C {latch.sym} 5100 0 0 0 {name=xlL1}
C {lab_pin.sym} 5040 0 0 0 {name=l396 lab=VDDD}
C {lab_pin.sym} 5040 20 0 0 {name=l397 lab=VSSD}
C {lab_pin.sym} 5040 40 0 0 {name=l398 lab=B[1]}
C {lab_pin.sym} 5040 60 0 0 {name=l399 lab=CLK}
C {lab_pin.sym} 5040 80 0 0 {name=l400 lab=QL1}
C {lab_pin.sym} 5040 100 0 0 {name=l401 lab=QBL1}
C {driver.sym} 5100 200 0 0 {name=xdL1 units=2}
C {lab_pin.sym} 5040 200 0 0 {name=l402 lab=VDDD}
C {lab_pin.sym} 5040 220 0 0 {name=l403 lab=VSSD}
C {lab_pin.sym} 5040 240 0 0 {name=l404 lab=QL1}
C {lab_pin.sym} 5040 260 0 0 {name=l405 lab=QBL1}
C {lab_pin.sym} 5040 280 0 0 {name=l406 lab=GPL1}
C {lab_pin.sym} 5040 300 0 0 {name=l407 lab=GNL1}
C {switch_pair.sym} 5100 400 0 0 {name=xsL1 units=2}
C {lab_pin.sym} 5040 400 0 0 {name=l408 lab=VDDA}
C {lab_pin.sym} 5040 420 0 0 {name=l409 lab=CL1}
C {lab_pin.sym} 5040 440 0 0 {name=l410 lab=GPL1}
C {lab_pin.sym} 5040 460 0 0 {name=l411 lab=GNL1}
C {lab_pin.sym} 5040 480 0 0 {name=l412 lab=OUTP}
C {lab_pin.sym} 5040 500 0 0 {name=l413 lab=OUTN}
C {binary_source2.sym} 5100 600 0 0 {name=xcL1}
C {lab_pin.sym} 5040 600 0 0 {name=l414 lab=VDDA}
C {lab_pin.sym} 5040 620 0 0 {name=l415 lab=IREF}
C {lab_pin.sym} 5040 640 0 0 {name=l416 lab=VBC}
C {lab_pin.sym} 5040 660 0 0 {name=l417 lab=CL1}
C {latch.sym} 5400 0 0 0 {name=xlL0}
C {lab_pin.sym} 5340 0 0 0 {name=l418 lab=VDDD}
C {lab_pin.sym} 5340 20 0 0 {name=l419 lab=VSSD}
C {lab_pin.sym} 5340 40 0 0 {name=l420 lab=B[0]}
C {lab_pin.sym} 5340 60 0 0 {name=l421 lab=CLK}
C {lab_pin.sym} 5340 80 0 0 {name=l422 lab=QL0}
C {lab_pin.sym} 5340 100 0 0 {name=l423 lab=QBL0}
C {driver.sym} 5400 200 0 0 {name=xdL0 units=1}
C {lab_pin.sym} 5340 200 0 0 {name=l424 lab=VDDD}
C {lab_pin.sym} 5340 220 0 0 {name=l425 lab=VSSD}
C {lab_pin.sym} 5340 240 0 0 {name=l426 lab=QL0}
C {lab_pin.sym} 5340 260 0 0 {name=l427 lab=QBL0}
C {lab_pin.sym} 5340 280 0 0 {name=l428 lab=GPL0}
C {lab_pin.sym} 5340 300 0 0 {name=l429 lab=GNL0}
C {switch_pair.sym} 5400 400 0 0 {name=xsL0 units=1}
C {lab_pin.sym} 5340 400 0 0 {name=l430 lab=VDDA}
C {lab_pin.sym} 5340 420 0 0 {name=l431 lab=CL0}
C {lab_pin.sym} 5340 440 0 0 {name=l432 lab=GPL0}
C {lab_pin.sym} 5340 460 0 0 {name=l433 lab=GNL0}
C {lab_pin.sym} 5340 480 0 0 {name=l434 lab=OUTP}
C {lab_pin.sym} 5340 500 0 0 {name=l435 lab=OUTN}
C {unit_source.sym} 5400 600 0 0 {name=xcL0}
C {lab_pin.sym} 5340 600 0 0 {name=l436 lab=VDDA}
C {lab_pin.sym} 5340 620 0 0 {name=l437 lab=IREF}
C {lab_pin.sym} 5340 640 0 0 {name=l438 lab=VBC}
C {lab_pin.sym} 5340 660 0 0 {name=l439 lab=CL0}
