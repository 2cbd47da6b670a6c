v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
inv_low.sch         inverter with a low threshold
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {long p moves the threshold below VDD/2} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {opin.sym} -200 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
