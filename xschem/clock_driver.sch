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
clock_driver.sch    inverter driving one divider clock
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {3/6 drives two latch tails (16 um of gate) and the trunk with 50 ps edges.} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {opin.sym} 1400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 1400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VSS}
