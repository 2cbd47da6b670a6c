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
retimer.sch         static C2MOS flip-flop for select timing
written by tools/logic_schematics.py
------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {master open while CLK is low, slave open while CLK is high} -400 -380 0 0 0.2 0.2 {}
T {clocked devices sit at the output so the data stack is settled before the edge} -400 -350 0 0 0.2 0.2 {}
T {keepers at L = 0.3 um, weak against the clocked stages} -400 -320 0 0 0.2 0.2 {}
T {clock buffered twice so that both slave stacks open together} -400 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCKB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clock_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNCKB W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=clock_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPCKD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=clock_d}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNCKD W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=clock_d}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPMD W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=m_p}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPMC W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=m_p}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=clock_d}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=master}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNMC W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=master}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=clock_b}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=m_n}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNMD W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=m_n}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=D}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPMB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=master}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=master_b}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNMB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=master_b}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=master}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPMKD W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=mk_p}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPMKC W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=mk_p}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=clock_b}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=master}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNMKC W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=master}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=clock_d}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=mk_n}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNMKD W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=mk_n}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=master_b}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPSD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=master}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=s_p}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPSC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=s_p}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=clock_b}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNSC W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=clock_d}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=s_n}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNSD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=s_n}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=master}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPSB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=slave_b}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNSB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=slave_b}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPSKD W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=slave_b}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=sk_p}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPSKC W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=sk_p}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=clock_d}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNSKC W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=clock_b}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=sk_n}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNSKD W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=sk_n}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=slave_b}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VSS}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=D}
C {ipin.sym} 1400 40 0 0 {name=p2 lab=CLK}
C {opin.sym} 1400 80 0 0 {name=p3 lab=Q}
C {iopin.sym} 1400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1400 160 0 0 {name=p5 lab=VSS}
