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
feedback_driver.sch small inverter pair for the feedback clock
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {0.5/1 keeps the X load small, 1.5/3 drives about 40 fF of flip-flop clocks.} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {opin.sym} 1400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 1400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VSS}
