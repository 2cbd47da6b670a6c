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
nor2.sch            two-input NOR
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -190 0 1 {name=l2 lab=A}
C {lab_pin.sym} 20 -160 0 0 {name=l3 lab=y_p}
C {lab_pin.sym} 20 -190 0 0 {name=l4 lab=VDD}
T {series pair, 1.0 each} 60 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=y_p}
C {lab_pin.sym} -20 -100 0 1 {name=l6 lab=B}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l10 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {minimum} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=B}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=B}
C {opin.sym} -200 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
