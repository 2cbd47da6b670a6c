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
output_driver.sch   tapered inverter pair driving the output
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {4/8 then 6/12 into 50 fF. Sized for the noise floor, edges near 40 ps.} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {opin.sym} 1400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} 1400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VSS}
