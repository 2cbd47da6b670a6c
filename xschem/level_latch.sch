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
level_latch.sch     latch open while CLK is high
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPLT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=CLKB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=held}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {input gate, minimum} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNLT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=held}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPLI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=held}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {drives eleven gates of the ring} 360 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNLI W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=held}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPLK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -100 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=held}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
T {keeper, L 1} 660 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNLK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=held}
C {lab_pin.sym} 580 100 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=keep_n}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {n keeper only while CLK is low} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 190 0 0 {name=MNLG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l25 lab=keep_n}
C {lab_pin.sym} 580 190 0 1 {name=l26 lab=CLKB}
C {lab_pin.sym} 620 220 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 190 0 0 {name=l28 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLKB}
C {opin.sym} -200 -210 0 0 {name=p4 lab=QB}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
