v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen} -1620 -560 0 0 0.6 0.6 {}
T {two-phase non-overlapping clock generator, cross-coupled NAND gates with RC delays and drivers} -1620 -510 0 0 0.3 0.3 {}
T {phase 1} -800 -460 0 0 0.4 0.4 {}
T {phase 2} 700 -460 0 0 0.4 0.4 {}
T {delayed copy for the bottom-plate switches} -1100 30 0 0 0.3 0.3 {}
T {delayed copy for the bottom-plate switches} 500 30 0 0 0.3 0.3 {}
T {clock input buffer} -100 30 0 0 0.3 0.3 {}
T {P2DB holds P1 off
until P2D has fallen} -380 -380 0 0 0.2 0.2 {}
T {P1DB holds P2 off
until P1D has fallen} 220 -380 0 0 0.2 0.2 {}
T {gap RC, 54 kOhm
and about 100 fF} -580 -380 0 0 0.2 0.2 {}
T {gap RC, 54 kOhm
and about 100 fF} 420 -380 0 0 0.2 0.2 {}
T {squares the
RC edge} -700 -380 0 0 0.2 0.2 {}
T {squares the
RC edge} 600 -380 0 0 0.2 0.2 {}
T {predriver,
fanout 3} -860 -380 0 0 0.2 0.2 {}
T {predriver,
fanout 3} 760 -380 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} -1020 -380 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} 920 -380 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} -1480 -380 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} 1380 -380 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} -1100 -250 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} 1000 -250 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} -1580 -250 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} 1460 -250 0 0 0.2 0.2 {}
T {lag RC, 52 kOhm
and about 105 fF} -580 70 0 0 0.2 0.2 {}
T {lag RC, 52 kOhm
and about 105 fF} 420 70 0 0 0.2 0.2 {}
T {squares the
RC edge} -700 70 0 0 0.2 0.2 {}
T {squares the
RC edge} 600 70 0 0 0.2 0.2 {}
T {predriver,
fanout 3} -860 70 0 0 0.2 0.2 {}
T {predriver,
fanout 3} 760 70 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} -1020 70 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} 920 70 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} -1480 70 0 0 0.2 0.2 {}
T {0.4 pF in
about 2 ns} 1380 70 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} -1100 190 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} 1000 190 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} -1580 190 0 0 0.2 0.2 {}
T {phase net across
the core, 50 fF} 1460 190 0 0 0.2 0.2 {}
N -1620 -320 -1460 -320 {lab=AVDD}
N -1460 -320 -1440 -320 {lab=AVDD}
N -1440 -320 -1000 -320 {lab=AVDD}
N -1000 -320 -980 -320 {lab=AVDD}
N -980 -320 -840 -320 {lab=AVDD}
N -840 -320 -820 -320 {lab=AVDD}
N -820 -320 -680 -320 {lab=AVDD}
N -680 -320 -660 -320 {lab=AVDD}
N -660 -320 -380 -320 {lab=AVDD}
N -380 -320 -360 -320 {lab=AVDD}
N -360 -320 -240 -320 {lab=AVDD}
N -240 -320 -220 -320 {lab=AVDD}
N -220 -320 220 -320 {lab=AVDD}
N 220 -320 240 -320 {lab=AVDD}
N 240 -320 360 -320 {lab=AVDD}
N 360 -320 380 -320 {lab=AVDD}
N 380 -320 660 -320 {lab=AVDD}
N 660 -320 680 -320 {lab=AVDD}
N 680 -320 820 -320 {lab=AVDD}
N 820 -320 840 -320 {lab=AVDD}
N 840 -320 980 -320 {lab=AVDD}
N 980 -320 1000 -320 {lab=AVDD}
N 1000 -320 1440 -320 {lab=AVDD}
N 1440 -320 1460 -320 {lab=AVDD}
N -1620 0 -1500 0 {lab=AVSS}
N -1500 0 -1460 0 {lab=AVSS}
N -1460 0 -1440 0 {lab=AVSS}
N -1440 0 -1040 0 {lab=AVSS}
N -1040 0 -1000 0 {lab=AVSS}
N -1000 0 -980 0 {lab=AVSS}
N -980 0 -840 0 {lab=AVSS}
N -840 0 -820 0 {lab=AVSS}
N -820 0 -680 0 {lab=AVSS}
N -680 0 -660 0 {lab=AVSS}
N -660 0 -540 0 {lab=AVSS}
N -540 0 -460 0 {lab=AVSS}
N -460 0 -240 0 {lab=AVSS}
N -240 0 -220 0 {lab=AVSS}
N -220 0 220 0 {lab=AVSS}
N 220 0 240 0 {lab=AVSS}
N 240 0 460 0 {lab=AVSS}
N 460 0 540 0 {lab=AVSS}
N 540 0 660 0 {lab=AVSS}
N 660 0 680 0 {lab=AVSS}
N 680 0 820 0 {lab=AVSS}
N 820 0 840 0 {lab=AVSS}
N 840 0 980 0 {lab=AVSS}
N 980 0 1000 0 {lab=AVSS}
N 1000 0 1040 0 {lab=AVSS}
N 1040 0 1440 0 {lab=AVSS}
N 1440 0 1460 0 {lab=AVSS}
N 1460 0 1500 0 {lab=AVSS}
N -1620 120 -1460 120 {lab=AVDD}
N -1460 120 -1440 120 {lab=AVDD}
N -1440 120 -1000 120 {lab=AVDD}
N -1000 120 -980 120 {lab=AVDD}
N -980 120 -840 120 {lab=AVDD}
N -840 120 -820 120 {lab=AVDD}
N -820 120 -680 120 {lab=AVDD}
N -680 120 -660 120 {lab=AVDD}
N -660 120 -60 120 {lab=AVDD}
N -60 120 -40 120 {lab=AVDD}
N -40 120 100 120 {lab=AVDD}
N 100 120 120 120 {lab=AVDD}
N 120 120 660 120 {lab=AVDD}
N 660 120 680 120 {lab=AVDD}
N 680 120 820 120 {lab=AVDD}
N 820 120 840 120 {lab=AVDD}
N 840 120 980 120 {lab=AVDD}
N 980 120 1000 120 {lab=AVDD}
N 1000 120 1440 120 {lab=AVDD}
N 1440 120 1460 120 {lab=AVDD}
N -1620 440 -1500 440 {lab=AVSS}
N -1500 440 -1460 440 {lab=AVSS}
N -1460 440 -1440 440 {lab=AVSS}
N -1440 440 -1040 440 {lab=AVSS}
N -1040 440 -1000 440 {lab=AVSS}
N -1000 440 -980 440 {lab=AVSS}
N -980 440 -840 440 {lab=AVSS}
N -840 440 -820 440 {lab=AVSS}
N -820 440 -680 440 {lab=AVSS}
N -680 440 -660 440 {lab=AVSS}
N -660 440 -540 440 {lab=AVSS}
N -540 440 -460 440 {lab=AVSS}
N -460 440 -60 440 {lab=AVSS}
N -60 440 -40 440 {lab=AVSS}
N -40 440 100 440 {lab=AVSS}
N 100 440 120 440 {lab=AVSS}
N 120 440 460 440 {lab=AVSS}
N 460 440 540 440 {lab=AVSS}
N 540 440 660 440 {lab=AVSS}
N 660 440 680 440 {lab=AVSS}
N 680 440 820 440 {lab=AVSS}
N 820 440 840 440 {lab=AVSS}
N 840 440 980 440 {lab=AVSS}
N 980 440 1000 440 {lab=AVSS}
N 1000 440 1040 440 {lab=AVSS}
N 1040 440 1440 440 {lab=AVSS}
N 1440 440 1460 440 {lab=AVSS}
N 1460 440 1500 440 {lab=AVSS}
N -60 150 -40 150 {lab=AVDD}
N -40 150 -40 120 {lab=AVDD}
N 100 150 120 150 {lab=AVDD}
N 120 150 120 120 {lab=AVDD}
N -60 410 -40 410 {lab=AVSS}
N -40 410 -40 440 {lab=AVSS}
N 100 410 120 410 {lab=AVSS}
N 120 410 120 440 {lab=AVSS}
N -140 260 -100 260 {lab=CLK}
N -100 150 -100 260 {lab=CLK}
N -100 260 -100 410 {lab=CLK}
N -60 180 -60 260 {lab=clock_bar}
N -60 260 -60 380 {lab=clock_bar}
N -60 260 60 260 {lab=clock_bar}
N 60 150 60 260 {lab=clock_bar}
N 60 260 60 410 {lab=clock_bar}
N 100 180 100 260 {lab=clock_true}
N 100 260 100 380 {lab=clock_true}
N 100 260 140 260 {lab=clock_true}
N 220 -290 240 -290 {lab=AVDD}
N 240 -290 240 -320 {lab=AVDD}
N 380 -290 360 -290 {lab=AVDD}
N 360 -290 360 -320 {lab=AVDD}
N 220 -30 240 -30 {lab=AVSS}
N 240 -30 240 0 {lab=AVSS}
N 220 -120 260 -120 {lab=AVSS}
N 220 -260 380 -260 {lab=p2_request}
N 220 -260 220 -180 {lab=p2_request}
N 220 -180 220 -150 {lab=p2_request}
N 220 -180 430 -180 {lab=p2_request}
N 140 -180 180 -180 {lab=clock_bar}
N 180 -290 180 -180 {lab=clock_bar}
N 180 -180 180 -120 {lab=clock_bar}
N 220 -90 220 -60 {lab=p2_gate_mid}
N 460 -160 460 0 {lab=AVSS}
N 490 -180 540 -180 {lab=p2_slow}
N 540 -180 540 -150 {lab=p2_slow}
N 540 -180 620 -180 {lab=p2_slow}
N 540 -90 540 0 {lab=AVSS}
N 620 -290 620 -180 {lab=p2_slow}
N 620 -180 620 -30 {lab=p2_slow}
N 660 -260 660 -180 {lab=p2_logic}
N 660 -180 660 -60 {lab=p2_logic}
N 660 -180 780 -180 {lab=p2_logic}
N 660 -290 680 -290 {lab=AVDD}
N 680 -290 680 -320 {lab=AVDD}
N 660 -30 680 -30 {lab=AVSS}
N 680 -30 680 0 {lab=AVSS}
N 780 -290 780 -180 {lab=p2_logic}
N 780 -180 780 -30 {lab=p2_logic}
N 820 -260 820 -180 {lab=p2_early}
N 820 -180 820 -60 {lab=p2_early}
N 820 -180 940 -180 {lab=p2_early}
N 820 -290 840 -290 {lab=AVDD}
N 840 -290 840 -320 {lab=AVDD}
N 820 -30 840 -30 {lab=AVSS}
N 840 -30 840 0 {lab=AVSS}
N 940 -290 940 -180 {lab=p2_early}
N 940 -180 940 -30 {lab=p2_early}
N 980 -260 980 -180 {lab=P2}
N 980 -180 980 -60 {lab=P2}
N 980 -180 1040 -180 {lab=P2}
N 1040 -180 1080 -180 {lab=P2}
N 1040 -180 1040 -150 {lab=P2}
N 1040 -90 1040 0 {lab=AVSS}
N 980 -290 1000 -290 {lab=AVDD}
N 1000 -290 1000 -320 {lab=AVDD}
N 980 -30 1000 -30 {lab=AVSS}
N 1000 -30 1000 0 {lab=AVSS}
N 1320 -180 1400 -180 {lab=p2_logic}
N 1400 -290 1400 -180 {lab=p2_logic}
N 1400 -180 1400 -30 {lab=p2_logic}
N 1440 -260 1440 -180 {lab=P2B}
N 1440 -180 1440 -60 {lab=P2B}
N 1440 -180 1500 -180 {lab=P2B}
N 1500 -180 1540 -180 {lab=P2B}
N 1500 -180 1500 -150 {lab=P2B}
N 1500 -90 1500 0 {lab=AVSS}
N 1440 -290 1460 -290 {lab=AVDD}
N 1460 -290 1460 -320 {lab=AVDD}
N 1440 -30 1460 -30 {lab=AVSS}
N 1460 -30 1460 0 {lab=AVSS}
N 360 260 430 260 {lab=p2_logic}
N 460 280 460 440 {lab=AVSS}
N 490 260 540 260 {lab=p2_late}
N 540 260 540 290 {lab=p2_late}
N 540 260 620 260 {lab=p2_late}
N 540 350 540 440 {lab=AVSS}
N 620 150 620 260 {lab=p2_late}
N 620 260 620 410 {lab=p2_late}
N 660 180 660 260 {lab=p2_late_bar}
N 660 260 660 380 {lab=p2_late_bar}
N 660 260 780 260 {lab=p2_late_bar}
N 660 150 680 150 {lab=AVDD}
N 680 150 680 120 {lab=AVDD}
N 660 410 680 410 {lab=AVSS}
N 680 410 680 440 {lab=AVSS}
N 780 150 780 260 {lab=p2_late_bar}
N 780 260 780 410 {lab=p2_late_bar}
N 820 180 820 260 {lab=p2_late_logic}
N 820 260 820 380 {lab=p2_late_logic}
N 820 260 940 260 {lab=p2_late_logic}
N 820 150 840 150 {lab=AVDD}
N 840 150 840 120 {lab=AVDD}
N 820 410 840 410 {lab=AVSS}
N 840 410 840 440 {lab=AVSS}
N 940 150 940 260 {lab=p2_late_logic}
N 940 260 940 410 {lab=p2_late_logic}
N 980 180 980 260 {lab=P2DB}
N 980 260 980 380 {lab=P2DB}
N 980 260 1040 260 {lab=P2DB}
N 1040 260 1080 260 {lab=P2DB}
N 1040 260 1040 290 {lab=P2DB}
N 1040 350 1040 440 {lab=AVSS}
N 980 150 1000 150 {lab=AVDD}
N 1000 150 1000 120 {lab=AVDD}
N 980 410 1000 410 {lab=AVSS}
N 1000 410 1000 440 {lab=AVSS}
N 1320 260 1400 260 {lab=p2_late_bar}
N 1400 150 1400 260 {lab=p2_late_bar}
N 1400 260 1400 410 {lab=p2_late_bar}
N 1440 180 1440 260 {lab=P2D}
N 1440 260 1440 380 {lab=P2D}
N 1440 260 1500 260 {lab=P2D}
N 1500 260 1540 260 {lab=P2D}
N 1500 260 1500 290 {lab=P2D}
N 1500 350 1500 440 {lab=AVSS}
N 1440 150 1460 150 {lab=AVDD}
N 1460 150 1460 120 {lab=AVDD}
N 1440 410 1460 410 {lab=AVSS}
N 1460 410 1460 440 {lab=AVSS}
N -220 -290 -240 -290 {lab=AVDD}
N -240 -290 -240 -320 {lab=AVDD}
N -380 -290 -360 -290 {lab=AVDD}
N -360 -290 -360 -320 {lab=AVDD}
N -220 -30 -240 -30 {lab=AVSS}
N -240 -30 -240 0 {lab=AVSS}
N -220 -120 -260 -120 {lab=AVSS}
N -220 -260 -380 -260 {lab=p1_request}
N -220 -260 -220 -180 {lab=p1_request}
N -220 -180 -220 -150 {lab=p1_request}
N -220 -180 -430 -180 {lab=p1_request}
N -140 -180 -180 -180 {lab=clock_true}
N -180 -290 -180 -180 {lab=clock_true}
N -180 -180 -180 -120 {lab=clock_true}
N -220 -90 -220 -60 {lab=p1_gate_mid}
N -460 -160 -460 0 {lab=AVSS}
N -490 -180 -540 -180 {lab=p1_slow}
N -540 -180 -540 -150 {lab=p1_slow}
N -540 -180 -620 -180 {lab=p1_slow}
N -540 -90 -540 0 {lab=AVSS}
N -620 -290 -620 -180 {lab=p1_slow}
N -620 -180 -620 -30 {lab=p1_slow}
N -660 -260 -660 -180 {lab=p1_logic}
N -660 -180 -660 -60 {lab=p1_logic}
N -660 -180 -780 -180 {lab=p1_logic}
N -660 -290 -680 -290 {lab=AVDD}
N -680 -290 -680 -320 {lab=AVDD}
N -660 -30 -680 -30 {lab=AVSS}
N -680 -30 -680 0 {lab=AVSS}
N -780 -290 -780 -180 {lab=p1_logic}
N -780 -180 -780 -30 {lab=p1_logic}
N -820 -260 -820 -180 {lab=p1_early}
N -820 -180 -820 -60 {lab=p1_early}
N -820 -180 -940 -180 {lab=p1_early}
N -820 -290 -840 -290 {lab=AVDD}
N -840 -290 -840 -320 {lab=AVDD}
N -820 -30 -840 -30 {lab=AVSS}
N -840 -30 -840 0 {lab=AVSS}
N -940 -290 -940 -180 {lab=p1_early}
N -940 -180 -940 -30 {lab=p1_early}
N -980 -260 -980 -180 {lab=P1}
N -980 -180 -980 -60 {lab=P1}
N -980 -180 -1040 -180 {lab=P1}
N -1040 -180 -1080 -180 {lab=P1}
N -1040 -180 -1040 -150 {lab=P1}
N -1040 -90 -1040 0 {lab=AVSS}
N -980 -290 -1000 -290 {lab=AVDD}
N -1000 -290 -1000 -320 {lab=AVDD}
N -980 -30 -1000 -30 {lab=AVSS}
N -1000 -30 -1000 0 {lab=AVSS}
N -1320 -180 -1400 -180 {lab=p1_logic}
N -1400 -290 -1400 -180 {lab=p1_logic}
N -1400 -180 -1400 -30 {lab=p1_logic}
N -1440 -260 -1440 -180 {lab=P1B}
N -1440 -180 -1440 -60 {lab=P1B}
N -1440 -180 -1500 -180 {lab=P1B}
N -1500 -180 -1540 -180 {lab=P1B}
N -1500 -180 -1500 -150 {lab=P1B}
N -1500 -90 -1500 0 {lab=AVSS}
N -1440 -290 -1460 -290 {lab=AVDD}
N -1460 -290 -1460 -320 {lab=AVDD}
N -1440 -30 -1460 -30 {lab=AVSS}
N -1460 -30 -1460 0 {lab=AVSS}
N -360 260 -430 260 {lab=p1_logic}
N -460 280 -460 440 {lab=AVSS}
N -490 260 -540 260 {lab=p1_late}
N -540 260 -540 290 {lab=p1_late}
N -540 260 -620 260 {lab=p1_late}
N -540 350 -540 440 {lab=AVSS}
N -620 150 -620 260 {lab=p1_late}
N -620 260 -620 410 {lab=p1_late}
N -660 180 -660 260 {lab=p1_late_bar}
N -660 260 -660 380 {lab=p1_late_bar}
N -660 260 -780 260 {lab=p1_late_bar}
N -660 150 -680 150 {lab=AVDD}
N -680 150 -680 120 {lab=AVDD}
N -660 410 -680 410 {lab=AVSS}
N -680 410 -680 440 {lab=AVSS}
N -780 150 -780 260 {lab=p1_late_bar}
N -780 260 -780 410 {lab=p1_late_bar}
N -820 180 -820 260 {lab=p1_late_logic}
N -820 260 -820 380 {lab=p1_late_logic}
N -820 260 -940 260 {lab=p1_late_logic}
N -820 150 -840 150 {lab=AVDD}
N -840 150 -840 120 {lab=AVDD}
N -820 410 -840 410 {lab=AVSS}
N -840 410 -840 440 {lab=AVSS}
N -940 150 -940 260 {lab=p1_late_logic}
N -940 260 -940 410 {lab=p1_late_logic}
N -980 180 -980 260 {lab=P1DB}
N -980 260 -980 380 {lab=P1DB}
N -980 260 -1040 260 {lab=P1DB}
N -1040 260 -1080 260 {lab=P1DB}
N -1040 260 -1040 290 {lab=P1DB}
N -1040 350 -1040 440 {lab=AVSS}
N -980 150 -1000 150 {lab=AVDD}
N -1000 150 -1000 120 {lab=AVDD}
N -980 410 -1000 410 {lab=AVSS}
N -1000 410 -1000 440 {lab=AVSS}
N -1320 260 -1400 260 {lab=p1_late_bar}
N -1400 150 -1400 260 {lab=p1_late_bar}
N -1400 260 -1400 410 {lab=p1_late_bar}
N -1440 180 -1440 260 {lab=P1D}
N -1440 260 -1440 380 {lab=P1D}
N -1440 260 -1500 260 {lab=P1D}
N -1500 260 -1540 260 {lab=P1D}
N -1500 260 -1500 290 {lab=P1D}
N -1500 350 -1500 440 {lab=AVSS}
N -1440 150 -1460 150 {lab=AVDD}
N -1460 150 -1460 120 {lab=AVDD}
N -1440 410 -1460 410 {lab=AVSS}
N -1460 410 -1460 440 {lab=AVSS}
C {ipin.sym} -140 260 0 0 {name=p1 lab=CLK}
C {iopin.sym} -1080 -180 0 1 {name=p2 lab=P1}
C {iopin.sym} -1540 -180 0 1 {name=p3 lab=P1B}
C {iopin.sym} -1540 260 0 1 {name=p4 lab=P1D}
C {iopin.sym} -1080 260 0 1 {name=p5 lab=P1DB}
C {iopin.sym} 1080 -180 0 0 {name=p6 lab=P2}
C {iopin.sym} 1540 -180 0 0 {name=p7 lab=P2B}
C {iopin.sym} 1540 260 0 0 {name=p8 lab=P2D}
C {iopin.sym} 1080 260 0 0 {name=p9 lab=P2DB}
C {iopin.sym} -1620 -320 0 1 {name=p10 lab=AVDD}
C {iopin.sym} -1620 0 0 1 {name=p11 lab=AVSS}
C {lab_pin.sym} -1620 120 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1620 440 0 0 {name=l2 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 150 0 0 {name=clock_inp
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
C {sky130_fd_pr/nfet_01v8.sym} -80 410 0 0 {name=clock_inn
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
C {sky130_fd_pr/pfet_01v8.sym} 80 150 0 0 {name=clock_bufp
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
C {sky130_fd_pr/nfet_01v8.sym} 80 410 0 0 {name=clock_bufn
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
C {lab_wire.sym} 40 260 0 0 {name=l3 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 140 260 0 1 {name=l4 sig_type=std_logic lab=clock_true}
C {sky130_fd_pr/pfet_01v8.sym} 200 -290 0 0 {name=p2_gatepa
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -290 0 1 {name=p2_gatepb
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=p2_gatena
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -30 0 0 {name=p2_gatenb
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
C {lab_pin.sym} 140 -180 0 0 {name=l5 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 180 -30 0 0 {name=l6 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 420 -290 0 1 {name=l7 sig_type=std_logic lab=P1DB}
C {lab_pin.sym} 260 -120 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 220 -75 0 1 {name=l9 sig_type=std_logic lab=p2_gate_mid}
C {lab_wire.sym} 420 -180 0 0 {name=l10 sig_type=std_logic lab=p2_request}
C {sky130_fd_pr/res_high_po.sym} 460 -180 3 0 {name=p2_rgap
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -120 0 0 {name=p2_cgap
model=cap_mim_m3_1
W=6.9
L=6.9
MF=1
spiceprefix=X}
C {lab_wire.sym} 610 -180 0 0 {name=l11 sig_type=std_logic lab=p2_slow}
C {sky130_fd_pr/pfet_01v8.sym} 640 -290 0 0 {name=p2_sharpp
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -30 0 0 {name=p2_sharpn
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
C {lab_wire.sym} 770 -180 0 0 {name=l12 sig_type=std_logic lab=p2_logic}
C {sky130_fd_pr/pfet_01v8.sym} 800 -290 0 0 {name=p2_prep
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -30 0 0 {name=p2_pren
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
C {lab_wire.sym} 930 -180 0 0 {name=l13 sig_type=std_logic lab=p2_early}
C {sky130_fd_pr/pfet_01v8.sym} 960 -290 0 0 {name=p2_drvp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -30 0 0 {name=p2_drvn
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
C {capa.sym} 1040 -120 0 0 {name=cp2_wire_p2
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1320 -180 0 0 {name=l14 sig_type=std_logic lab=p2_logic}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -290 0 0 {name=p2_drvbp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -30 0 0 {name=p2_drvbn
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
C {capa.sym} 1500 -120 0 0 {name=cp2_wire_p2b
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} 360 260 0 0 {name=l15 sig_type=std_logic lab=p2_logic}
C {sky130_fd_pr/res_high_po.sym} 460 260 3 0 {name=p2_rlag
W=0.35
L=52
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 320 0 0 {name=p2_clag
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_wire.sym} 610 260 0 0 {name=l16 sig_type=std_logic lab=p2_late}
C {sky130_fd_pr/pfet_01v8.sym} 640 150 0 0 {name=p2_sharpdp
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
C {sky130_fd_pr/nfet_01v8.sym} 640 410 0 0 {name=p2_sharpdn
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
C {lab_wire.sym} 770 260 0 0 {name=l17 sig_type=std_logic lab=p2_late_bar}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=p2_predp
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
C {sky130_fd_pr/nfet_01v8.sym} 800 410 0 0 {name=p2_predn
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
C {lab_wire.sym} 930 260 0 0 {name=l18 sig_type=std_logic lab=p2_late_logic}
C {sky130_fd_pr/pfet_01v8.sym} 960 150 0 0 {name=p2_drvdbp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 410 0 0 {name=p2_drvdbn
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
C {capa.sym} 1040 320 0 0 {name=cp2_wire_p2db
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1320 260 0 0 {name=l19 sig_type=std_logic lab=p2_late_bar}
C {sky130_fd_pr/pfet_01v8.sym} 1420 150 0 0 {name=p2_drvdp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 410 0 0 {name=p2_drvdn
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
C {capa.sym} 1500 320 0 0 {name=cp2_wire_p2d
m=1
value=50f
footprint=1206
device="wire load"}
C {sky130_fd_pr/pfet_01v8.sym} -200 -290 0 1 {name=p1_gatepa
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
C {sky130_fd_pr/pfet_01v8.sym} -400 -290 0 0 {name=p1_gatepb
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 1 {name=p1_gatena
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -30 0 1 {name=p1_gatenb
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
C {lab_pin.sym} -140 -180 0 1 {name=l20 sig_type=std_logic lab=clock_true}
C {lab_pin.sym} -180 -30 0 1 {name=l21 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -420 -290 0 0 {name=l22 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} -260 -120 0 0 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} -220 -75 0 0 {name=l24 sig_type=std_logic lab=p1_gate_mid}
C {lab_wire.sym} -420 -180 0 1 {name=l25 sig_type=std_logic lab=p1_request}
C {sky130_fd_pr/res_high_po.sym} -460 -180 1 1 {name=p1_rgap
W=0.35
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 -120 0 1 {name=p1_cgap
model=cap_mim_m3_1
W=6.9
L=6.9
MF=1
spiceprefix=X}
C {lab_wire.sym} -610 -180 0 1 {name=l26 sig_type=std_logic lab=p1_slow}
C {sky130_fd_pr/pfet_01v8.sym} -640 -290 0 1 {name=p1_sharpp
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
C {sky130_fd_pr/nfet_01v8.sym} -640 -30 0 1 {name=p1_sharpn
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
C {lab_wire.sym} -770 -180 0 1 {name=l27 sig_type=std_logic lab=p1_logic}
C {sky130_fd_pr/pfet_01v8.sym} -800 -290 0 1 {name=p1_prep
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
C {sky130_fd_pr/nfet_01v8.sym} -800 -30 0 1 {name=p1_pren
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
C {lab_wire.sym} -930 -180 0 1 {name=l28 sig_type=std_logic lab=p1_early}
C {sky130_fd_pr/pfet_01v8.sym} -960 -290 0 1 {name=p1_drvp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -960 -30 0 1 {name=p1_drvn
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
C {capa.sym} -1040 -120 0 1 {name=cp1_wire_p1
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} -1320 -180 0 1 {name=l29 sig_type=std_logic lab=p1_logic}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -290 0 1 {name=p1_drvbp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -30 0 1 {name=p1_drvbn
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
C {capa.sym} -1500 -120 0 1 {name=cp1_wire_p1b
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} -360 260 0 1 {name=l30 sig_type=std_logic lab=p1_logic}
C {sky130_fd_pr/res_high_po.sym} -460 260 1 1 {name=p1_rlag
W=0.35
L=52
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 320 0 1 {name=p1_clag
model=cap_mim_m3_1
W=7
L=7
MF=1
spiceprefix=X}
C {lab_wire.sym} -610 260 0 1 {name=l31 sig_type=std_logic lab=p1_late}
C {sky130_fd_pr/pfet_01v8.sym} -640 150 0 1 {name=p1_sharpdp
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
C {sky130_fd_pr/nfet_01v8.sym} -640 410 0 1 {name=p1_sharpdn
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
C {lab_wire.sym} -770 260 0 1 {name=l32 sig_type=std_logic lab=p1_late_bar}
C {sky130_fd_pr/pfet_01v8.sym} -800 150 0 1 {name=p1_predp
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
C {sky130_fd_pr/nfet_01v8.sym} -800 410 0 1 {name=p1_predn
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
C {lab_wire.sym} -930 260 0 1 {name=l33 sig_type=std_logic lab=p1_late_logic}
C {sky130_fd_pr/pfet_01v8.sym} -960 150 0 1 {name=p1_drvdbp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -960 410 0 1 {name=p1_drvdbn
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
C {capa.sym} -1040 320 0 1 {name=cp1_wire_p1db
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} -1320 260 0 1 {name=l34 sig_type=std_logic lab=p1_late_bar}
C {sky130_fd_pr/pfet_01v8.sym} -1420 150 0 1 {name=p1_drvdp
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1420 410 0 1 {name=p1_drvdn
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
C {capa.sym} -1500 320 0 1 {name=cp1_wire_p1d
m=1
value=50f
footprint=1206
device="wire load"}
