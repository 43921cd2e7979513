v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -1560 -660 0 0 0.6 0.6 {}
T {preamplifier, StrongARM latch, NAND SR latch and output drivers} -1560 -610 0 0 0.3 0.3 {}
T {preamplifier} -1300 -540 0 0 0.4 0.4 {}
T {StrongARM latch} -120 -540 0 0 0.4 0.4 {}
T {NAND SR latch} 880 -540 0 0 0.4 0.4 {}
T {output drivers} 1600 -540 0 0 0.4 0.4 {}
T {80 kOhm, 0.4 V drop,
gain about 3.7} -1540 -360 0 0 0.2 0.2 {}
T {each pair compares one input with its own tap,
so both pairs sit near balance at the threshold
and the ota2 common mode cancels} -1560 -230 0 0 0.2 0.2 {}
T {8 um2 a device, 2.4 mV offset sigma
for the four together} -1560 -60 0 0 0.2 0.2 {}
T {5 uA tails, half the
bias diode at equal L} -1560 70 0 0 0.2 0.2 {}
T {the latch kicks only OP and ON,
the static stage keeps the kick
off the inputs and the taps} -800 -330 0 0 0.2 0.2 {}
T {reset while CLK is low} -500 -480 0 0 0.2 0.2 {}
T {reset while CLK is low} 300 -480 0 0 0.2 0.2 {}
T {cross-coupled load} -60 -480 0 0 0.2 0.2 {}
T {X and Y are reset too, so no charge
from the last decision is left as
hysteresis} -420 -330 0 0 0.2 0.2 {}
T {cross-coupled,
fast regeneration} -420 -240 0 0 0.2 0.2 {}
T {offset divided by the preamplifier gain} -400 -40 0 0 0.2 0.2 {}
T {tail switch, fast evaluation} 100 0 0 0 0.2 0.2 {}
T {LP and LN drive the bottom device of each
stack, so the held state loads them alike and
leaves no hysteresis} 860 -260 0 0 0.2 0.2 {}
T {LP falls above the threshold and sets Q} 850 -200 0 0 0.2 0.2 {}
T {drives 20 fF in under 1 ns} 1600 -140 0 0 0.2 0.2 {}
N -540 -420 -440 -420 {lab=AVDD}
N -440 -420 -420 -420 {lab=AVDD}
N -420 -420 -280 -420 {lab=AVDD}
N -280 -420 -260 -420 {lab=AVDD}
N -260 -420 -140 -420 {lab=AVDD}
N -140 -420 -120 -420 {lab=AVDD}
N -120 -420 120 -420 {lab=AVDD}
N 120 -420 140 -420 {lab=AVDD}
N 140 -420 260 -420 {lab=AVDD}
N 260 -420 280 -420 {lab=AVDD}
N 280 -420 420 -420 {lab=AVDD}
N 420 -420 440 -420 {lab=AVDD}
N 440 -420 660 -420 {lab=AVDD}
N 660 -420 680 -420 {lab=AVDD}
N 680 -420 800 -420 {lab=AVDD}
N 800 -420 820 -420 {lab=AVDD}
N 820 -420 1180 -420 {lab=AVDD}
N 1180 -420 1200 -420 {lab=AVDD}
N 1200 -420 1320 -420 {lab=AVDD}
N 1320 -420 1340 -420 {lab=AVDD}
N 1340 -420 1560 -420 {lab=AVDD}
N 1560 -420 1580 -420 {lab=AVDD}
N 1580 -420 1840 -420 {lab=AVDD}
N 1840 -420 1860 -420 {lab=AVDD}
N -440 -390 -420 -390 {lab=AVDD}
N -420 -390 -420 -420 {lab=AVDD}
N -280 -390 -260 -390 {lab=AVDD}
N -260 -390 -260 -420 {lab=AVDD}
N -120 -390 -140 -390 {lab=AVDD}
N -140 -390 -140 -420 {lab=AVDD}
N 120 -390 140 -390 {lab=AVDD}
N 140 -390 140 -420 {lab=AVDD}
N 280 -390 260 -390 {lab=AVDD}
N 260 -390 260 -420 {lab=AVDD}
N 440 -390 420 -390 {lab=AVDD}
N 420 -390 420 -420 {lab=AVDD}
N 660 -390 680 -390 {lab=AVDD}
N 680 -390 680 -420 {lab=AVDD}
N 820 -390 800 -390 {lab=AVDD}
N 800 -390 800 -420 {lab=AVDD}
N 1180 -390 1200 -390 {lab=AVDD}
N 1200 -390 1200 -420 {lab=AVDD}
N 1340 -390 1320 -390 {lab=AVDD}
N 1320 -390 1320 -420 {lab=AVDD}
N 1560 -390 1580 -390 {lab=AVDD}
N 1580 -390 1580 -420 {lab=AVDD}
N 1840 -390 1860 -390 {lab=AVDD}
N 1860 -390 1860 -420 {lab=AVDD}
N -540 40 0 40 {lab=AVSS}
N 0 40 20 40 {lab=AVSS}
N 20 40 660 40 {lab=AVSS}
N 660 40 680 40 {lab=AVSS}
N 680 40 1320 40 {lab=AVSS}
N 1320 40 1340 40 {lab=AVSS}
N 1340 40 1560 40 {lab=AVSS}
N 1560 40 1580 40 {lab=AVSS}
N 1580 40 1840 40 {lab=AVSS}
N 1840 40 1860 40 {lab=AVSS}
N 0 10 20 10 {lab=AVSS}
N 20 10 20 40 {lab=AVSS}
N 660 10 680 10 {lab=AVSS}
N 680 10 680 40 {lab=AVSS}
N 1340 10 1320 10 {lab=AVSS}
N 1320 10 1320 40 {lab=AVSS}
N 1560 10 1580 10 {lab=AVSS}
N 1580 10 1580 40 {lab=AVSS}
N 1840 10 1860 10 {lab=AVSS}
N 1860 10 1860 40 {lab=AVSS}
N -120 -260 -180 -260 {lab=AVSS}
N 120 -260 180 -260 {lab=AVSS}
N -380 -120 -320 -120 {lab=AVSS}
N 380 -120 320 -120 {lab=AVSS}
N 660 -90 720 -90 {lab=AVSS}
N 1340 -90 1280 -90 {lab=AVSS}
N -280 -360 -120 -360 {lab=LP}
N -120 -360 -120 -330 {lab=LP}
N -120 -330 -120 -290 {lab=LP}
N -120 -330 80 -330 {lab=LP}
N 80 -390 80 -330 {lab=LP}
N 80 -330 80 -260 {lab=LP}
N 280 -360 120 -360 {lab=LN}
N 120 -360 120 -310 {lab=LN}
N 120 -310 120 -290 {lab=LN}
N 120 -310 -80 -310 {lab=LN}
N -80 -390 -80 -310 {lab=LN}
N -80 -310 -80 -260 {lab=LN}
N -440 -360 -440 -200 {lab=X}
N -440 -200 -380 -200 {lab=X}
N -380 -200 -120 -200 {lab=X}
N -380 -200 -380 -150 {lab=X}
N -120 -230 -120 -200 {lab=X}
N 440 -360 440 -200 {lab=Y}
N 440 -200 380 -200 {lab=Y}
N 380 -200 120 -200 {lab=Y}
N 380 -200 380 -150 {lab=Y}
N 120 -230 120 -200 {lab=Y}
N -380 -90 -380 -60 {lab=TAIL}
N 380 -90 380 -60 {lab=TAIL}
N -380 -60 -120 -60 {lab=TAIL}
N -120 -60 0 -60 {lab=TAIL}
N 0 -60 120 -60 {lab=TAIL}
N 120 -60 380 -60 {lab=TAIL}
N 0 -60 0 -20 {lab=TAIL}
N 580 -240 620 -240 {lab=LP}
N 620 -390 620 -240 {lab=LP}
N 660 -360 820 -360 {lab=Q}
N 660 -360 660 -120 {lab=Q}
N 660 -60 660 -20 {lab=SETMID}
N 820 -360 1120 -360 {lab=Q}
N 1120 -360 1120 -390 {lab=Q}
N 1120 -390 1140 -390 {lab=Q}
N 1180 -360 1340 -360 {lab=QB}
N 1340 -360 1340 -120 {lab=QB}
N 1180 -360 1180 -330 {lab=QB}
N 1180 -330 880 -330 {lab=QB}
N 880 -330 880 -390 {lab=QB}
N 880 -390 860 -390 {lab=QB}
N 1340 -60 1340 -20 {lab=RESMID}
N 1420 -240 1380 -240 {lab=LN}
N 1380 -390 1380 -240 {lab=LN}
N 1480 -190 1520 -190 {lab=QB}
N 1520 -390 1520 -190 {lab=QB}
N 1520 -190 1520 10 {lab=QB}
N 1560 -360 1560 -190 {lab=OUT}
N 1560 -190 1560 -20 {lab=OUT}
N 1560 -190 1620 -190 {lab=OUT}
N 1750 -190 1800 -190 {lab=Q}
N 1800 -390 1800 -190 {lab=Q}
N 1800 -190 1800 10 {lab=Q}
N 1840 -360 1840 -190 {lab=OUTB}
N 1840 -190 1840 -20 {lab=OUTB}
N 1840 -190 1900 -190 {lab=OUTB}
N -1460 -150 -1460 -240 {lab=ON}
N -1460 -240 -1390 -240 {lab=ON}
N -1390 -240 -1320 -240 {lab=ON}
N -1320 -240 -1320 -150 {lab=ON}
N -1390 -300 -1390 -240 {lab=ON}
N -1040 -150 -1040 -240 {lab=OP}
N -1040 -240 -970 -240 {lab=OP}
N -970 -240 -900 -240 {lab=OP}
N -900 -240 -900 -150 {lab=OP}
N -970 -300 -970 -240 {lab=OP}
C {ipin.sym} -1500 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -860 -120 0 1 {name=p2 lab=INN}
C {ipin.sym} -1000 -120 0 1 {name=p3 lab=REFP}
C {ipin.sym} -1360 -120 0 0 {name=p4 lab=REFN}
C {lab_pin.sym} -420 -120 0 0 {name=l28 sig_type=std_logic lab=OP}
C {lab_pin.sym} 420 -120 0 1 {name=l29 sig_type=std_logic lab=ON}
C {ipin.sym} -40 10 0 0 {name=p5 lab=CLK}
C {ipin.sym} -1380 10 0 0 {name=p10 lab=VBN}
C {opin.sym} 1620 -190 0 0 {name=p6 lab=OUT}
C {opin.sym} 1900 -190 0 0 {name=p7 lab=OUTB}
C {iopin.sym} -540 -420 0 1 {name=p8 lab=AVDD}
C {iopin.sym} -540 40 0 1 {name=p9 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -460 -390 0 0 {name=MRSTX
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
C {lab_pin.sym} -480 -390 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -300 -390 0 0 {name=MRSTP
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
C {lab_pin.sym} -320 -390 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -100 -390 0 1 {name=MLOADP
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
C {sky130_fd_pr/nfet_01v8.sym} -100 -260 0 1 {name=MLATP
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -260 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_wire.sym} -200 -360 2 0 {name=l4 sig_type=std_logic lab=LP}
C {lab_wire.sym} -250 -200 0 0 {name=l5 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -120 0 0 {name=MINP
L=0.5
W=4
nf=2
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -320 -120 0 1 {name=l6 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 10 0 0 {name=MTAIL
L=0.15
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
C {lab_wire.sym} -250 -60 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=MINN
L=0.5
W=4
nf=2
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -120 0 0 {name=l10 sig_type=std_logic lab=AVSS}
C {lab_wire.sym} 250 -200 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_wire.sym} 200 -360 2 1 {name=l12 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MLATN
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 -260 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -390 0 0 {name=MLOADN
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -390 0 1 {name=MRSTN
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
C {lab_pin.sym} 320 -390 0 1 {name=l14 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 460 -390 0 1 {name=MRSTY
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
C {lab_pin.sym} 480 -390 0 1 {name=l15 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 640 -390 0 0 {name=MSETPA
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
C {sky130_fd_pr/pfet_01v8.sym} 840 -390 0 1 {name=MSETPB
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -90 0 0 {name=MSETNA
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
C {lab_pin.sym} 720 -90 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 10 0 0 {name=MSETNB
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
C {lab_pin.sym} 620 10 0 0 {name=l17 sig_type=std_logic lab=LP}
C {lab_pin.sym} 660 -40 0 1 {name=l18 sig_type=std_logic lab=SETMID}
C {lab_pin.sym} 580 -240 0 0 {name=l19 sig_type=std_logic lab=LP}
C {lab_wire.sym} 1000 -360 0 0 {name=l20 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -390 0 0 {name=MRESPB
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 -390 0 1 {name=MRESPA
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -90 0 1 {name=MRESNA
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
C {lab_pin.sym} 1280 -90 0 0 {name=l21 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 10 0 1 {name=MRESNB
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
C {lab_pin.sym} 1380 10 0 1 {name=l22 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1340 -40 0 0 {name=l23 sig_type=std_logic lab=RESMID}
C {lab_pin.sym} 1420 -240 0 1 {name=l24 sig_type=std_logic lab=LN}
C {lab_wire.sym} 1000 -330 2 0 {name=l25 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -390 0 0 {name=XDRVPp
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 10 0 0 {name=XDRVPn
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
C {lab_pin.sym} 1480 -190 0 0 {name=l26 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -390 0 0 {name=XDRVNp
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 10 0 0 {name=XDRVNn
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
C {lab_pin.sym} 1750 -190 0 0 {name=l27 sig_type=std_logic lab=Q}
C {sky130_fd_pr/res_high_po.sym} -1390 -330 0 0 {name=RLOADN
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -1390 -360 0 0 {name=l30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1410 -330 0 0 {name=l31 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} -970 -330 0 0 {name=RLOADP
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -970 -360 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -990 -330 0 0 {name=l33 sig_type=std_logic lab=AVSS}
C {lab_wire.sym} -1420 -240 0 0 {name=l34 sig_type=std_logic lab=ON}
C {lab_wire.sym} -940 -240 0 1 {name=l35 sig_type=std_logic lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -120 0 0 {name=MPREINP
L=1
W=8
nf=2
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1460 -120 0 1 {name=l36 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1460 -90 0 1 {name=l37 sig_type=std_logic lab=TAILA}
C {sky130_fd_pr/nfet_01v8.sym} -1340 -120 0 0 {name=MPREREFN
L=1
W=8
nf=2
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1320 -120 0 1 {name=l38 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1320 -90 0 1 {name=l39 sig_type=std_logic lab=TAILB}
C {sky130_fd_pr/nfet_01v8.sym} -1020 -120 0 1 {name=MPREREFP
L=1
W=8
nf=2
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1040 -120 0 0 {name=l40 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1040 -90 0 0 {name=l41 sig_type=std_logic lab=TAILA}
C {sky130_fd_pr/nfet_01v8.sym} -880 -120 0 1 {name=MPREINN
L=1
W=8
nf=2
ad=1.16
as=2.32
pd=8.58
ps=17.16
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -900 -120 0 0 {name=l42 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -900 -90 0 0 {name=l43 sig_type=std_logic lab=TAILB}
C {sky130_fd_pr/nfet_01v8.sym} -1360 10 0 0 {name=MTAILA
L=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1340 -20 0 1 {name=l44 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} -1340 10 0 1 {name=l45 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1340 40 0 1 {name=l46 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 10 0 1 {name=MTAILB
L=1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -1020 -20 0 0 {name=l47 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} -1020 10 0 0 {name=l48 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -1020 40 0 0 {name=l49 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -980 10 0 1 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -90 0 0 {name=l51 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 -90 0 1 {name=l52 sig_type=std_logic lab=Q}
T {290 fF to AVDD holds the output
when the latch resets above it} -860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -330 0 0 {name=CHOLDP
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
C {lab_pin.sym} -880 -360 0 1 {name=l90 sig_type=std_logic lab=OP}
C {lab_pin.sym} -880 -300 0 1 {name=l91 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -330 0 0 {name=CHOLDN
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
C {lab_pin.sym} -1300 -360 0 1 {name=l92 sig_type=std_logic lab=ON}
C {lab_pin.sym} -1300 -300 0 1 {name=l93 sig_type=std_logic lab=AVDD}
