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
retimer.sch         select flip-flop with matched S and SB
------------------------------------------------------------} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPCI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=clock_b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {clock inverter} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNCI W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=clock_b}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPCT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 280 -100 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=clock_d}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {always-on gate matches the clock inverter,} 360 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNCT W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=clock_d}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {so clock_d and clock_b cross together} 360 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPMT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=D}
C {lab_pin.sym} 580 -100 0 1 {name=l18 lab=clock_d}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=master}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDD}
T {master gate, open while CLK is low} 660 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNMT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=master}
C {lab_pin.sym} 580 100 0 1 {name=l22 lab=clock_b}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=D}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPMI W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -100 0 1 {name=l26 lab=master}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=master_b}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNMI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=master_b}
C {lab_pin.sym} 880 100 0 1 {name=l30 lab=master}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPMK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -100 0 1 {name=l34 lab=master_b}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=master}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=VDD}
T {keeper, L 1} 1260 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNMK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=master}
C {lab_pin.sym} 1180 100 0 1 {name=l38 lab=master_b}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=keep_n}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=VSS}
T {n keeper only while CLK is high} 1260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 190 0 0 {name=MNMG W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 160 0 0 {name=l41 lab=keep_n}
C {lab_pin.sym} 1180 190 0 1 {name=l42 lab=clock_d}
C {lab_pin.sym} 1220 220 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 190 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -190 0 0 {name=MPSD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 -190 0 1 {name=l46 lab=master_b}
C {lab_pin.sym} 1520 -160 0 0 {name=l47 lab=s_p}
C {lab_pin.sym} 1520 -190 0 0 {name=l48 lab=VDD}
T {S stage, p 2.0 so that S rises as SB falls} 1560 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPSC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l49 lab=s_p}
C {lab_pin.sym} 1480 -100 0 1 {name=l50 lab=clock_b}
C {lab_pin.sym} 1520 -70 0 0 {name=l51 lab=S}
C {lab_pin.sym} 1520 -100 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNSC W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l53 lab=S}
C {lab_pin.sym} 1480 100 0 1 {name=l54 lab=clock_d}
C {lab_pin.sym} 1520 130 0 0 {name=l55 lab=s_n}
C {lab_pin.sym} 1520 100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 190 0 0 {name=MNSD W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 160 0 0 {name=l57 lab=s_n}
C {lab_pin.sym} 1480 190 0 1 {name=l58 lab=master_b}
C {lab_pin.sym} 1520 220 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 190 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -190 0 0 {name=MPBD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1780 -190 0 1 {name=l62 lab=master}
C {lab_pin.sym} 1820 -160 0 0 {name=l63 lab=sb_p}
C {lab_pin.sym} 1820 -190 0 0 {name=l64 lab=VDD}
T {SB stage drives the 8 um pass pMOS, n 0.6 matches its fall to S} 1860 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPBC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l65 lab=sb_p}
C {lab_pin.sym} 1780 -100 0 1 {name=l66 lab=clock_b}
C {lab_pin.sym} 1820 -70 0 0 {name=l67 lab=SB}
C {lab_pin.sym} 1820 -100 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNBC W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 1780 100 0 1 {name=l70 lab=clock_d}
C {lab_pin.sym} 1820 130 0 0 {name=l71 lab=sb_n}
C {lab_pin.sym} 1820 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 190 0 0 {name=MNBD W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 160 0 0 {name=l73 lab=sb_n}
C {lab_pin.sym} 1780 190 0 1 {name=l74 lab=master}
C {lab_pin.sym} 1820 220 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 190 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MPKS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 -100 0 1 {name=l78 lab=SB}
C {lab_pin.sym} 2120 -70 0 0 {name=l79 lab=S}
C {lab_pin.sym} 2120 -100 0 0 {name=l80 lab=VDD}
T {cross-coupled keepers hold S and SB} 2160 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNKS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l81 lab=S}
C {lab_pin.sym} 2080 100 0 1 {name=l82 lab=SB}
C {lab_pin.sym} 2120 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l84 lab=VSS}
T {while CLK is low} 2160 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MPKB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 -100 0 1 {name=l86 lab=S}
C {lab_pin.sym} 2420 -70 0 0 {name=l87 lab=SB}
C {lab_pin.sym} 2420 -100 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNKB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l89 lab=SB}
C {lab_pin.sym} 2380 100 0 1 {name=l90 lab=S}
C {lab_pin.sym} 2420 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l92 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 -240 0 0 {name=p3 lab=S}
C {opin.sym} -200 -210 0 0 {name=p4 lab=SB}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
