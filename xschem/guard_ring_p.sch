v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.995
L=0.495
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
