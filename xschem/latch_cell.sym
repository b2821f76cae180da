v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -10 40 120 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDDD dir=inout}
T {VDDD} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSSD dir=inout}
T {VSSD} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=D dir=in}
T {D} -35 35 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=CLK dir=in}
T {CLK} -35 55 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=Q dir=out}
T {Q} -35 75 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=QB dir=out}
T {QB} -35 95 0 0 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
