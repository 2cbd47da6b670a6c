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
receiver.sch        clock input inverters with weak keeper
written by tools/core_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPINP W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNINP W=10 L=0.3 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPINN W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNINN W=10 L=0.3 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPKA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=B}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNKA W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=B}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=A}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPKB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=B}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNKB W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=A}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=B}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
T {Input nMOS 10/0.3 sets the clock crossing. The long channel halves the} -400 -380 0 0 0.2 0.2 {}
T {threshold mismatch of a 4 um device and draws less crowbar current.} -400 -350 0 0 0.2 0.2 {}
T {Keeper 0.5/1 only holds A and B complementary between crossings.} -400 -320 0 0 0.2 0.2 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 1400 40 0 0 {name=p2 lab=INN}
C {opin.sym} 1400 80 0 0 {name=p3 lab=A}
C {opin.sym} 1400 120 0 0 {name=p4 lab=B}
C {iopin.sym} 1400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1400 200 0 0 {name=p6 lab=VSS}
