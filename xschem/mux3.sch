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
mux3.sch            one-hot three-to-one multiplexer with force low
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=SAB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {minimum gates, a flip-flop input follows} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=SA}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=B}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=SBB}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=SB}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=B}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=C}
C {lab_pin.sym} 580 -100 0 1 {name=l18 lab=SCB}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 580 100 0 1 {name=l22 lab=SC}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=C}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 880 100 0 1 {name=l26 lab=F}
C {lab_pin.sym} 920 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
T {F is asserted only with every select off} 960 90 0 0 0.15 0.15 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=C}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=SA}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=SAB}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=SB}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=SBB}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=SC}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=SCB}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=F}
C {opin.sym} -200 0 0 0 {name=p11 lab=Y}
C {iopin.sym} -200 30 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p13 lab=VSS}
