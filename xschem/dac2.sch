v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac2: second-integrator sampling DAC, 8 + 8 units of 100 fF per side} -420 -320 0 0 0.5 0.5 {}
T {Cs2 = Ci2 = 8 x 100 fF per side, so a2 = 1.} -420 -250 0 0 0.3 0.3 {}
T {Minimum-width bottom-plate gates (0.42 / 0.84 um) are ample for 100 fF units.} -420 -215 0 0 0.3 0.3 {}
T {Top-plate gates are twice as wide, 0.84 / 1.68 um.} -420 -180 0 0 0.3 0.3 {}
T {The NMOS gates that pass the input or VCM come from bootstrap cells (BSP, BSN, BT1, BT2), since a plain} -420 -145 0 0 0.3 0.3 {}
T {gate at mid-rail is nearly off in the slow corner at 1.62 V and -40 C. The reference gates keep P2D.} -420 -115 0 0 0.3 0.3 {}
T {P half} 560 -120 0 0 0.4 0.4 {}
T {N half, mirror of the P half} 5400 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 120 0 1 {name=p1 lab=INP}
C {iopin.sym} 6600 120 0 0 {name=p2 lab=INN}
C {iopin.sym} 2600 220 0 1 {name=p3 lab=SUMP}
C {iopin.sym} 4000 220 0 0 {name=p4 lab=SUMN}
C {iopin.sym} 3100 120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 3500 120 0 1 {name=p6 lab=OUTN}
C {iopin.sym} -360 560 0 1 {name=p7 lab=VCM}
C {iopin.sym} -360 600 0 1 {name=p8 lab=VREFP}
C {iopin.sym} -360 640 0 1 {name=p9 lab=VREFN}
C {ipin.sym} 2780 650 0 0 {name=p10 lab=TH[0..7]}
C {ipin.sym} -360 720 0 0 {name=p11 lab=BT1}
C {ipin.sym} -360 760 0 0 {name=p12 lab=P1B}
C {ipin.sym} -360 800 0 0 {name=p13 lab=BSP}
C {ipin.sym} -360 840 0 0 {name=p14 lab=P1DB}
C {ipin.sym} -360 880 0 0 {name=p15 lab=BT2}
C {ipin.sym} -360 920 0 0 {name=p16 lab=P2B}
C {ipin.sym} -360 960 0 0 {name=p17 lab=P2D}
C {ipin.sym} -360 1000 0 0 {name=p18 lab=P2DB}
C {ipin.sym} -360 1040 0 0 {name=p21 lab=BSN}
C {iopin.sym} -360 1080 0 1 {name=p19 lab=AVDD}
C {iopin.sym} -360 1120 0 1 {name=p20 lab=AVSS}

N 0 120 220 120 {lab=INP}
N 220 30 220 0 {lab=BP[0..7] bus=true}
N 520 30 520 0 {lab=BP[0..7] bus=true}
N 220 0 520 0 {lab=BP[0..7] bus=true}
N 220 90 220 120 {lab=INP}
N 520 90 520 120 {lab=INP}
N 220 120 520 120 {lab=INP}
N 220 60 320 60 {lab=AVSS}
N 520 60 620 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=MSPn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 500 60 2 1 {name=MSPp[0:7]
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
C {lab_pin.sym} 180 60 0 0 {name=l1 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 480 60 0 0 {name=l2 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 320 60 0 1 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 60 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {input sampling} 150 140 0 0 0.25 0.25 {}

N 520 0 820 0 {lab=BP[0..7] bus=true}
N 820 30 820 0 {lab=BP[0..7] bus=true}
N 1120 30 1120 0 {lab=BP[0..7] bus=true}
N 820 0 1120 0 {lab=BP[0..7] bus=true}
N 820 90 820 120 {lab=RP[0..7] bus=true}
N 1120 90 1120 120 {lab=RP[0..7] bus=true}
N 820 120 1120 120 {lab=RP[0..7] bus=true}
N 820 60 920 60 {lab=AVSS}
N 1120 60 1220 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=MDPn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 2 1 {name=MDPp[0:7]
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
C {lab_pin.sym} 780 60 0 0 {name=l5 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1080 60 0 0 {name=l6 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 920 60 0 1 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 60 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {DAC phase gate} 750 140 0 0 0.25 0.25 {}

N 1120 120 1120 240 {lab=RP[0..7] bus=true}
N 220 270 220 240 {lab=RP[0..7] bus=true}
N 520 270 520 240 {lab=RP[0..7] bus=true}
N 220 240 520 240 {lab=RP[0..7] bus=true}
N 220 330 220 360 {lab=VREFP}
N 520 330 520 360 {lab=VREFP}
N 220 360 520 360 {lab=VREFP}
N 220 300 320 300 {lab=AVSS}
N 520 300 620 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MHPn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 500 300 2 1 {name=MHPp[0:7]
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
C {lab_pin.sym} 180 300 0 0 {name=l9 sig_type=std_logic lab=S[0..7]}
C {lab_pin.sym} 480 300 0 0 {name=l10 sig_type=std_logic lab=SB[0..7]}
C {lab_pin.sym} 320 300 0 1 {name=l11 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 300 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 360 0 0 {name=l13 sig_type=std_logic lab=VREFP}
T {code 1 reference} 150 380 0 0 0.25 0.25 {}

N 520 240 820 240 {lab=RP[0..7] bus=true}
N 820 270 820 240 {lab=RP[0..7] bus=true}
N 1120 270 1120 240 {lab=RP[0..7] bus=true}
N 820 240 1120 240 {lab=RP[0..7] bus=true}
N 820 330 820 360 {lab=VREFN}
N 1120 330 1120 360 {lab=VREFN}
N 820 360 1120 360 {lab=VREFN}
N 820 300 920 300 {lab=AVSS}
N 1120 300 1220 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MLPn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 2 1 {name=MLPp[0:7]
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
C {lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=SB[0..7]}
C {lab_pin.sym} 1080 300 0 0 {name=l15 sig_type=std_logic lab=S[0..7]}
C {lab_pin.sym} 920 300 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 300 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 360 0 0 {name=l18 sig_type=std_logic lab=VREFN}
C {lab_wire.sym} 700 240 0 0 {name=l19 sig_type=std_logic lab=RP[0..7]}
T {code 0 reference} 750 380 0 0 0.25 0.25 {}

N 1120 0 1370 0 {lab=BP[0..7] bus=true}
C {lab_wire.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=BP[0..7]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 1 0 {name=XCP[0:7]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X}
T {100 fF unit, top plate on the summing side} 1300 -80 0 0 0.25 0.25 {}

N 1430 0 1620 0 {lab=TOPP}
C {lab_wire.sym} 1560 0 0 0 {name=l21 sig_type=std_logic lab=TOPP}
N 1620 30 1620 0 {lab=TOPP}
N 1920 30 1920 0 {lab=TOPP}
N 1620 0 1920 0 {lab=TOPP}
N 1620 90 1620 120 {lab=VCM}
N 1920 90 1920 120 {lab=VCM}
N 1620 120 1920 120 {lab=VCM}
N 1620 60 1720 60 {lab=AVSS}
N 1920 60 2020 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=MT1Pn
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 60 2 1 {name=MT1Pp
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
C {lab_pin.sym} 1580 60 0 0 {name=l22 sig_type=std_logic lab=BT1}
C {lab_pin.sym} 1880 60 0 0 {name=l23 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1720 60 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2020 60 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 120 0 0 {name=l26 sig_type=std_logic lab=VCM}
T {top plate to VCM, opens first} 1550 140 0 0 0.25 0.25 {}

N 1920 0 2160 0 {lab=TOPP}
C {capa.sym} 2160 30 0 0 {name=CWP
m=1
value=20f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2160 60 0 0 {name=l27 sig_type=std_logic lab=AVSS}
T {top-plate bus estimate} 2100 90 0 0 0.25 0.25 {}

N 2160 0 2340 0 {lab=TOPP}
N 2340 30 2340 0 {lab=TOPP}
N 2640 30 2640 0 {lab=TOPP}
N 2340 0 2640 0 {lab=TOPP}
N 2340 90 2340 120 {lab=SUMP}
N 2640 90 2640 120 {lab=SUMP}
N 2340 120 2640 120 {lab=SUMP}
N 2340 60 2440 60 {lab=AVSS}
N 2640 60 2740 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 60 0 0 {name=MT2Pn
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
C {sky130_fd_pr/pfet_01v8.sym} 2620 60 2 1 {name=MT2Pp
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
C {lab_pin.sym} 2300 60 0 0 {name=l28 sig_type=std_logic lab=BT2}
C {lab_pin.sym} 2600 60 0 0 {name=l29 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2440 60 0 1 {name=l30 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2740 60 0 1 {name=l31 sig_type=std_logic lab=AVDD}
T {top plate to summing node} 2270 140 0 0 0.25 0.25 {}

N 2640 120 2680 120 {lab=SUMP}
N 2680 120 2680 220 {lab=SUMP}
N 2600 220 2680 220 {lab=SUMP}
N 2680 120 2780 120 {lab=SUMP}
N 2780 120 2870 120 {lab=SUMP}
C {capa.sym} 2780 150 0 0 {name=CSP
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2780 180 0 0 {name=l32 sig_type=std_logic lab=AVSS}
T {summing-node route estimate} 2620 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 120 3 0 {name=XIP[0:7]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X}
T {integrating unit, top plate on the summing node} 2820 20 0 0 0.25 0.25 {}
N 2930 120 3040 120 {lab=OUTP}
N 3040 120 3100 120 {lab=OUTP}
C {capa.sym} 3040 150 0 0 {name=COP
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3040 180 0 0 {name=l33 sig_type=std_logic lab=AVSS}
T {output route estimate} 2980 300 0 0 0.25 0.25 {}

N 3500 120 3560 120 {lab=OUTN}
N 3560 120 3670 120 {lab=OUTN}
C {capa.sym} 3560 150 0 1 {name=CON
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3560 180 0 1 {name=l34 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 120 1 1 {name=XIN[0:7]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X}
N 3730 120 3820 120 {lab=SUMN}
N 3820 120 3920 120 {lab=SUMN}
N 3920 120 3920 220 {lab=SUMN}
N 3920 220 4000 220 {lab=SUMN}
N 3920 120 3960 120 {lab=SUMN}
C {capa.sym} 3820 150 0 1 {name=CSN
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3820 180 0 1 {name=l35 sig_type=std_logic lab=AVSS}

N 4260 30 4260 0 {lab=TOPN}
N 3960 30 3960 0 {lab=TOPN}
N 3960 0 4260 0 {lab=TOPN}
N 4260 90 4260 120 {lab=SUMN}
N 3960 90 3960 120 {lab=SUMN}
N 3960 120 4260 120 {lab=SUMN}
N 4160 60 4260 60 {lab=AVSS}
N 3860 60 3960 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4280 60 0 1 {name=MT2Nn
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
C {sky130_fd_pr/pfet_01v8.sym} 3980 60 2 0 {name=MT2Np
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
C {lab_pin.sym} 4300 60 0 1 {name=l36 sig_type=std_logic lab=BT2}
C {lab_pin.sym} 4000 60 0 1 {name=l37 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 4160 60 0 0 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3860 60 0 0 {name=l39 sig_type=std_logic lab=AVDD}

N 4260 0 4440 0 {lab=TOPN}
C {capa.sym} 4440 30 0 1 {name=CWN
m=1
value=20f
footprint=1206
device="wire load"}
C {lab_pin.sym} 4440 60 0 1 {name=l40 sig_type=std_logic lab=AVSS}

N 4440 0 4680 0 {lab=TOPN}
N 4980 30 4980 0 {lab=TOPN}
N 4680 30 4680 0 {lab=TOPN}
N 4680 0 4980 0 {lab=TOPN}
N 4980 90 4980 120 {lab=VCM}
N 4680 90 4680 120 {lab=VCM}
N 4680 120 4980 120 {lab=VCM}
N 4880 60 4980 60 {lab=AVSS}
N 4580 60 4680 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 60 0 1 {name=MT1Nn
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
C {sky130_fd_pr/pfet_01v8.sym} 4700 60 2 0 {name=MT1Np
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
C {lab_pin.sym} 5020 60 0 1 {name=l41 sig_type=std_logic lab=BT1}
C {lab_pin.sym} 4720 60 0 1 {name=l42 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4880 60 0 0 {name=l43 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 4580 60 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4980 120 0 1 {name=l45 sig_type=std_logic lab=VCM}

N 4980 0 5170 0 {lab=TOPN}
C {lab_wire.sym} 5120 0 0 0 {name=l46 sig_type=std_logic lab=TOPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 0 3 1 {name=XCN[0:7]
model=cap_mim_m3_1
W=6.92
L=6.92
MF=1
spiceprefix=X}
N 5230 0 5480 0 {lab=BN[0..7] bus=true}
C {lab_wire.sym} 5420 0 0 0 {name=l47 sig_type=std_logic lab=BN[0..7]}

N 5780 30 5780 0 {lab=BN[0..7] bus=true}
N 5480 30 5480 0 {lab=BN[0..7] bus=true}
N 5480 0 5780 0 {lab=BN[0..7] bus=true}
N 5780 90 5780 120 {lab=RN[0..7] bus=true}
N 5480 90 5480 120 {lab=RN[0..7] bus=true}
N 5480 120 5780 120 {lab=RN[0..7] bus=true}
N 5680 60 5780 60 {lab=AVSS}
N 5380 60 5480 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 60 0 1 {name=MDNn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 5500 60 2 0 {name=MDNp[0:7]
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
C {lab_pin.sym} 5820 60 0 1 {name=l48 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 5520 60 0 1 {name=l49 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 5680 60 0 0 {name=l50 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5380 60 0 0 {name=l51 sig_type=std_logic lab=AVDD}

N 5780 0 6080 0 {lab=BN[0..7] bus=true}
N 6380 30 6380 0 {lab=BN[0..7] bus=true}
N 6080 30 6080 0 {lab=BN[0..7] bus=true}
N 6080 0 6380 0 {lab=BN[0..7] bus=true}
N 6380 90 6380 120 {lab=INN}
N 6080 90 6080 120 {lab=INN}
N 6080 120 6380 120 {lab=INN}
N 6280 60 6380 60 {lab=AVSS}
N 5980 60 6080 60 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 60 0 1 {name=MSNn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 6100 60 2 0 {name=MSNp[0:7]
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
C {lab_pin.sym} 6420 60 0 1 {name=l52 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 6120 60 0 1 {name=l53 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 6280 60 0 0 {name=l54 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5980 60 0 0 {name=l55 sig_type=std_logic lab=AVDD}
N 6380 120 6600 120 {lab=INN}

N 5480 120 5480 240 {lab=RN[0..7] bus=true}
N 5780 270 5780 240 {lab=RN[0..7] bus=true}
N 5480 270 5480 240 {lab=RN[0..7] bus=true}
N 5480 240 5780 240 {lab=RN[0..7] bus=true}
N 5780 330 5780 360 {lab=VREFP}
N 5480 330 5480 360 {lab=VREFP}
N 5480 360 5780 360 {lab=VREFP}
N 5680 300 5780 300 {lab=AVSS}
N 5380 300 5480 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 300 0 1 {name=MLNn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 5500 300 2 0 {name=MLNp[0:7]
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
C {lab_pin.sym} 5820 300 0 1 {name=l56 sig_type=std_logic lab=SB[0..7]}
C {lab_pin.sym} 5520 300 0 1 {name=l57 sig_type=std_logic lab=S[0..7]}
C {lab_pin.sym} 5680 300 0 0 {name=l58 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5380 300 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5780 360 0 1 {name=l60 sig_type=std_logic lab=VREFP}

N 5780 240 6080 240 {lab=RN[0..7] bus=true}
C {lab_wire.sym} 6020 240 0 0 {name=l61 sig_type=std_logic lab=RN[0..7]}
N 6380 270 6380 240 {lab=RN[0..7] bus=true}
N 6080 270 6080 240 {lab=RN[0..7] bus=true}
N 6080 240 6380 240 {lab=RN[0..7] bus=true}
N 6380 330 6380 360 {lab=VREFN}
N 6080 330 6080 360 {lab=VREFN}
N 6080 360 6380 360 {lab=VREFN}
N 6280 300 6380 300 {lab=AVSS}
N 5980 300 6080 300 {lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 300 0 1 {name=MHNn[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 6100 300 2 0 {name=MHNp[0:7]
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
C {lab_pin.sym} 6420 300 0 1 {name=l62 sig_type=std_logic lab=S[0..7]}
C {lab_pin.sym} 6120 300 0 1 {name=l63 sig_type=std_logic lab=SB[0..7]}
C {lab_pin.sym} 6280 300 0 0 {name=l64 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 5980 300 0 0 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6380 360 0 1 {name=l66 sig_type=std_logic lab=VREFN}

N 2780 650 2860 650 {lab=TH[0..7] bus=true}
N 2860 600 2860 650 {lab=TH[0..7] bus=true}
N 2860 650 2860 700 {lab=TH[0..7] bus=true}
N 2860 600 2880 600 {lab=TH[0..7] bus=true}
N 2860 700 2880 700 {lab=TH[0..7] bus=true}
N 2920 630 2920 650 {lab=SB[0..7] bus=true}
N 2920 650 2920 670 {lab=SB[0..7] bus=true}
N 2920 570 2920 540 {lab=AVDD}
N 2920 730 2920 760 {lab=AVSS}
N 2920 600 3020 600 {lab=AVDD}
N 3020 600 3020 540 {lab=AVDD}
N 2920 700 3020 700 {lab=AVSS}
N 3020 700 3020 760 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 600 0 0 {name=MIp[0:7]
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 700 0 0 {name=MIn[0:7]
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
T {code input driver} 2820 790 0 0 0.25 0.25 {}

N 2920 650 3160 650 {lab=SB[0..7] bus=true}
C {lab_wire.sym} 3120 650 0 0 {name=l67 sig_type=std_logic lab=SB[0..7]}
N 3160 600 3160 650 {lab=SB[0..7] bus=true}
N 3160 650 3160 700 {lab=SB[0..7] bus=true}
N 3160 600 3180 600 {lab=SB[0..7] bus=true}
N 3160 700 3180 700 {lab=SB[0..7] bus=true}
N 3220 630 3220 650 {lab=S[0..7] bus=true}
N 3220 650 3220 670 {lab=S[0..7] bus=true}
N 3220 570 3220 540 {lab=AVDD}
N 3220 730 3220 760 {lab=AVSS}
N 3220 600 3320 600 {lab=AVDD}
N 3320 600 3320 540 {lab=AVDD}
N 3220 700 3320 700 {lab=AVSS}
N 3320 700 3320 760 {lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MJp[0:7]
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MJn[0:7]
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
N 3220 650 3400 650 {lab=S[0..7] bus=true}
C {lab_pin.sym} 3400 650 0 1 {name=l68 sig_type=std_logic lab=S[0..7]}

N 2920 540 3020 540 {lab=AVDD}
N 3020 540 3220 540 {lab=AVDD}
N 3220 540 3320 540 {lab=AVDD}
N 2920 760 3020 760 {lab=AVSS}
N 3020 760 3220 760 {lab=AVSS}
N 3220 760 3320 760 {lab=AVSS}
C {lab_pin.sym} 2920 540 0 0 {name=l69 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2920 760 0 0 {name=l70 sig_type=std_logic lab=AVSS}
