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
tap.sch             phase tap inverter for a retimer clock
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {Equal on all eight phases, loaded by one retimer clock.} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {opin.sym} 1400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 1400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VSS}
