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
pass_gate.sch       complementary pass gate onto the mux node
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SB}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {pMOS 8 carries the rising edge of X. nMOS 2/0.3 pulls X below the pMOS} -400 -380 0 0 0.2 0.2 {}
T {threshold, and its longer channel keeps its mismatch small.} -400 -350 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {ipin.sym} 1400 40 0 0 {name=p2 lab=S}
C {ipin.sym} 1400 80 0 0 {name=p3 lab=SB}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=Y}
C {iopin.sym} 1400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1400 200 0 0 {name=p6 lab=VSS}
