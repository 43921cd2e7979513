v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: bias diode and VBN filter} -40 -320 0 0 0.4 0.4 {}
T {10 uA, L 1 as every mirror} 120 -20 0 0 0.2 0.2 {}
T {about 20 kOhm} 300 -72 0 0 0.2 0.2 {}
T {2 pF against clock kick} 440 40 0 0 0.2 0.2 {}
T {not used in this cell} 40 -250 0 0 0.2 0.2 {}
N -40 -160 100 -160 {lab=IBIAS}
N 100 -160 280 -160 {lab=IBIAS}
N 100 -160 100 -90 {lab=IBIAS}
N 60 -120 100 -120 {lab=IBIAS}
N 60 -120 60 -60 {lab=IBIAS}
N 280 -160 280 -130 {lab=IBIAS}
N 280 -70 280 -40 {lab=VBN}
N 280 -40 420 -40 {lab=VBN}
N 420 -40 540 -40 {lab=VBN}
N 100 -30 100 20 {lab=AVSS}
N -40 20 420 20 {lab=AVSS}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 540 -40 0 0 {name=p2 lab=VBN}
C {iopin.sym} -40 -240 0 1 {name=p3 lab=AVDD}
C {iopin.sym} -40 20 0 1 {name=p4 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=MDIODE
L=1
W=4
nf=2
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 280 -100 0 0 {name=RFILTER
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 -100 0 0 {name=l2 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -10 0 0 {name=CDECAP
model=cap_mim_m3_1
W=31.5
L=31.5
MF=1
spiceprefix=X}
