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
flop.sch            static flip-flop with asynchronous clear
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPMT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=master}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {master gate, open while CLK is low} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNMT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=master}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {minimum, it only drives the master node} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPMI W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=master}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=master_b}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {drives the slave gate} 360 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNMI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=master_b}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=master}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPMK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -100 0 1 {name=l18 lab=master_b}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=master}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
T {keeper, L 1 so that a low D overrides it} 660 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=master}
C {lab_pin.sym} 580 100 0 1 {name=l22 lab=master_b}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=hold_n}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {n keeper and clear act only while CLK is high,} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNMC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l25 lab=master}
C {lab_pin.sym} 880 100 0 1 {name=l26 lab=CLR}
C {lab_pin.sym} 920 130 0 0 {name=l27 lab=hold_n}
C {lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
T {so neither fights a high D through the open gate} 960 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 190 0 0 {name=MNMG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 160 0 0 {name=l29 lab=hold_n}
C {lab_pin.sym} 730 190 0 1 {name=l30 lab=CLK}
C {lab_pin.sym} 770 220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 770 190 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPST W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=master_b}
C {lab_pin.sym} 1180 -100 0 1 {name=l34 lab=CLKB}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=VDD}
T {slave gate, open while CLK is high} 1260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNST W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 1180 100 0 1 {name=l38 lab=CLK}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=master_b}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -190 0 0 {name=MPQC W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -190 0 1 {name=l42 lab=CLR}
C {lab_pin.sym} 1520 -160 0 0 {name=l43 lab=q_p}
C {lab_pin.sym} 1520 -190 0 0 {name=l44 lab=VDD}
T {NOR output, series pair 1.26 for a ring bit's load} 1560 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPQS W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l45 lab=q_p}
C {lab_pin.sym} 1480 -100 0 1 {name=l46 lab=QB}
C {lab_pin.sym} 1520 -70 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 1520 -100 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNQS W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1480 100 0 1 {name=l50 lab=QB}
C {lab_pin.sym} 1520 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNQC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 1780 100 0 1 {name=l54 lab=CLR}
C {lab_pin.sym} 1820 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l56 lab=VSS}
T {clear forces Q low whatever the clock does} 1860 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -190 0 0 {name=MPSG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -220 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2080 -190 0 1 {name=l58 lab=CLK}
C {lab_pin.sym} 2120 -160 0 0 {name=l59 lab=keep_p}
C {lab_pin.sym} 2120 -190 0 0 {name=l60 lab=VDD}
T {slave keeper clocked, on only while CLK is low,} 2160 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MPSK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l61 lab=keep_p}
C {lab_pin.sym} 2080 -100 0 1 {name=l62 lab=Q}
C {lab_pin.sym} 2120 -70 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 2120 -100 0 0 {name=l64 lab=VDD}
T {so it can be full strength: a short clear} 2160 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNSK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 2080 100 0 1 {name=l66 lab=Q}
C {lab_pin.sym} 2120 130 0 0 {name=l67 lab=keep_n}
C {lab_pin.sym} 2120 100 0 0 {name=l68 lab=VSS}
T {then sets QB before it ends} 2160 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 190 0 0 {name=MNSG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 160 0 0 {name=l69 lab=keep_n}
C {lab_pin.sym} 2080 190 0 1 {name=l70 lab=CLKB}
C {lab_pin.sym} 2120 220 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 190 0 0 {name=l72 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLKB}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=CLR}
C {opin.sym} -200 -180 0 0 {name=p5 lab=Q}
C {opin.sym} -200 -150 0 0 {name=p6 lab=QB}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VSS}
