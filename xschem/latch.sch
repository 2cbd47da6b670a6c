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
latch.sch           complementary clocked divider latch with phase outputs
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=MPTAIL
L=0.15
W=18
nf=1
mult=1
ad=5.22
as=5.22
pd=36.58
ps=36.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -490 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -430 0 1 {name=l2 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 380 -460 0 0 {name=l3 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 -460 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {pMOS tail, 1.5x the nMOS tail
for equal pull-up and pull-down} 490 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MIP
L=0.15
W=12
nf=1
mult=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 220 -270 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 -300 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pulls QB up, so every
phase falls as fast as it rises} 290 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MIPB
L=0.15
W=12
nf=1
mult=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 620 -270 0 1 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -300 0 0 {name=l11 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {equal to MIP} 690 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MIN
L=0.15
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 90 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 60 0 0 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pulls QB down against the keeper pMOS,
8 um for the phase steps at the slow corners} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MINB
L=0.15
W=8
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 90 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 60 0 0 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {equal to MIN} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MTAIL
L=0.15
W=12
nf=1
mult=1
ad=3.48
as=3.48
pd=24.58
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 250 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 220 0 0 {name=l23 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {nMOS tail, 1.5x the pair
so the pair sets the edge} 490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPQB
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 -300 0 0 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {keeper, always on: an equal pair is held
off the rail while tracking, so the ring's
differential loop gain breaks it within
a few input periods} 1090 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNQB
L=0.15
W=1.2
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 0 0 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {keeper, 2.5x weaker than its pMOS} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPQ
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -300 0 0 {name=l35 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {equal to MPQB} 1490 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MNQ
L=0.15
W=1.2
nf=1
mult=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 60 0 0 {name=l39 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {equal to MNQB} 1490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPPH
L=0.15
W=24
nf=1
mult=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l42 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1780 -300 0 0 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives the selected pass gate into X,
wide for its flicker noise at threshold,
narrow for the latch output load} 1890 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MNPH
L=0.15
W=10.4
nf=1
mult=1
ad=3.016
as=3.016
pd=21.38
ps=21.38
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l45 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1820 90 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 60 0 0 {name=l47 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {falling phase edge, sized with MPPH
for equal rise and fall} 1890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MPPHB
L=0.15
W=24
nf=1
mult=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 -330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -270 0 1 {name=l50 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2280 -300 0 0 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {equal to MPPH} 2390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 60 0 0 {name=MNPHB
L=0.15
W=10.4
nf=1
mult=1
ad=3.016
as=3.016
pd=21.38
ps=21.38
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 30 0 1 {name=l53 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2320 90 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 60 0 0 {name=l55 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {equal to MNPH} 2390 40 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=DB}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=CKB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -150 0 0 {name=p6 lab=QB}
C {opin.sym} -300 -120 0 0 {name=p7 lab=PH}
C {opin.sym} -300 -90 0 0 {name=p8 lab=PHB}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VSS}
