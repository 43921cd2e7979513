v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim: signed 5-bit offset injector, 0.6 mV per step at the input} -420 -360 0 0 0.5 0.5 {}
T {One step moves 24 fF by 50 mV per side, which is 0.6 mV at the input against Cs1 = 4 pF.} -420 -290 0 0 0.3 0.3 {}
T {A set bit holds its unit's bottom plate at the outer tap in phase 1 and returns it to T2 in phase 2,} -420 -255 0 0 0.3 0.3 {}
T {so a positive code raises the output. Bit 4 is the sign, and its unit uses the opposite outer tap.} -420 -225 0 0 0.3 0.3 {}
T {The taps sit at the foot of the ladder (VREFN, T2, T4 at 0.5, 0.55 and 0.6 V), where the transmission gates} -420 -190 0 0 0.3 0.3 {}
T {conduct at every corner, and away from the comparators' thresholds. Top-plate NMOS gates are bootstrapped.} -420 -160 0 0 0.3 0.3 {}
T {P half} 560 -120 0 0 0.4 0.4 {}
T {N half, mirror of the P half} 6000 -120 0 0 0.4 0.4 {}
C {iopin.sym} 3420 120 0 0 {name=p1 lab=SUMP}
C {iopin.sym} 3780 120 0 1 {name=p2 lab=SUMN}
C {iopin.sym} -360 560 0 1 {name=p3 lab=VCM}
C {iopin.sym} -360 600 0 1 {name=p4 lab=VREFN}
C {iopin.sym} -360 640 0 1 {name=p5 lab=T2}
C {iopin.sym} -360 680 0 1 {name=p6 lab=T4}
C {ipin.sym} 3180 650 0 0 {name=p7 lab=TRIM[0..4]}
C {ipin.sym} -360 760 0 0 {name=p8 lab=BT1}
C {ipin.sym} -360 800 0 0 {name=p9 lab=P1B}
C {ipin.sym} -360 840 0 0 {name=p10 lab=P1D}
C {ipin.sym} -360 880 0 0 {name=p11 lab=P1DB}
C {ipin.sym} -360 920 0 0 {name=p12 lab=BT2}
C {ipin.sym} -360 960 0 0 {name=p13 lab=P2B}
C {ipin.sym} -360 1000 0 0 {name=p14 lab=P2D}
C {ipin.sym} -360 1040 0 0 {name=p15 lab=P2DB}
C {iopin.sym} -360 1120 0 1 {name=p16 lab=AVDD}
C {iopin.sym} -360 1160 0 1 {name=p17 lab=AVSS}

N 220 30 220 0 {lab=UP[0..4] bus=true}
N 520 30 520 0 {lab=UP[0..4] bus=true}
N 220 0 520 0 {lab=UP[0..4] bus=true}
N 220 90 220 120 {lab=T2}
N 520 90 520 120 {lab=T2}
N 220 120 520 120 {lab=T2}
N 220 60 320 60 {lab=AVSS}
N 520 60 620 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MRPn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 500 60 2 1 {name=MRPp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l1 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 480 60 0 0 {name=l2 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 320 60 0 1 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 60 0 1 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 120 0 0 {name=l5 sig_type=std_logic lab=T2}
T {phase 2 to center tap} 150 140 0 0 0.25 0.25 {}

N 520 0 820 0 {lab=UP[0..4] bus=true}
N 820 30 820 0 {lab=UP[0..4] bus=true}
N 1120 30 1120 0 {lab=UP[0..4] bus=true}
N 820 0 1120 0 {lab=UP[0..4] bus=true}
N 820 90 820 120 {lab=RP[0..4] bus=true}
N 1120 90 1120 120 {lab=RP[0..4] bus=true}
N 820 120 1120 120 {lab=RP[0..4] bus=true}
N 820 60 920 60 {lab=AVSS}
N 1120 60 1220 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=MSPn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 2 1 {name=MSPp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l6 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1080 60 0 0 {name=l7 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 920 60 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 60 0 1 {name=l9 sig_type=std_logic lab=AVDD}
T {phase 1 level} 750 140 0 0 0.25 0.25 {}
N 1120 0 1220 0 {lab=UP[0..4] bus=true}
C {lab_pin.sym} 1220 0 0 1 {name=l10 sig_type=std_logic lab=UP[0..4]}

N 1120 120 1120 240 {lab=RP[0..4] bus=true}
N 220 270 220 240 {lab=RP[0..4] bus=true}
N 520 270 520 240 {lab=RP[0..4] bus=true}
N 220 240 520 240 {lab=RP[0..4] bus=true}
N 220 330 220 360 {lab=T4*4,VREFN bus=true}
N 520 330 520 360 {lab=T4*4,VREFN bus=true}
N 220 360 520 360 {lab=T4*4,VREFN bus=true}
N 220 300 320 300 {lab=AVSS}
N 520 300 620 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MHPn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 500 300 2 1 {name=MHPp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l11 sig_type=std_logic lab=B[0..4]}
C {lab_pin.sym} 480 300 0 0 {name=l12 sig_type=std_logic lab=BB[0..4]}
C {lab_pin.sym} 320 300 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 300 0 1 {name=l14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 360 0 0 {name=l15 sig_type=std_logic lab=T4*4,VREFN}
T {bit set, outer tap (VREFN for the sign bit)} 150 380 0 0 0.25 0.25 {}

N 520 240 820 240 {lab=RP[0..4] bus=true}
C {lab_wire.sym} 700 240 0 0 {name=l16 sig_type=std_logic lab=RP[0..4]}
N 820 270 820 240 {lab=RP[0..4] bus=true}
N 1120 270 1120 240 {lab=RP[0..4] bus=true}
N 820 240 1120 240 {lab=RP[0..4] bus=true}
N 820 330 820 360 {lab=T2}
N 1120 330 1120 360 {lab=T2}
N 820 360 1120 360 {lab=T2}
N 820 300 920 300 {lab=AVSS}
N 1120 300 1220 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MLPn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 2 1 {name=MLPp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l17 sig_type=std_logic lab=BB[0..4]}
C {lab_pin.sym} 1080 300 0 0 {name=l18 sig_type=std_logic lab=B[0..4]}
C {lab_pin.sym} 920 300 0 1 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 300 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 360 0 0 {name=l21 sig_type=std_logic lab=T2}
T {bit clear, center tap} 750 380 0 0 0.25 0.25 {}

N 1400 30 1400 0 {lab=TOPP}
N 1400 90 1400 120 {lab=UP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 60 0 0 {name=XCP0
model=cap_mim_m3_1
W=3.31
L=3.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l22 sig_type=std_logic lab=UP0}
T {24 fF} 1380 140 0 0 0.25 0.25 {}
N 1400 0 1600 0 {lab=TOPP}
N 1600 30 1600 0 {lab=TOPP}
N 1600 90 1600 120 {lab=UP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 60 0 0 {name=XCP1
model=cap_mim_m3_1
W=4.75
L=4.75
MF=1
spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l23 sig_type=std_logic lab=UP1}
T {48 fF} 1580 140 0 0 0.25 0.25 {}
N 1600 0 1800 0 {lab=TOPP}
N 1800 30 1800 0 {lab=TOPP}
N 1800 90 1800 120 {lab=UP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 60 0 0 {name=XCP2
model=cap_mim_m3_1
W=6.78
L=6.78
MF=1
spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l24 sig_type=std_logic lab=UP2}
T {96 fF} 1780 140 0 0 0.25 0.25 {}
N 1800 0 2000 0 {lab=TOPP}
N 2000 30 2000 0 {lab=TOPP}
N 2000 90 2000 120 {lab=UP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 60 0 0 {name=XCP3
model=cap_mim_m3_1
W=9.65
L=9.65
MF=1
spiceprefix=X}
C {lab_pin.sym} 2000 120 0 0 {name=l25 sig_type=std_logic lab=UP3}
T {192 fF} 1980 140 0 0 0.25 0.25 {}
N 2000 0 2200 0 {lab=TOPP}
N 2200 30 2200 0 {lab=TOPP}
N 2200 90 2200 120 {lab=UP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 60 0 0 {name=XCP4
model=cap_mim_m3_1
W=13.71
L=13.71
MF=1
spiceprefix=X}
C {lab_pin.sym} 2200 120 0 0 {name=l26 sig_type=std_logic lab=UP4}
T {384 fF, sign} 2180 140 0 0 0.25 0.25 {}

N 2200 0 2420 0 {lab=TOPP}
C {lab_wire.sym} 2360 0 0 0 {name=l27 sig_type=std_logic lab=TOPP}
N 2420 30 2420 0 {lab=TOPP}
N 2720 30 2720 0 {lab=TOPP}
N 2420 0 2720 0 {lab=TOPP}
N 2420 90 2420 120 {lab=VCM}
N 2720 90 2720 120 {lab=VCM}
N 2420 120 2720 120 {lab=VCM}
N 2420 60 2520 60 {lab=AVSS}
N 2720 60 2820 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 60 0 0 {name=MT1Pn
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 60 2 1 {name=MT1Pp
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2380 60 0 0 {name=l28 sig_type=std_logic lab=BT1}
C {lab_pin.sym} 2680 60 0 0 {name=l29 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2520 60 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2820 60 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2420 120 0 0 {name=l32 sig_type=std_logic lab=VCM}
T {top plate to VCM, opens first} 2350 140 0 0 0.25 0.25 {}

N 2720 0 3020 0 {lab=TOPP}
N 3020 30 3020 0 {lab=TOPP}
N 3320 30 3320 0 {lab=TOPP}
N 3020 0 3320 0 {lab=TOPP}
N 3020 90 3020 120 {lab=SUMP}
N 3320 90 3320 120 {lab=SUMP}
N 3020 120 3320 120 {lab=SUMP}
N 3020 60 3120 60 {lab=AVSS}
N 3320 60 3420 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 60 0 0 {name=MT2Pn
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 60 2 1 {name=MT2Pp
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2980 60 0 0 {name=l33 sig_type=std_logic lab=BT2}
C {lab_pin.sym} 3280 60 0 0 {name=l34 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3120 60 0 1 {name=l35 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3420 60 0 1 {name=l36 sig_type=std_logic lab=AVDD}
N 3320 120 3420 120 {lab=SUMP}
T {top plate to summing node} 2950 140 0 0 0.25 0.25 {}

N 3780 120 3880 120 {lab=SUMN}
N 4180 30 4180 0 {lab=TOPN}
N 3880 30 3880 0 {lab=TOPN}
N 3880 0 4180 0 {lab=TOPN}
N 4180 90 4180 120 {lab=SUMN}
N 3880 90 3880 120 {lab=SUMN}
N 3880 120 4180 120 {lab=SUMN}
N 4080 60 4180 60 {lab=AVSS}
N 3780 60 3880 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 60 0 1 {name=MT2Nn
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 60 2 0 {name=MT2Np
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4220 60 0 1 {name=l37 sig_type=std_logic lab=BT2}
C {lab_pin.sym} 3920 60 0 1 {name=l38 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4080 60 0 0 {name=l39 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3780 60 0 0 {name=l40 sig_type=std_logic lab=AVDD}

N 4180 0 4480 0 {lab=TOPN}
N 4780 30 4780 0 {lab=TOPN}
N 4480 30 4480 0 {lab=TOPN}
N 4480 0 4780 0 {lab=TOPN}
N 4780 90 4780 120 {lab=VCM}
N 4480 90 4480 120 {lab=VCM}
N 4480 120 4780 120 {lab=VCM}
N 4680 60 4780 60 {lab=AVSS}
N 4380 60 4480 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 60 0 1 {name=MT1Nn
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 60 2 0 {name=MT1Np
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 4820 60 0 1 {name=l41 sig_type=std_logic lab=BT1}
C {lab_pin.sym} 4520 60 0 1 {name=l42 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4680 60 0 0 {name=l43 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4380 60 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4780 120 0 1 {name=l45 sig_type=std_logic lab=VCM}

N 4780 0 5000 0 {lab=TOPN}
C {lab_wire.sym} 4960 0 0 0 {name=l46 sig_type=std_logic lab=TOPN}
N 5000 30 5000 0 {lab=TOPN}
N 5000 90 5000 120 {lab=UN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 60 0 1 {name=XCN4
model=cap_mim_m3_1
W=13.71
L=13.71
MF=1
spiceprefix=X}
C {lab_pin.sym} 5000 120 0 1 {name=l47 sig_type=std_logic lab=UN4}
N 5000 0 5200 0 {lab=TOPN}
N 5200 30 5200 0 {lab=TOPN}
N 5200 90 5200 120 {lab=UN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 60 0 1 {name=XCN3
model=cap_mim_m3_1
W=9.65
L=9.65
MF=1
spiceprefix=X}
C {lab_pin.sym} 5200 120 0 1 {name=l48 sig_type=std_logic lab=UN3}
N 5200 0 5400 0 {lab=TOPN}
N 5400 30 5400 0 {lab=TOPN}
N 5400 90 5400 120 {lab=UN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 60 0 1 {name=XCN2
model=cap_mim_m3_1
W=6.78
L=6.78
MF=1
spiceprefix=X}
C {lab_pin.sym} 5400 120 0 1 {name=l49 sig_type=std_logic lab=UN2}
N 5400 0 5600 0 {lab=TOPN}
N 5600 30 5600 0 {lab=TOPN}
N 5600 90 5600 120 {lab=UN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 60 0 1 {name=XCN1
model=cap_mim_m3_1
W=4.75
L=4.75
MF=1
spiceprefix=X}
C {lab_pin.sym} 5600 120 0 1 {name=l50 sig_type=std_logic lab=UN1}
N 5600 0 5800 0 {lab=TOPN}
N 5800 30 5800 0 {lab=TOPN}
N 5800 90 5800 120 {lab=UN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 60 0 1 {name=XCN0
model=cap_mim_m3_1
W=3.31
L=3.31
MF=1
spiceprefix=X}
C {lab_pin.sym} 5800 120 0 1 {name=l51 sig_type=std_logic lab=UN0}

C {lab_pin.sym} 5980 0 0 0 {name=l52 sig_type=std_logic lab=UN[0..4]}
N 5980 0 6080 0 {lab=UN[0..4] bus=true}
N 6380 30 6380 0 {lab=UN[0..4] bus=true}
N 6080 30 6080 0 {lab=UN[0..4] bus=true}
N 6080 0 6380 0 {lab=UN[0..4] bus=true}
N 6380 90 6380 120 {lab=RN[0..4] bus=true}
N 6080 90 6080 120 {lab=RN[0..4] bus=true}
N 6080 120 6380 120 {lab=RN[0..4] bus=true}
N 6280 60 6380 60 {lab=AVSS}
N 5980 60 6080 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 60 0 1 {name=MSNn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 6100 60 2 0 {name=MSNp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6420 60 0 1 {name=l53 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 6120 60 0 1 {name=l54 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 6280 60 0 0 {name=l55 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5980 60 0 0 {name=l56 sig_type=std_logic lab=AVDD}

N 6380 0 6680 0 {lab=UN[0..4] bus=true}
N 6980 30 6980 0 {lab=UN[0..4] bus=true}
N 6680 30 6680 0 {lab=UN[0..4] bus=true}
N 6680 0 6980 0 {lab=UN[0..4] bus=true}
N 6980 90 6980 120 {lab=T2}
N 6680 90 6680 120 {lab=T2}
N 6680 120 6980 120 {lab=T2}
N 6880 60 6980 60 {lab=AVSS}
N 6580 60 6680 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 60 0 1 {name=MRNn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 6700 60 2 0 {name=MRNp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7020 60 0 1 {name=l57 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 6720 60 0 1 {name=l58 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 6880 60 0 0 {name=l59 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 6580 60 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6980 120 0 1 {name=l61 sig_type=std_logic lab=T2}

N 6080 120 6080 240 {lab=RN[0..4] bus=true}
N 6380 270 6380 240 {lab=RN[0..4] bus=true}
N 6080 270 6080 240 {lab=RN[0..4] bus=true}
N 6080 240 6380 240 {lab=RN[0..4] bus=true}
N 6380 330 6380 360 {lab=T2}
N 6080 330 6080 360 {lab=T2}
N 6080 360 6380 360 {lab=T2}
N 6280 300 6380 300 {lab=AVSS}
N 5980 300 6080 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 300 0 1 {name=MLNn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 6100 300 2 0 {name=MLNp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 6420 300 0 1 {name=l62 sig_type=std_logic lab=BB[0..4]}
C {lab_pin.sym} 6120 300 0 1 {name=l63 sig_type=std_logic lab=B[0..4]}
C {lab_pin.sym} 6280 300 0 0 {name=l64 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5980 300 0 0 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6380 360 0 1 {name=l66 sig_type=std_logic lab=T2}

N 6380 240 6680 240 {lab=RN[0..4] bus=true}
C {lab_wire.sym} 6620 240 0 0 {name=l67 sig_type=std_logic lab=RN[0..4]}
N 6980 270 6980 240 {lab=RN[0..4] bus=true}
N 6680 270 6680 240 {lab=RN[0..4] bus=true}
N 6680 240 6980 240 {lab=RN[0..4] bus=true}
N 6980 330 6980 360 {lab=VREFN*4,T4 bus=true}
N 6680 330 6680 360 {lab=VREFN*4,T4 bus=true}
N 6680 360 6980 360 {lab=VREFN*4,T4 bus=true}
N 6880 300 6980 300 {lab=AVSS}
N 6580 300 6680 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 300 0 1 {name=MHNn[0:4]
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
C {sky130_fd_pr/pfet_01v8.sym} 6700 300 2 0 {name=MHNp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 7020 300 0 1 {name=l68 sig_type=std_logic lab=B[0..4]}
C {lab_pin.sym} 6720 300 0 1 {name=l69 sig_type=std_logic lab=BB[0..4]}
C {lab_pin.sym} 6880 300 0 0 {name=l70 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 6580 300 0 0 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6980 360 0 1 {name=l72 sig_type=std_logic lab=VREFN*4,T4}

N 3180 650 3260 650 {lab=TRIM[0..4] bus=true}
N 3260 600 3260 650 {lab=TRIM[0..4] bus=true}
N 3260 650 3260 700 {lab=TRIM[0..4] bus=true}
N 3260 600 3280 600 {lab=TRIM[0..4] bus=true}
N 3260 700 3280 700 {lab=TRIM[0..4] bus=true}
N 3320 630 3320 650 {lab=BB[0..4] bus=true}
N 3320 650 3320 670 {lab=BB[0..4] bus=true}
N 3320 570 3320 540 {lab=AVDD}
N 3320 730 3320 760 {lab=AVSS}
N 3320 600 3420 600 {lab=AVDD}
N 3420 600 3420 540 {lab=AVDD}
N 3320 700 3420 700 {lab=AVSS}
N 3420 700 3420 760 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 600 0 0 {name=MIp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 0 0 {name=MIn[0:4]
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
T {static pin driver} 3220 790 0 0 0.25 0.25 {}

N 3320 650 3560 650 {lab=BB[0..4] bus=true}
C {lab_wire.sym} 3520 650 0 0 {name=l73 sig_type=std_logic lab=BB[0..4]}
N 3560 600 3560 650 {lab=BB[0..4] bus=true}
N 3560 650 3560 700 {lab=BB[0..4] bus=true}
N 3560 600 3580 600 {lab=BB[0..4] bus=true}
N 3560 700 3580 700 {lab=BB[0..4] bus=true}
N 3620 630 3620 650 {lab=B[0..4] bus=true}
N 3620 650 3620 670 {lab=B[0..4] bus=true}
N 3620 570 3620 540 {lab=AVDD}
N 3620 730 3620 760 {lab=AVSS}
N 3620 600 3720 600 {lab=AVDD}
N 3720 600 3720 540 {lab=AVDD}
N 3620 700 3720 700 {lab=AVSS}
N 3720 700 3720 760 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MJp[0:4]
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MJn[0:4]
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
N 3620 650 3800 650 {lab=B[0..4] bus=true}
C {lab_pin.sym} 3800 650 0 1 {name=l74 sig_type=std_logic lab=B[0..4]}

N 3320 540 3420 540 {lab=AVDD}
N 3420 540 3620 540 {lab=AVDD}
N 3620 540 3720 540 {lab=AVDD}
N 3320 760 3420 760 {lab=AVSS}
N 3420 760 3620 760 {lab=AVSS}
N 3620 760 3720 760 {lab=AVSS}
C {lab_pin.sym} 3320 540 0 0 {name=l75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3320 760 0 0 {name=l76 sig_type=std_logic lab=AVSS}
