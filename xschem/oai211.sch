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
oai211.sch          Y = !((A1 + A2) B1 C1)
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -190 0 1 {name=l2 lab=A1}
C {lab_pin.sym} 20 -160 0 0 {name=l3 lab=y_p}
C {lab_pin.sym} 20 -190 0 0 {name=l4 lab=VDD}
T {A pair in series} 60 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=y_p}
C {lab_pin.sym} -20 -100 0 1 {name=l6 lab=A2}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=B1}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 0 1 {name=l14 lab=C1}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNC1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l18 lab=C1}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=y_n1}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
T {stack of three, 0.64 each} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=MNB1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l21 lab=y_n1}
C {lab_pin.sym} -20 190 0 1 {name=l22 lab=B1}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=y_n2}
C {lab_pin.sym} 20 190 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNA1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=y_n2}
C {lab_pin.sym} -20 280 0 1 {name=l26 lab=A1}
C {lab_pin.sym} 20 310 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MNA2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l29 lab=y_n2}
C {lab_pin.sym} 280 280 0 1 {name=l30 lab=A2}
C {lab_pin.sym} 320 310 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 280 0 0 {name=l32 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A1}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=A2}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=B1}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=C1}
C {opin.sym} -200 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
