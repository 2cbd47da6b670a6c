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
aoi2211.sch         Y = !(A1 A2 + B1 B2 + C1 + D1)
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -370 0 0 {name=MPC1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -400 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -370 0 1 {name=l2 lab=C1}
C {lab_pin.sym} 20 -340 0 0 {name=l3 lab=y_p1}
C {lab_pin.sym} 20 -370 0 0 {name=l4 lab=VDD}
T {four deep, 1.26 each;} 60 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPD1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l5 lab=y_p1}
C {lab_pin.sym} -20 -280 0 1 {name=l6 lab=D1}
C {lab_pin.sym} 20 -250 0 0 {name=l7 lab=y_p2}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VDD}
T {only a latch input follows} 60 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -190 0 0 {name=MPA1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l9 lab=y_p2}
C {lab_pin.sym} -20 -190 0 1 {name=l10 lab=A1}
C {lab_pin.sym} 20 -160 0 0 {name=l11 lab=y_p3}
C {lab_pin.sym} 20 -190 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -190 0 0 {name=MPA2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -220 0 0 {name=l13 lab=y_p2}
C {lab_pin.sym} 280 -190 0 1 {name=l14 lab=A2}
C {lab_pin.sym} 320 -160 0 0 {name=l15 lab=y_p3}
C {lab_pin.sym} 320 -190 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=y_p3}
C {lab_pin.sym} -20 -100 0 1 {name=l18 lab=B1}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l21 lab=y_p3}
C {lab_pin.sym} 280 -100 0 1 {name=l22 lab=B2}
C {lab_pin.sym} 320 -70 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 320 -100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l25 lab=Y}
C {lab_pin.sym} -20 100 0 1 {name=l26 lab=A1}
C {lab_pin.sym} 20 130 0 0 {name=l27 lab=y_na}
C {lab_pin.sym} 20 100 0 0 {name=l28 lab=VSS}
T {pairs 0.64 each} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=MNA2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l29 lab=y_na}
C {lab_pin.sym} -20 190 0 1 {name=l30 lab=A2}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNB1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 280 100 0 1 {name=l34 lab=B1}
C {lab_pin.sym} 320 130 0 0 {name=l35 lab=y_nb}
C {lab_pin.sym} 320 100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 190 0 0 {name=MNB2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 160 0 0 {name=l37 lab=y_nb}
C {lab_pin.sym} 280 190 0 1 {name=l38 lab=B2}
C {lab_pin.sym} 320 220 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 190 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 580 100 0 1 {name=l42 lab=C1}
C {lab_pin.sym} 620 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l44 lab=VSS}
T {minimum} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 880 100 0 1 {name=l46 lab=D1}
C {lab_pin.sym} 920 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l48 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A1}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=A2}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=B1}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=B2}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=C1}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=D1}
C {opin.sym} -200 -120 0 0 {name=p7 lab=Y}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=VSS}
