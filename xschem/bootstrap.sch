v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: constant-VGS gate drive for an NMOS switch} -420 -520 0 0 0.5 0.5 {}
T {While CK is low the capacitor charges to AVDD and G is held at AVSS.} -420 -450 0 0 0.3 0.3 {}
T {While CK is high the capacitor sits between IN and G, so the switch sees about 0.85 AVDD of VGS} -420 -415 0 0 0.3 0.3 {}
T {whatever IN is, and no device sees more than AVDD across any two terminals.} -420 -385 0 0 0.3 0.3 {}
T {off phase} -400 -300 0 0 0.4 0.4 {}
T {on phase} 620 -300 0 0 0.4 0.4 {}
T {390 fF, about three times the load of a bootstrapped gate net with its wiring} 250 -20 0 0 0.2 0.2 {}
T {gate held at AVDD, so MOFF never sees more than AVDD} -400 180 0 0 0.2 0.2 {}
T {parks GUARD at AVDD while the switch is on,
where leakage through MGUARD would lift it toward G} -400 330 0 0 0.2 0.2 {}
T {wells on TOP, which rises above AVDD} -100 -330 0 0 0.2 0.2 {}
T {starts the loop, then MHOLD keeps X on BOT} 620 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=CKB}
C {iopin.sym} 980 -40 0 0 {name=p3 lab=IN}
C {opin.sym} 980 -200 0 0 {name=p4 lab=G}
C {iopin.sym} -400 -100 0 1 {name=p5 lab=AVDD}
C {iopin.sym} -400 -60 0 1 {name=p6 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCHARGE
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MRELEASE
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 -230 0 1 {name=l6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -60 0 0 {name=CBOOT
model=cap_mim_m3_1
W=14
L=14
MF=1
spiceprefix=X}
C {lab_pin.sym} 250 -90 0 1 {name=l9 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 250 -30 0 1 {name=l10 sig_type=std_logic lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MBOTTOM
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l11 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 20 110 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 80 0 1 {name=l14 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=MGUARD
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -220 80 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -180 50 0 1 {name=l16 sig_type=std_logic lab=G}
C {lab_pin.sym} -180 110 0 1 {name=l17 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} -180 80 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MOFF
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -220 220 0 0 {name=l19 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -180 190 0 1 {name=l20 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} -180 250 0 1 {name=l21 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -180 220 0 1 {name=l22 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MTOP
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 660 -230 0 1 {name=l24 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 660 -170 0 1 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 -200 0 1 {name=l26 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -40 0 0 {name=MINPUT
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 -40 0 0 {name=l27 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 -70 0 1 {name=l28 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 660 -10 0 1 {name=l29 sig_type=std_logic lab=IN}
C {lab_pin.sym} 660 -40 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MSTART
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l31 sig_type=std_logic lab=CK}
C {lab_pin.sym} 660 90 0 1 {name=l32 sig_type=std_logic lab=X}
C {lab_pin.sym} 660 150 0 1 {name=l33 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 660 120 0 1 {name=l34 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 120 0 0 {name=MHOLD
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l35 sig_type=std_logic lab=G}
C {lab_pin.sym} 860 90 0 1 {name=l36 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 150 0 1 {name=l37 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 860 120 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 380 0 0 {name=MPARK
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -220 380 0 0 {name=l39 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -180 350 0 1 {name=l40 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -180 410 0 1 {name=l41 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} -180 380 0 1 {name=l42 sig_type=std_logic lab=AVDD}
