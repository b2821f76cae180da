v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -10 40 450 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDDA dir=inout}
T {VDDA} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSSA dir=inout}
T {VSSA} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VBP dir=inout}
T {VBP} -35 35 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VBC dir=inout}
T {VBC} -35 55 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=M1 dir=inout}
T {M1} -35 75 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=M2 dir=inout}
T {M2} -35 95 0 0 0.15 0.15 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=M3 dir=inout}
T {M3} -35 115 0 0 0.15 0.15 {}
L 4 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=M4 dir=inout}
T {M4} -35 135 0 0 0.15 0.15 {}
L 4 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=M5 dir=inout}
T {M5} -35 155 0 0 0.15 0.15 {}
L 4 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=M6 dir=inout}
T {M6} -35 175 0 0 0.15 0.15 {}
L 4 -60 200 -40 200 {}
B 5 -62.5 197.5 -57.5 202.5 {name=M7 dir=inout}
T {M7} -35 195 0 0 0.15 0.15 {}
L 4 -60 220 -40 220 {}
B 5 -62.5 217.5 -57.5 222.5 {name=M8 dir=inout}
T {M8} -35 215 0 0 0.15 0.15 {}
L 4 -60 240 -40 240 {}
B 5 -62.5 237.5 -57.5 242.5 {name=M9 dir=inout}
T {M9} -35 235 0 0 0.15 0.15 {}
L 4 -60 260 -40 260 {}
B 5 -62.5 257.5 -57.5 262.5 {name=M10 dir=inout}
T {M10} -35 255 0 0 0.15 0.15 {}
L 4 -60 280 -40 280 {}
B 5 -62.5 277.5 -57.5 282.5 {name=M11 dir=inout}
T {M11} -35 275 0 0 0.15 0.15 {}
L 4 -60 300 -40 300 {}
B 5 -62.5 297.5 -57.5 302.5 {name=M12 dir=inout}
T {M12} -35 295 0 0 0.15 0.15 {}
L 4 -60 320 -40 320 {}
B 5 -62.5 317.5 -57.5 322.5 {name=M13 dir=inout}
T {M13} -35 315 0 0 0.15 0.15 {}
L 4 -60 340 -40 340 {}
B 5 -62.5 337.5 -57.5 342.5 {name=M14 dir=inout}
T {M14} -35 335 0 0 0.15 0.15 {}
L 4 -60 360 -40 360 {}
B 5 -62.5 357.5 -57.5 362.5 {name=M15 dir=inout}
T {M15} -35 355 0 0 0.15 0.15 {}
L 4 -60 380 -40 380 {}
B 5 -62.5 377.5 -57.5 382.5 {name=L3 dir=inout}
T {L3} -35 375 0 0 0.15 0.15 {}
L 4 -60 400 -40 400 {}
B 5 -62.5 397.5 -57.5 402.5 {name=L2 dir=inout}
T {L2} -35 395 0 0 0.15 0.15 {}
L 4 -60 420 -40 420 {}
B 5 -62.5 417.5 -57.5 422.5 {name=L1 dir=inout}
T {L1} -35 415 0 0 0.15 0.15 {}
L 4 -60 440 -40 440 {}
B 5 -62.5 437.5 -57.5 442.5 {name=L0 dir=inout}
T {L0} -35 435 0 0 0.15 0.15 {}
T {@symname} 0 455 0 0 0.2 0.2 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
