v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dwaio} 20 -560 0 0 0.6 0.6 {}
T {non-inverting buffers on DVDD between the analog nets and the DWA bridges} 20 -510 0 0 0.3 0.3 {}
T {toward the DWA logic} 60 -460 0 0 0.4 0.4 {}
T {toward the DWA logic} 60 40 0 0 0.4 0.4 {}
T {toward the output pins} 1800 40 0 0 0.4 0.4 {}
T {minimum load
on the phase net} 100 -380 0 0 0.2 0.2 {}
T {drives one
bridge input} 280 -380 0 0 0.2 0.2 {}
T {minimum
input load} 660 -380 0 0 0.2 0.2 {}
T {drives one
bridge input} 840 -380 0 0 0.2 0.2 {}
T {minimum
input load} 1220 -380 0 0 0.2 0.2 {}
T {drives one
bridge input} 1400 -380 0 0 0.2 0.2 {}
T {minimum
input load} 440 80 0 0 0.2 0.2 {}
T {drives one
bridge input} 1000 80 0 0 0.2 0.2 {}
T {fanout 5 into
the pad driver} 2020 80 0 0 0.2 0.2 {}
T {1 pF pad in
about 2 ns} 2380 80 0 0 0.2 0.2 {}
T {route to the
pin, 20 fF} 2560 380 0 0 0.2 0.2 {}
N 20 -320 180 -320 {lab=DVDD}
N 180 -320 200 -320 {lab=DVDD}
N 200 -320 340 -320 {lab=DVDD}
N 340 -320 360 -320 {lab=DVDD}
N 360 -320 740 -320 {lab=DVDD}
N 740 -320 760 -320 {lab=DVDD}
N 760 -320 900 -320 {lab=DVDD}
N 900 -320 920 -320 {lab=DVDD}
N 920 -320 1300 -320 {lab=DVDD}
N 1300 -320 1320 -320 {lab=DVDD}
N 1320 -320 1460 -320 {lab=DVDD}
N 1460 -320 1480 -320 {lab=DVDD}
N 20 0 180 0 {lab=DVSS}
N 180 0 200 0 {lab=DVSS}
N 200 0 340 0 {lab=DVSS}
N 340 0 360 0 {lab=DVSS}
N 360 0 740 0 {lab=DVSS}
N 740 0 760 0 {lab=DVSS}
N 760 0 900 0 {lab=DVSS}
N 900 0 920 0 {lab=DVSS}
N 920 0 1300 0 {lab=DVSS}
N 1300 0 1320 0 {lab=DVSS}
N 1320 0 1460 0 {lab=DVSS}
N 1460 0 1480 0 {lab=DVSS}
N 180 -290 200 -290 {lab=DVDD}
N 200 -290 200 -320 {lab=DVDD}
N 340 -290 360 -290 {lab=DVDD}
N 360 -290 360 -320 {lab=DVDD}
N 740 -290 760 -290 {lab=DVDD}
N 760 -290 760 -320 {lab=DVDD}
N 900 -290 920 -290 {lab=DVDD}
N 920 -290 920 -320 {lab=DVDD}
N 1300 -290 1320 -290 {lab=DVDD}
N 1320 -290 1320 -320 {lab=DVDD}
N 1460 -290 1480 -290 {lab=DVDD}
N 1480 -290 1480 -320 {lab=DVDD}
N 180 -30 200 -30 {lab=DVSS}
N 200 -30 200 0 {lab=DVSS}
N 340 -30 360 -30 {lab=DVSS}
N 360 -30 360 0 {lab=DVSS}
N 740 -30 760 -30 {lab=DVSS}
N 760 -30 760 0 {lab=DVSS}
N 900 -30 920 -30 {lab=DVSS}
N 920 -30 920 0 {lab=DVSS}
N 1300 -30 1320 -30 {lab=DVSS}
N 1320 -30 1320 0 {lab=DVSS}
N 1460 -30 1480 -30 {lab=DVSS}
N 1480 -30 1480 0 {lab=DVSS}
N 80 -180 140 -180 {lab=P1}
N 140 -290 140 -180 {lab=P1}
N 140 -180 140 -30 {lab=P1}
N 180 -260 180 -180 {lab=p1_bar}
N 180 -180 180 -60 {lab=p1_bar}
N 180 -180 300 -180 {lab=p1_bar}
N 300 -290 300 -180 {lab=p1_bar}
N 300 -180 300 -30 {lab=p1_bar}
N 340 -260 340 -180 {lab=DCLK}
N 340 -180 340 -60 {lab=DCLK}
N 340 -180 400 -180 {lab=DCLK}
N 640 -180 700 -180 {lab=RST_N}
N 700 -290 700 -180 {lab=RST_N}
N 700 -180 700 -30 {lab=RST_N}
N 740 -260 740 -180 {lab=rst_n_bar}
N 740 -180 740 -60 {lab=rst_n_bar}
N 740 -180 860 -180 {lab=rst_n_bar}
N 860 -290 860 -180 {lab=rst_n_bar}
N 860 -180 860 -30 {lab=rst_n_bar}
N 900 -260 900 -180 {lab=DRST_N}
N 900 -180 900 -60 {lab=DRST_N}
N 900 -180 960 -180 {lab=DRST_N}
N 1200 -180 1260 -180 {lab=DWA_EN}
N 1260 -290 1260 -180 {lab=DWA_EN}
N 1260 -180 1260 -30 {lab=DWA_EN}
N 1300 -260 1300 -180 {lab=dwa_en_bar}
N 1300 -180 1300 -60 {lab=dwa_en_bar}
N 1300 -180 1420 -180 {lab=dwa_en_bar}
N 1420 -290 1420 -180 {lab=dwa_en_bar}
N 1420 -180 1420 -30 {lab=dwa_en_bar}
N 1460 -260 1460 -180 {lab=DEN}
N 1460 -180 1460 -60 {lab=DEN}
N 1460 -180 1520 -180 {lab=DEN}
N 20 120 500 120 {lab=DVDD}
N 500 120 520 120 {lab=DVDD}
N 520 120 1060 120 {lab=DVDD}
N 1060 120 1080 120 {lab=DVDD}
N 1080 120 2100 120 {lab=DVDD}
N 2100 120 2120 120 {lab=DVDD}
N 2120 120 2460 120 {lab=DVDD}
N 2460 120 2480 120 {lab=DVDD}
N 20 440 500 440 {lab=DVSS}
N 500 440 520 440 {lab=DVSS}
N 520 440 1060 440 {lab=DVSS}
N 1060 440 1080 440 {lab=DVSS}
N 1080 440 2100 440 {lab=DVSS}
N 2100 440 2120 440 {lab=DVSS}
N 2120 440 2460 440 {lab=DVSS}
N 2460 440 2480 440 {lab=DVSS}
N 2480 440 2540 440 {lab=DVSS}
N 500 150 520 150 {lab=DVDD}
N 520 150 520 120 {lab=DVDD}
N 1060 150 1080 150 {lab=DVDD}
N 1080 150 1080 120 {lab=DVDD}
N 2100 150 2120 150 {lab=DVDD}
N 2120 150 2120 120 {lab=DVDD}
N 2460 150 2480 150 {lab=DVDD}
N 2480 150 2480 120 {lab=DVDD}
N 500 410 520 410 {lab=DVSS}
N 520 410 520 440 {lab=DVSS}
N 1060 410 1080 410 {lab=DVSS}
N 1080 410 1080 440 {lab=DVSS}
N 2100 410 2120 410 {lab=DVSS}
N 2120 410 2120 440 {lab=DVSS}
N 2460 410 2480 410 {lab=DVSS}
N 2480 410 2480 440 {lab=DVSS}
N 400 260 460 260 {bus=true lab=TH7,TH6,TH5,TH4,TH3,TH2,TH1,TH0}
N 460 150 460 260 {bus=true lab=TH7,TH6,TH5,TH4,TH3,TH2,TH1,TH0}
N 460 260 460 410 {bus=true lab=TH7,TH6,TH5,TH4,TH3,TH2,TH1,TH0}
N 500 180 500 260 {bus=true lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
N 500 260 500 380 {bus=true lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
N 500 260 1020 260 {bus=true lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
N 1020 150 1020 260 {bus=true lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
N 1020 260 1020 410 {bus=true lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
N 1060 180 1060 260 {bus=true lab=DTH7,DTH6,DTH5,DTH4,DTH3,DTH2,DTH1,DTH0}
N 1060 260 1060 380 {bus=true lab=DTH7,DTH6,DTH5,DTH4,DTH3,DTH2,DTH1,DTH0}
N 1060 260 1120 260 {bus=true lab=DTH7,DTH6,DTH5,DTH4,DTH3,DTH2,DTH1,DTH0}
N 2000 260 2060 260 {bus=true lab=DQ3,DQ2,DQ1,DQ0}
N 2060 150 2060 260 {bus=true lab=DQ3,DQ2,DQ1,DQ0}
N 2060 260 2060 410 {bus=true lab=DQ3,DQ2,DQ1,DQ0}
N 2100 180 2100 260 {bus=true lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
N 2100 260 2100 380 {bus=true lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
N 2100 260 2420 260 {bus=true lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
N 2420 150 2420 260 {bus=true lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
N 2420 260 2420 410 {bus=true lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
N 2460 180 2460 260 {bus=true lab=DOUT3,DOUT2,DOUT1,DOUT0}
N 2460 260 2460 380 {bus=true lab=DOUT3,DOUT2,DOUT1,DOUT0}
N 2460 260 2540 260 {bus=true lab=DOUT3,DOUT2,DOUT1,DOUT0}
N 2540 260 2600 260 {bus=true lab=DOUT3,DOUT2,DOUT1,DOUT0}
N 2540 260 2540 290 {bus=true lab=DOUT3,DOUT2,DOUT1,DOUT0}
N 2540 350 2540 440 {lab=DVSS}
C {ipin.sym} 80 -180 0 0 {name=p1 lab=P1}
C {ipin.sym} 640 -180 0 0 {name=p2 lab=RST_N}
C {ipin.sym} 1200 -180 0 0 {name=p3 lab=DWA_EN}
C {ipin.sym} 40 190 0 0 {name=p4 lab=TH0}
C {ipin.sym} 40 210 0 0 {name=p5 lab=TH1}
C {ipin.sym} 40 230 0 0 {name=p6 lab=TH2}
C {ipin.sym} 40 250 0 0 {name=p7 lab=TH3}
C {ipin.sym} 40 270 0 0 {name=p8 lab=TH4}
C {ipin.sym} 40 290 0 0 {name=p9 lab=TH5}
C {ipin.sym} 40 310 0 0 {name=p10 lab=TH6}
C {ipin.sym} 40 330 0 0 {name=p11 lab=TH7}
C {ipin.sym} 1800 230 0 0 {name=p12 lab=DQ0}
C {ipin.sym} 1800 250 0 0 {name=p13 lab=DQ1}
C {ipin.sym} 1800 270 0 0 {name=p14 lab=DQ2}
C {ipin.sym} 1800 290 0 0 {name=p15 lab=DQ3}
C {opin.sym} 400 -180 0 0 {name=p16 lab=DCLK}
C {opin.sym} 960 -180 0 0 {name=p17 lab=DRST_N}
C {opin.sym} 1520 -180 0 0 {name=p18 lab=DEN}
C {opin.sym} 1580 190 0 0 {name=p19 lab=DTH0}
C {opin.sym} 1580 210 0 0 {name=p20 lab=DTH1}
C {opin.sym} 1580 230 0 0 {name=p21 lab=DTH2}
C {opin.sym} 1580 250 0 0 {name=p22 lab=DTH3}
C {opin.sym} 1580 270 0 0 {name=p23 lab=DTH4}
C {opin.sym} 1580 290 0 0 {name=p24 lab=DTH5}
C {opin.sym} 1580 310 0 0 {name=p25 lab=DTH6}
C {opin.sym} 1580 330 0 0 {name=p26 lab=DTH7}
C {opin.sym} 2880 230 0 0 {name=p27 lab=DOUT0}
C {opin.sym} 2880 250 0 0 {name=p28 lab=DOUT1}
C {opin.sym} 2880 270 0 0 {name=p29 lab=DOUT2}
C {opin.sym} 2880 290 0 0 {name=p30 lab=DOUT3}
C {iopin.sym} 20 -320 0 1 {name=p31 lab=DVDD}
C {iopin.sym} 20 0 0 1 {name=p32 lab=DVSS}
C {lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 20 440 0 0 {name=l2 sig_type=std_logic lab=DVSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -290 0 0 {name=in_p1p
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -30 0 0 {name=in_p1n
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
C {lab_wire.sym} 290 -180 0 0 {name=l3 sig_type=std_logic lab=p1_bar}
C {sky130_fd_pr/pfet_01v8.sym} 320 -290 0 0 {name=out_p1p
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -30 0 0 {name=out_p1n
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -290 0 0 {name=in_rst_np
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -30 0 0 {name=in_rst_nn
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
C {lab_wire.sym} 850 -180 0 0 {name=l4 sig_type=std_logic lab=rst_n_bar}
C {sky130_fd_pr/pfet_01v8.sym} 880 -290 0 0 {name=out_rst_np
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -30 0 0 {name=out_rst_nn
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -290 0 0 {name=in_dwa_enp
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 -30 0 0 {name=in_dwa_enn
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
C {lab_wire.sym} 1410 -180 0 0 {name=l5 sig_type=std_logic lab=dwa_en_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -290 0 0 {name=out_dwa_enp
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 -30 0 0 {name=out_dwa_enn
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
C {lab_pin.sym} 400 260 0 0 {name=l6 sig_type=std_logic lab=TH7,TH6,TH5,TH4,TH3,TH2,TH1,TH0}
C {sky130_fd_pr/pfet_01v8.sym} 480 150 0 0 {name=in_thp[7:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 480 410 0 0 {name=in_thn[7:0]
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
C {lab_wire.sym} 1010 260 0 0 {name=l7 sig_type=std_logic lab=th7_bar,th6_bar,th5_bar,th4_bar,th3_bar,th2_bar,th1_bar,th0_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1040 150 0 0 {name=out_thp[7:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 410 0 0 {name=out_thn[7:0]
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
C {lab_pin.sym} 1120 260 0 1 {name=l8 sig_type=std_logic lab=DTH7,DTH6,DTH5,DTH4,DTH3,DTH2,DTH1,DTH0}
C {lab_pin.sym} 2000 260 0 0 {name=l9 sig_type=std_logic lab=DQ3,DQ2,DQ1,DQ0}
C {sky130_fd_pr/pfet_01v8.sym} 2080 150 0 0 {name=in_dqp[3:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 410 0 0 {name=in_dqn[3:0]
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
model=nfet_01v8
spiceprefix=X}
C {lab_wire.sym} 2410 260 0 0 {name=l10 sig_type=std_logic lab=dq3_bar,dq2_bar,dq1_bar,dq0_bar}
C {sky130_fd_pr/pfet_01v8.sym} 2440 150 0 0 {name=out_dqp[3:0]
L=0.15
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 410 0 0 {name=out_dqn[3:0]
L=0.15
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {capa.sym} 2540 320 0 0 {name=cdout[3:0]
m=1
value=20f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2600 260 0 1 {name=l11 sig_type=std_logic lab=DOUT3,DOUT2,DOUT1,DOUT0}
