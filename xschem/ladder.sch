v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: 32 res_high_po units from VREFN to VREFP, decoupled taps} -300 -1380 0 0 0.4 0.4 {}
T {1.5 kOhm a unit, 16.5 uA through the string} 15 165 0 0 0.2 0.2 {}
T {1.0 pF at the low cap corner. The comparator
reference pairs kick the taps at the strobe,
1 pF holds that to a few mV and still
settles in the reset phase.} 380 320 0 0 0.2 0.2 {}
T {T2 and T4 feed the trim, away from the thresholds.} 380 400 0 0 0.2 0.2 {}
N 0 -1070 300 -1070 {lab=T23}
N 0 -1010 0 -990 {lab=T22}
N 0 -930 0 -910 {lab=T21}
N 0 -920 300 -920 {lab=T21}
N 0 -850 0 -830 {lab=T20}
N 0 -770 0 -750 {lab=T19}
N 0 -760 300 -760 {lab=T19}
N 0 -690 0 -670 {lab=T18}
N 0 -610 0 -590 {lab=T17}
N 0 -600 300 -600 {lab=T17}
N 0 -530 0 -510 {lab=T16}
N 0 -450 0 -430 {lab=T15}
N 0 -440 300 -440 {lab=T15}
N 0 -370 0 -350 {lab=T14}
N 0 -290 0 -270 {lab=T13}
N 0 -280 300 -280 {lab=T13}
N 0 -210 0 -190 {lab=T12}
N 0 -130 0 -110 {lab=T11}
N 0 -120 300 -120 {lab=T11}
N 0 -50 0 -30 {lab=T10}
N 0 30 300 30 {lab=T9}
N -60 300 500 300 {lab=AVSS}
C {ipin.sym} -60 -1250 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -60 220 0 0 {name=p2 lab=VREFN}
C {opin.sym} 300 30 0 0 {name=p3 lab=T9}
C {opin.sym} 300 -120 0 0 {name=p4 lab=T11}
C {opin.sym} 300 -280 0 0 {name=p5 lab=T13}
C {opin.sym} 300 -440 0 0 {name=p7 lab=T15}
C {opin.sym} 300 -600 0 0 {name=p9 lab=T17}
C {opin.sym} 300 -760 0 0 {name=p11 lab=T19}
C {opin.sym} 300 -920 0 0 {name=p12 lab=T21}
C {opin.sym} 300 -1070 0 0 {name=p13 lab=T23}
C {opin.sym} 300 110 0 0 {name=p15 lab=T4}
C {opin.sym} 300 190 0 0 {name=p16 lab=T2}
C {iopin.sym} -60 300 0 1 {name=p14 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1160 0 0 {name=R[32:24]
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -1190 0 0 {name=l1 sig_type=std_logic lab=VREFP,T31,T30,T29,T28,T27,T26,T25,T24}
C {lab_pin.sym} 0 -1130 0 0 {name=l2 sig_type=std_logic lab=T31,T30,T29,T28,T27,T26,T25,T24,T23}
C {lab_pin.sym} -20 -1160 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1040 0 0 {name=R23
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -1040 0 0 {name=l4 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 0 -1000 0 1 {name=l5 sig_type=std_logic lab=T22}
C {sky130_fd_pr/res_high_po.sym} 0 -960 0 0 {name=R22
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -960 0 0 {name=l6 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -880 0 0 {name=R21
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -880 0 0 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 0 -840 0 1 {name=l8 sig_type=std_logic lab=T20}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R20
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -800 0 0 {name=l9 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -720 0 0 {name=R19
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -720 0 0 {name=l10 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=R18
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -640 0 0 {name=l11 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R17
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -560 0 0 {name=l12 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R16
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -480 0 0 {name=l13 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R15
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -400 0 0 {name=l14 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R14
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -320 0 0 {name=l15 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R13
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -240 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 0 -200 0 1 {name=l17 sig_type=std_logic lab=T12}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R12
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -160 0 0 {name=l18 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R11
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 -80 0 0 {name=l19 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 0 -40 0 1 {name=l20 sig_type=std_logic lab=T10}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R10
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R[9:1]
W=1.41
L=5.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l22 sig_type=std_logic lab=T9,T8,T7,T6,T5,T4,T3,T2,T1}
C {lab_pin.sym} 0 150 0 0 {name=l23 sig_type=std_logic lab=T8,T7,T6,T5,T4,T3,T2,T1,VREFN}
C {lab_pin.sym} -20 120 0 0 {name=l24 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 270 0 0 {name=C23,C21,C19,C17,C15,C13,C11,C9,C4,C2
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l25 sig_type=std_logic lab=T23,T21,T19,T17,T15,T13,T11,T9,T4,T2}
