v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -10 40 10 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDDA dir=inout}
T {VDDA} -35 -5 0 0 0.15 0.15 {}
T {@symname} 0 15 0 0 0.2 0.2 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
