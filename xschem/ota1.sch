v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: first-integrator OTA} -900 -640 0 0 0.4 0.4 {}
T {Two-stage Miller OTA with switched-capacitor CMFB} -900 -590 0 0 0.25 0.25 {}
T {Mirror ratios are against the 10 uA bias diode, W 4 at L 1.} -900 -550 0 0 0.2 0.2 {}
T {The CMFB NMOS gates on VCM and on the outputs are bootstrapped (BT1, BOP, BON).} -900 -520 0 0 0.2 0.2 {}
T {gate on the stage-one common mode,
L 0.5 for headroom at ss_cold} 30 -400 0 0 0.2 0.2 {}
T {lvt for headroom at ss_cold,
25 uA a side, L 1 for offset} -190 20 0 0 0.2 0.2 {}
T {well above the stage-one
output resistance, about 180 kOhm} -100 -100 0 0 0.2 0.2 {}
T {mirror of VBN, L as the diode, 50 uA} 20 290 0 0 0.2 0.2 {}
T {mirror of the loads by gate,
2.5 x load, 62.5 uA} -840 -400 0 0 0.2 0.2 {}
T {CMFB gate, 62.5 uA at VBN} -570 340 0 0 0.2 0.2 {}
T {zero near the output pole, about 1.6 kOhm} -500 -260 0 0 0.2 0.2 {}
T {Miller units, 1 pF each} -390 -30 0 0 0.2 0.2 {}
T {refresh in P1} 1090 -330 0 0 0.2 0.2 {}
T {share in P2} 1090 -20 0 0 0.2 0.2 {}
T {CM refresh, 0.25 pF} 1235 -110 0 0 0.2 0.2 {}
T {CM sense, 0.5 pF} 1235 100 0 0 0.2 0.2 {}
N -900 -440 600 -440 {lab=AVDD}
N -600 -440 -600 -330 {lab=AVDD}
N -200 -440 -200 -330 {lab=AVDD}
N 200 -440 200 -330 {lab=AVDD}
N 600 -440 600 -330 {lab=AVDD}
N -900 440 600 440 {lab=AVSS}
N -600 330 -600 440 {lab=AVSS}
N 0 270 0 440 {lab=AVSS}
N 600 330 600 440 {lab=AVSS}
N -120 240 -40 240 {lab=VBN}
N -200 -270 -200 70 {lab=X1P}
N -200 -200 -120 -200 {lab=X1P}
N -520 -220 -200 -220 {lab=X1P}
N -520 -300 -520 -220 {lab=X1P}
N -560 -300 -520 -300 {lab=X1P}
N 200 -270 200 70 {lab=X1N}
N 120 -200 200 -200 {lab=X1N}
N 200 -220 520 -220 {lab=X1N}
N 520 -300 520 -220 {lab=X1N}
N 520 -300 560 -300 {lab=X1N}
N -160 -300 160 -300 {lab=XCM}
N 0 -300 0 -120 {lab=XCM}
N -120 -140 -120 -120 {lab=XCM}
N -120 -120 120 -120 {lab=XCM}
N 120 -140 120 -120 {lab=XCM}
N -200 130 -200 170 {lab=TAIL}
N -200 170 200 170 {lab=TAIL}
N 200 130 200 170 {lab=TAIL}
N 0 170 0 210 {lab=TAIL}
N -400 -160 -400 -110 {lab=ZP}
N 400 -160 400 -110 {lab=ZN}
N -600 -270 -600 270 {lab=OUTP}
N -600 -20 -400 -20 {lab=OUTP}
N -400 -50 -400 -20 {lab=OUTP}
N 600 -270 600 270 {lab=OUTN}
N 400 -20 600 -20 {lab=OUTN}
N 400 -50 400 -20 {lab=OUTN}
N 1000 -300 1000 -270 {lab=VCM}
N 920 -270 1080 -270 {lab=VCM}
N 920 -210 1080 -210 {lab=RTP}
N 1000 -210 1000 -90 {lab=RTP}
N 1000 -120 1220 -120 {lab=RTP}
N 920 -90 1080 -90 {lab=RTP}
N 920 -30 1080 -30 {lab=OUTP}
N 1000 -30 1000 90 {lab=OUTP}
N 900 90 1220 90 {lab=OUTP}
N 1440 -300 1440 -270 {lab=VBN}
N 1360 -270 1520 -270 {lab=VBN}
N 1360 -210 1520 -210 {lab=RBP}
N 1440 -210 1440 -90 {lab=RBP}
N 1220 -180 1440 -180 {lab=RBP}
N 1360 -90 1520 -90 {lab=RBP}
N 1360 -30 1520 -30 {lab=CMC}
N 1440 -30 1440 30 {lab=CMC}
N 1220 30 2180 30 {lab=CMC}
N 1700 30 1700 100 {lab=CMC}
N 1960 -300 1960 -270 {lab=VBN}
N 1880 -270 2040 -270 {lab=VBN}
N 1880 -210 2040 -210 {lab=RBN}
N 1960 -210 1960 -90 {lab=RBN}
N 1960 -180 2180 -180 {lab=RBN}
N 1880 -90 2040 -90 {lab=RBN}
N 1880 -30 2040 -30 {lab=CMC}
N 1960 -30 1960 30 {lab=CMC}
N 2400 -300 2400 -270 {lab=VCM}
N 2320 -270 2480 -270 {lab=VCM}
N 2320 -210 2480 -210 {lab=RTN}
N 2400 -210 2400 -90 {lab=RTN}
N 2180 -120 2400 -120 {lab=RTN}
N 2320 -90 2480 -90 {lab=RTN}
N 2320 -30 2480 -30 {lab=OUTN}
N 2400 -30 2400 90 {lab=OUTN}
N 2180 90 2500 90 {lab=OUTN}
C {ipin.sym} -900 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -900 -160 0 0 {name=p2 lab=INN}
C {opin.sym} 2720 -40 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2720 0 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -900 -80 0 0 {name=p5 lab=VCM}
C {ipin.sym} -900 -40 0 0 {name=p6 lab=VBN}
C {ipin.sym} -900 40 0 0 {name=p7 lab=P1}
C {ipin.sym} -900 80 0 0 {name=p8 lab=P1B}
C {ipin.sym} -900 120 0 0 {name=p9 lab=P2}
C {ipin.sym} -900 160 0 0 {name=p10 lab=P2B}
C {ipin.sym} -900 200 0 0 {name=p13 lab=BT1}
C {ipin.sym} -900 240 0 0 {name=p14 lab=BOP}
C {ipin.sym} -900 280 0 0 {name=p15 lab=BON}
C {iopin.sym} -900 -440 0 1 {name=p11 lab=AVDD}
C {iopin.sym} -900 440 0 1 {name=p12 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=MTAIL
L=1
W=20
nf=4
ad=2.9
as=2.9
pd=21.16
ps=21.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -120 240 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 240 0 1 {name=l2 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 0 190 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 100 0 0 {name=MINP
L=1
W=40
nf=4
ad=5.8
as=5.8
pd=41.16
ps=41.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -240 100 0 0 {name=l4 sig_type=std_logic lab=INP}
C {lab_pin.sym} -200 100 0 1 {name=l5 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 100 0 1 {name=MINN
L=1
W=40
nf=4
ad=5.8
as=5.8
pd=41.16
ps=41.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 100 0 0 {name=l7 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 1 {name=MLOADP
L=0.5
W=60
nf=4
ad=8.7
as=8.7
pd=61.16
ps=61.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -200 -300 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=MLOADN
L=0.5
W=60
nf=4
ad=8.7
as=8.7
pd=61.16
ps=61.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 200 -300 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 -240 0 1 {name=l10 sig_type=std_logic lab=XCM}
C {lab_pin.sym} -200 0 0 0 {name=l11 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 200 0 0 1 {name=l12 sig_type=std_logic lab=X1N}
C {sky130_fd_pr/res_high_po.sym} -120 -170 0 0 {name=RCMP
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -140 -170 0 0 {name=l13 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 120 -170 0 1 {name=RCMN
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 140 -170 0 1 {name=l14 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -580 -300 0 1 {name=MOUTP
L=0.5
W=150
nf=10
ad=21.75
as=21.75
pd=152.9
ps=152.9
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -600 -300 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=MOUTN
L=0.5
W=150
nf=10
ad=21.75
as=21.75
pd=152.9
ps=152.9
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 600 -300 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} -580 300 0 1 {name=MSINKP
L=1
W=25
nf=5
ad=4.35
as=4.35
pd=31.74
ps=31.74
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -560 300 0 1 {name=l17 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -600 300 0 0 {name=l18 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 300 0 0 {name=MSINKN
L=1
W=25
nf=5
ad=4.35
as=4.35
pd=31.74
ps=31.74
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l19 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 600 300 0 1 {name=l20 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -600 100 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 100 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} -400 -190 0 0 {name=RZP
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -420 -190 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -400 -140 0 0 {name=l24 sig_type=std_logic lab=ZP}
C {sky130_fd_pr/res_high_po.sym} 400 -190 0 1 {name=RZN
W=1.41
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -190 0 1 {name=l25 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 400 -140 0 1 {name=l26 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -80 0 0 {name=CCP[3:0]
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -80 0 1 {name=CCN[3:0]
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X}
C {lab_pin.sym} 1000 -300 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1440 -300 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1960 -300 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2400 -300 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 -150 0 1 {name=l31 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1440 -150 0 0 {name=l32 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1960 -150 0 1 {name=l33 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2400 -150 0 0 {name=l34 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 900 90 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2500 90 0 1 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1700 100 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -150 0 0 {name=CREFP
model=cap_mim_m3_1
W=11
L=11
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 60 0 0 {name=CSENSEP
model=cap_mim_m3_1
W=15.66
L=15.66
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 60 0 1 {name=CSENSEN
model=cap_mim_m3_1
W=15.66
L=15.66
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -150 0 1 {name=CREFN
model=cap_mim_m3_1
W=11
L=11
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -240 0 1 {name=S1TPp
L=0.15
W=0.84
body=AVDD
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1060 -240 2 1 {name=S1TPn
L=0.15
W=0.42
body=AVSS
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
C {lab_pin.sym} 960 -240 0 1 {name=l38 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 -240 0 0 {name=l39 sig_type=std_logic lab=BT1}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -240 0 1 {name=S1BPp
L=0.15
W=0.84
body=AVDD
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1500 -240 2 1 {name=S1BPn
L=0.15
W=0.42
body=AVSS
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
C {lab_pin.sym} 1400 -240 0 1 {name=l40 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1480 -240 0 0 {name=l41 sig_type=std_logic lab=P1}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -60 2 0 {name=S2TPp
L=0.15
W=0.84
body=AVDD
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1060 -60 0 0 {name=S2TPn
L=0.15
W=0.42
body=AVSS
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
C {lab_pin.sym} 960 -60 0 1 {name=l42 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1040 -60 0 0 {name=l43 sig_type=std_logic lab=BOP}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -60 2 0 {name=S2BPp
L=0.15
W=0.84
body=AVDD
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1500 -60 0 0 {name=S2BPn
L=0.15
W=0.42
body=AVSS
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
C {lab_pin.sym} 1400 -60 0 1 {name=l44 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1480 -60 0 0 {name=l45 sig_type=std_logic lab=P2}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 -240 2 0 {name=S1BNn
L=0.15
W=0.42
body=AVSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2020 -240 0 0 {name=S1BNp
L=0.15
W=0.84
body=AVDD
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
C {lab_pin.sym} 1920 -240 0 1 {name=l46 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2000 -240 0 0 {name=l47 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2340 -240 2 0 {name=S1TNn
L=0.15
W=0.42
body=AVSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2460 -240 0 0 {name=S1TNp
L=0.15
W=0.84
body=AVDD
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
C {lab_pin.sym} 2360 -240 0 1 {name=l48 sig_type=std_logic lab=BT1}
C {lab_pin.sym} 2440 -240 0 0 {name=l49 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 -60 0 1 {name=S2BNn
L=0.15
W=0.42
body=AVSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2020 -60 2 1 {name=S2BNp
L=0.15
W=0.84
body=AVDD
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
C {lab_pin.sym} 1920 -60 0 1 {name=l50 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2000 -60 0 0 {name=l51 sig_type=std_logic lab=P2B}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2340 -60 0 1 {name=S2TNn
L=0.15
W=0.42
body=AVSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 2460 -60 2 1 {name=S2TNp
L=0.15
W=0.84
body=AVDD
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
C {lab_pin.sym} 2360 -60 0 1 {name=l52 sig_type=std_logic lab=BON}
C {lab_pin.sym} 2440 -60 0 0 {name=l53 sig_type=std_logic lab=P2B}
