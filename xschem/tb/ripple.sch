v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dac8.sym} 0 0 0 0 {name=xdac}
C {ipin.sym} -60 0 0 0 {name=p1 lab=D7,D6,D5,D4,D3,D2,D1,D0}
C {ipin.sym} -60 20 0 0 {name=p2 lab=CLK}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=OUTP}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} -60 120 0 0 {name=l7 lab=0}
C {iopin.sym} -60 140 0 0 {name=p3 lab=VDDD}
C {lab_pin.sym} -60 160 0 0 {name=l9 lab=0}
C {vsource.sym} -400 -200 0 0 {name=VDDA value="dc \{vdd\}"}
C {lab_pin.sym} -400 -230 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} -400 -170 0 0 {name=l11 lab=0}
C {isource.sym} -40 -200 0 0 {name=ISINK value=16u}
C {lab_pin.sym} -40 -230 0 0 {name=l16 lab=IREF}
C {lab_pin.sym} -40 -170 0 0 {name=l17 lab=0}
C {capa.sym} 200 60 0 0 {name=CP value=0.5p}
C {lab_pin.sym} 200 30 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 200 90 0 0 {name=l19 lab=0}
C {capa.sym} 320 60 0 0 {name=CN value=0.5p}
C {lab_pin.sym} 320 30 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 320 90 0 0 {name=l21 lab=0}
C {code_shown.sym} -400 220 0 0 {name=s1 only_toplevel=false value=".include build/stimulus/ripple.spice"}
