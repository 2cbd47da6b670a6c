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
latch.sch           differential divider latch with phase outputs
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINB W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPQ W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNQ W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPQB W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNQB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=QB}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPPH W=20 L=0.15 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=PH}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNPH W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=PH}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPPHB W=20 L=0.15 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=PHB}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNPHB W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=PHB}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
T {Tail 8 and inputs 4 overpower the 3 um cross-coupled pMOS with margin.} -400 -380 0 0 0.2 0.2 {}
T {Every rising phase edge is a tail pull-down and then a phase-inverter pull-up.} -400 -350 0 0 0.2 0.2 {}
T {Phase pMOS 20 drives the selected pass gate into X. Its width and the 6 um nMOS} -400 -320 0 0 0.2 0.2 {}
T {are set by the flicker noise at threshold, which dominates the output floor.} -400 -290 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=D}
C {ipin.sym} 1400 40 0 0 {name=p2 lab=DB}
C {ipin.sym} 1400 80 0 0 {name=p3 lab=CK}
C {opin.sym} 1400 120 0 0 {name=p4 lab=Q}
C {opin.sym} 1400 160 0 0 {name=p5 lab=QB}
C {opin.sym} 1400 200 0 0 {name=p6 lab=PH}
C {opin.sym} 1400 240 0 0 {name=p7 lab=PHB}
C {iopin.sym} 1400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} 1400 320 0 0 {name=p9 lab=VSS}
