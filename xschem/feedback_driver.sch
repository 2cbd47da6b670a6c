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
feedback_driver.sch small inverter pair for the feedback clock
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l2 sig_type=std_logic lab=MID}
C {lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, keeps the load on X small} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum nMOS} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP2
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
C {lab_pin.sym} 820 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -200 0 0 {name=l11 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives about 40 fF of flip-flop clocks} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN2
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l15 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {half the pMOS} 890 80 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VSS}
