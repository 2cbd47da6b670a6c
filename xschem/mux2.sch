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
mux2.sch            transmission-gate two-to-one multiplexer
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {A passes while S is low} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {minimum, gate loads only} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=B}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=SB}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {B passes while S is high} 360 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=S}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=B}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=S}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=SB}
C {opin.sym} -200 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
