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
receiver.sch        clock input inverters with weak keeper
------------------------------------------------------------} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPINP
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
C {lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum length for a fast
rising A, 1.2x the nMOS} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNINP
L=0.3
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {L 0.3 halves the threshold mismatch
that sets the clock crossing} 290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPINN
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
C {lab_pin.sym} 720 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -170 0 1 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {equal to MPINP} 790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNINN
L=0.3
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 720 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {equal to MNINP} 790 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPKA
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {keeper, ties A and B together so that
CK and CKB keep equal duty cycles} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNKA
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l25 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 130 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 100 0 0 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {keeper nMOS} 1290 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MPKB
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -170 0 1 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 1680 -200 0 0 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 1720 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {equal to MPKA} 1790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNKB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 70 0 1 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 1720 130 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 100 0 0 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 1720 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {equal to MNKA} 1790 80 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -140 0 0 {name=p3 lab=A}
C {opin.sym} -300 -110 0 0 {name=p4 lab=B}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
