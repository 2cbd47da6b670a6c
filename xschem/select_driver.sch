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
select_driver.sch   matched true and complement select
written by tools/logic_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {the always-on gate in the SB path matches the first inverter of the S path,} -400 -380 0 0 0.2 0.2 {}
T {so S and SB cross VDD/2 together} -400 -350 0 0 0.2 0.2 {}
T {output stages sized for one pass-gate pair and 5 fF of wire} -400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inverted}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=inverted}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inverted}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=S}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inverted}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNT W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=delayed}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=A}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=delayed}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPSB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=delayed}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=SB}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=delayed}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=A}
C {opin.sym} 1400 40 0 0 {name=p2 lab=S}
C {opin.sym} 1400 80 0 0 {name=p3 lab=SB}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1400 160 0 0 {name=p5 lab=VSS}
