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
clock_driver.sch    inverter driving one divider clock
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP
L=0.15
W=16
nf=1
mult=1
ad=4.64
as=4.64
pd=32.58
ps=32.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives two nMOS tails, two pMOS tails
(64 um of gate) and the trunk, with
fast edges for the phase steps} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN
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
C {lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half the pMOS for a centred threshold} 290 80 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VSS}
