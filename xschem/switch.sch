v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 3640 380 0 1 {name=p1 lab=in}
C {iopin.sym} 4710 200 0 0 {name=p2 lab=out}
C {ipin.sym} -60 0 0 0 {name=p3 lab=trk}
C {iopin.sym} -140 -620 0 1 {name=p4 lab=vdd}
C {iopin.sym} -140 720 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M2 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 120 -180 120 -210 {}
N 120 -210 120 -620 {}
N 120 -150 150 -150 {}
N 150 -150 150 -210 {}
N 150 -210 120 -210 {}
N 120 180 120 210 {}
N 120 210 120 720 {}
N 120 150 150 150 {}
N 150 150 150 210 {}
N 150 210 120 210 {}
N 120 -120 120 0 {}
N 120 0 120 120 {}
N 80 -150 60 -150 {}
N 60 -150 60 0 {}
N 60 0 60 150 {}
N 60 150 80 150 {}
N -60 0 60 0 {}
N 120 0 190 0 {}
C {lab_wire.sym} 190 0 0 0 {name=l1 sig_type=std_logic lab=hold}
T {small load
on trk} 135 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -150 0 0 {name=M4 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 150 0 0 {name=M3 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 290 -180 290 -210 {}
N 290 -210 290 -620 {}
N 290 -150 320 -150 {}
N 320 -150 320 -210 {}
N 320 -210 290 -210 {}
N 290 180 290 210 {}
N 290 210 290 720 {}
N 290 150 320 150 {}
N 320 150 320 210 {}
N 320 210 290 210 {}
N 290 -120 290 0 {}
N 290 0 290 120 {}
N 250 -150 230 -150 {}
N 230 -150 230 0 {}
N 230 0 230 150 {}
N 230 150 250 150 {}
N 190 0 230 0 {}
N 290 0 360 0 {}
C {lab_wire.sym} 360 0 0 0 {name=l2 sig_type=std_logic lab=track}
T {drives pass
enable} 305 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -150 0 0 {name=M6 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 150 0 0 {name=M5 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 460 -180 460 -210 {}
N 460 -210 460 -620 {}
N 460 -150 490 -150 {}
N 490 -150 490 -210 {}
N 490 -210 460 -210 {}
N 460 180 460 210 {}
N 460 210 460 720 {}
N 460 150 490 150 {}
N 490 150 490 210 {}
N 490 210 460 210 {}
N 460 -120 460 0 {}
N 460 0 460 120 {}
N 420 -150 400 -150 {}
N 400 -150 400 0 {}
N 400 0 400 150 {}
N 400 150 420 150 {}
N 360 0 400 0 {}
N 460 0 530 0 {}
C {lab_wire.sym} 530 0 0 0 {name=l3 sig_type=std_logic lab=hold_2}
T {delay stage
only} 475 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 -150 0 0 {name=M8 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 150 0 0 {name=M7 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 630 -180 630 -210 {}
N 630 -210 630 -620 {}
N 630 -150 660 -150 {}
N 660 -150 660 -210 {}
N 660 -210 630 -210 {}
N 630 180 630 210 {}
N 630 210 630 720 {}
N 630 150 660 150 {}
N 660 150 660 210 {}
N 660 210 630 210 {}
N 630 -120 630 0 {}
N 630 0 630 120 {}
N 590 -150 570 -150 {}
N 570 -150 570 0 {}
N 570 0 570 150 {}
N 570 150 590 150 {}
N 530 0 570 0 {}
N 630 0 700 0 {}
C {lab_wire.sym} 700 0 0 0 {name=l4 sig_type=std_logic lab=track_2}
T {delay stage
only} 645 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -150 0 0 {name=M10 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 0 {name=M9 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 800 -180 800 -210 {}
N 800 -210 800 -620 {}
N 800 -150 830 -150 {}
N 830 -150 830 -210 {}
N 830 -210 800 -210 {}
N 800 180 800 210 {}
N 800 210 800 720 {}
N 800 150 830 150 {}
N 830 150 830 210 {}
N 830 210 800 210 {}
N 800 -120 800 0 {}
N 800 0 800 120 {}
N 760 -150 740 -150 {}
N 740 -150 740 0 {}
N 740 0 740 150 {}
N 740 150 760 150 {}
N 700 0 740 0 {}
N 800 0 870 0 {}
C {lab_wire.sym} 870 0 0 0 {name=l5 sig_type=std_logic lab=hold_3}
T {drives dummy
enable} 815 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -150 0 0 {name=M12 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 150 0 0 {name=M11 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 970 -180 970 -210 {}
N 970 -210 970 -620 {}
N 970 -150 1000 -150 {}
N 1000 -150 1000 -210 {}
N 1000 -210 970 -210 {}
N 970 180 970 210 {}
N 970 210 970 720 {}
N 970 150 1000 150 {}
N 1000 150 1000 210 {}
N 1000 210 970 210 {}
N 970 -120 970 0 {}
N 970 0 970 120 {}
N 930 -150 910 -150 {}
N 910 -150 910 0 {}
N 910 0 910 150 {}
N 910 150 930 150 {}
N 870 0 910 0 {}
N 970 0 1040 0 {}
C {lab_wire.sym} 1040 0 0 0 {name=l6 sig_type=std_logic lab=track_3}
T {delay stage
only} 985 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=M22 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 0 {name=M21 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1140 -180 1140 -210 {}
N 1140 -210 1140 -620 {}
N 1140 -150 1170 -150 {}
N 1170 -150 1170 -210 {}
N 1170 -210 1140 -210 {}
N 1140 180 1140 210 {}
N 1140 210 1140 720 {}
N 1140 150 1170 150 {}
N 1170 150 1170 210 {}
N 1170 210 1140 210 {}
N 1140 -120 1140 0 {}
N 1140 0 1140 120 {}
N 1100 -150 1080 -150 {}
N 1080 -150 1080 0 {}
N 1080 0 1080 150 {}
N 1080 150 1100 150 {}
N 1040 0 1080 0 {}
N 1140 0 1210 0 {}
C {lab_wire.sym} 1210 0 0 0 {name=l7 sig_type=std_logic lab=hold_4}
T {delay stage
only} 1155 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 -150 0 0 {name=M24 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 150 0 0 {name=M23 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1310 -180 1310 -210 {}
N 1310 -210 1310 -620 {}
N 1310 -150 1340 -150 {}
N 1340 -150 1340 -210 {}
N 1340 -210 1310 -210 {}
N 1310 180 1310 210 {}
N 1310 210 1310 720 {}
N 1310 150 1340 150 {}
N 1340 150 1340 210 {}
N 1340 210 1310 210 {}
N 1310 -120 1310 0 {}
N 1310 0 1310 120 {}
N 1270 -150 1250 -150 {}
N 1250 -150 1250 0 {}
N 1250 0 1250 150 {}
N 1250 150 1270 150 {}
N 1210 0 1250 0 {}
N 1310 0 1380 0 {}
C {lab_wire.sym} 1380 0 0 0 {name=l8 sig_type=std_logic lab=track_4}
T {drives dummy
plate reset} 1325 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -330 0 0 {name=M13 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=M14 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 150 0 0 {name=M15 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 150 0 0 {name=M16 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1580 -360 1580 -620 {}
N 1580 -330 1610 -330 {}
N 1610 -330 1610 -150 {}
N 1610 -150 1580 -150 {}
N 1610 -330 1610 -620 {}
N 1580 -300 1580 -240 {}
N 1580 -240 1580 -180 {}
C {lab_wire.sym} 1580 -240 0 0 {name=l9 sig_type=std_logic lab=reset_mid}
N 1580 -120 1580 0 {}
N 1580 0 1580 60 {}
N 1580 60 1580 120 {}
N 1580 60 1750 60 {}
N 1750 60 1750 120 {}
N 1580 0 1710 0 {}
C {lab_wire.sym} 1710 0 0 0 {name=l10 sig_type=std_logic lab=reset}
N 1580 180 1580 210 {}
N 1580 210 1580 720 {}
N 1580 150 1610 150 {}
N 1610 150 1610 210 {}
N 1610 210 1580 210 {}
N 1750 180 1750 210 {}
N 1750 210 1750 720 {}
N 1750 150 1780 150 {}
N 1780 150 1780 210 {}
N 1780 210 1750 210 {}
C {lab_pin.sym} 1540 -330 0 0 {name=l11 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1540 -150 0 0 {name=l12 sig_type=std_logic lab=track}
C {lab_pin.sym} 1540 150 0 0 {name=l13 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1710 150 0 0 {name=l14 sig_type=std_logic lab=track}
T {series pair,
gate discharge} 1645 -350 0 0 0.2 0.2 {}
T {series pair,
gate discharge} 1645 -170 0 0 0.2 0.2 {}
T {fast release
at track} 1520 240 0 0 0.2 0.2 {}
T {fast release
at track} 1690 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -330 0 0 {name=M17 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -150 0 0 {name=M18 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 150 0 0 {name=M19 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 150 0 0 {name=M20 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1980 -360 1980 -620 {}
N 1980 -330 2010 -330 {}
N 2010 -330 2010 -150 {}
N 2010 -150 1980 -150 {}
N 2010 -330 2010 -620 {}
N 1980 -300 1980 -240 {}
N 1980 -240 1980 -180 {}
C {lab_wire.sym} 1980 -240 0 0 {name=l15 sig_type=std_logic lab=dummy_reset_mid}
N 1980 -120 1980 0 {}
N 1980 0 1980 60 {}
N 1980 60 1980 120 {}
N 1980 60 2150 60 {}
N 2150 60 2150 120 {}
N 1980 0 2110 0 {}
C {lab_wire.sym} 2110 0 0 0 {name=l16 sig_type=std_logic lab=dummy_reset}
N 1980 180 1980 210 {}
N 1980 210 1980 720 {}
N 1980 150 2010 150 {}
N 2010 150 2010 210 {}
N 2010 210 1980 210 {}
N 2150 180 2150 210 {}
N 2150 210 2150 720 {}
N 2150 150 2180 150 {}
N 2180 150 2180 210 {}
N 2180 210 2150 210 {}
C {lab_pin.sym} 1940 -330 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1940 -150 0 0 {name=l18 sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1940 150 0 0 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2110 150 0 0 {name=l20 sig_type=std_logic lab=hold_3}
T {series pair,
small load} 2045 -350 0 0 0.2 0.2 {}
T {series pair,
small load} 2045 -170 0 0 0.2 0.2 {}
T {fast release
at hold} 1920 240 0 0 0.2 0.2 {}
T {minimum size,
light load} 2090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=M58 w=0.15u l=30u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 2520 -480 2520 -620 {}
N 2520 -420 2520 -390 {}
N 2520 -390 2520 -360 {}
N 2520 -360 2680 -360 {}
N 2520 -450 2550 -450 {}
N 2550 -450 2550 -390 {}
N 2550 -390 2520 -390 {}
N 2480 -450 2450 -450 {}
N 2450 -450 2450 -60 {}
N 2450 -60 2680 -60 {}
T {DC level of dummy_top,
under 0.3 uA in hold} 2300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -450 0 1 {name=M51 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 2680 -480 2680 -620 {}
N 2680 -420 2680 -390 {}
N 2680 -390 2680 -360 {}
N 2680 -360 2680 -230 {}
N 2680 -450 2650 -450 {}
N 2650 -450 2650 -390 {}
N 2650 -390 2680 -390 {}
T {recharges Cb
during track} 2710 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2680 -200 0 0 {name=C3 w=8.2u l=8.2u model=cap_cmim spiceprefix=X m=1}
C {lab_wire.sym} 2680 -300 0 0 {name=l21 sig_type=std_logic lab=dummy_top}
T {100 fF, same
boost ratio} 2725 -185 0 0 0.2 0.2 {}
N 2680 -170 2680 -120 {}
N 2680 -120 2680 -60 {}
N 2680 -60 2680 60 {}
N 2680 60 2680 220 {}
C {lab_wire.sym} 2680 -120 0 0 {name=l22 sig_type=std_logic lab=dummy_bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -300 0 1 {name=M52 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 2840 -330 2840 -360 {}
N 2840 -360 2810 -360 {}
N 2810 -360 2680 -360 {}
N 2840 -300 2810 -300 {}
N 2810 -300 2810 -360 {}
N 2840 -270 2840 -250 {}
N 2840 -250 2920 -250 {}
N 2720 -450 2920 -450 {}
N 2920 -450 2920 -250 {}
T {half of
main pass} 2852 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -450 0 1 {name=M53 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -200 0 1 {name=M54 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 3060 -480 3060 -510 {}
N 3060 -510 3060 -620 {}
N 3060 -450 3030 -450 {}
N 3030 -450 3030 -510 {}
N 3030 -510 3060 -510 {}
N 3060 -420 3060 -300 {}
N 3060 -300 3060 -230 {}
N 3060 -300 3010 -300 {}
N 3010 -300 2880 -300 {}
C {lab_wire.sym} 3010 -300 0 0 {name=l23 sig_type=std_logic lab=dummy_pass}
N 3060 -200 2970 -200 {}
C {lab_pin.sym} 2970 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
N 3100 -450 3130 -450 {}
N 3130 -450 3130 -325 {}
N 3130 -325 3130 -200 {}
N 3130 -200 3100 -200 {}
N 3130 -325 3160 -325 {}
C {lab_pin.sym} 3160 -325 0 1 {name=l25 sig_type=std_logic lab=hold_3}
N 3060 -170 3060 -120 {}
N 3060 -120 2680 -120 {}
T {turns pass
device off} 3120 -560 0 0 0.2 0.2 {}
T {pulls pass gate
to vin} 3120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 150 0 0 {name=M50 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 2680 60 2530 60 {}
N 2530 60 2530 120 {}
N 2530 180 2530 210 {}
N 2530 210 2530 720 {}
N 2530 150 2560 150 {}
N 2560 150 2560 210 {}
N 2560 210 2530 210 {}
C {lab_pin.sym} 2490 150 0 0 {name=l26 sig_type=std_logic lab=track_4}
T {plate reset
after dummy off} 2420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 1 {name=M55 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 2680 280 2680 380 {}
N 2680 250 2590 250 {}
C {lab_pin.sym} 2590 250 0 0 {name=l27 sig_type=std_logic lab=vss}
N 2920 -250 2920 250 {}
N 2920 250 2720 250 {}
T {puts vin on
bottom plate} 2740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=M56 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 620 0 0 {name=M57 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 2920 250 2920 300 {}
N 2920 300 2920 450 {}
N 2920 510 2920 540 {}
N 2920 540 2920 590 {}
C {lab_wire.sym} 2920 540 0 0 {name=l28 sig_type=std_logic lab=dummy_mid}
N 2920 480 3010 480 {}
C {lab_pin.sym} 3010 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 480 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 620 0 0 {name=l31 sig_type=std_logic lab=dummy_reset}
N 2920 650 2920 720 {}
N 2920 620 2950 620 {}
N 2950 620 2950 680 {}
N 2950 680 2920 680 {}
T {cascode, gate
above 1.65 V} 2980 430 0 0 0.2 0.2 {}
T {discharges
dummy gate} 2980 600 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 0 0 1 {name=l32 sig_type=std_logic lab=dummy_gate}
N 2680 380 2740 380 {}
C {lab_pin.sym} 2740 380 0 1 {name=l33 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -450 0 0 {name=M48 w=0.15u l=30u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 3570 -480 3570 -620 {}
N 3570 -420 3570 -390 {}
N 3570 -390 3570 -360 {}
N 3570 -360 3730 -360 {}
N 3570 -450 3600 -450 {}
N 3600 -450 3600 -390 {}
N 3600 -390 3570 -390 {}
N 3530 -450 3500 -450 {}
N 3500 -450 3500 -60 {}
N 3500 -60 3730 -60 {}
T {DC level of top,
under 0.3 uA in track} 3350 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -450 0 1 {name=M41 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 3730 -480 3730 -620 {}
N 3730 -420 3730 -390 {}
N 3730 -390 3730 -360 {}
N 3730 -360 3730 -230 {}
N 3730 -450 3700 -450 {}
N 3700 -450 3700 -390 {}
N 3700 -390 3730 -390 {}
T {recharges Cb
during hold} 3760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3730 -200 0 0 {name=C2 w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
C {lab_wire.sym} 3730 -300 0 0 {name=l34 sig_type=std_logic lab=top}
T {200 fF, boost
near 0.95 vdd} 3775 -185 0 0 0.2 0.2 {}
N 3730 -170 3730 -120 {}
N 3730 -120 3730 -60 {}
N 3730 -60 3730 60 {}
N 3730 60 3730 220 {}
C {lab_wire.sym} 3730 -120 0 0 {name=l35 sig_type=std_logic lab=bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 3910 -300 0 1 {name=M42 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
N 3890 -330 3890 -360 {}
N 3890 -360 3860 -360 {}
N 3860 -360 3730 -360 {}
N 3890 -300 3860 -300 {}
N 3860 -300 3860 -360 {}
N 3890 -270 3890 -250 {}
N 3890 -250 3970 -250 {}
N 3770 -450 3970 -450 {}
N 3970 -450 3970 -250 {}
T {fast gate
rise} 3902 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4130 -450 0 1 {name=M43 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 -200 0 1 {name=M44 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 4110 -480 4110 -510 {}
N 4110 -510 4110 -620 {}
N 4110 -450 4080 -450 {}
N 4080 -450 4080 -510 {}
N 4080 -510 4110 -510 {}
N 4110 -420 4110 -300 {}
N 4110 -300 4110 -230 {}
N 4110 -300 4060 -300 {}
N 4060 -300 3930 -300 {}
C {lab_wire.sym} 4060 -300 0 0 {name=l36 sig_type=std_logic lab=pass_gate}
N 4110 -200 4020 -200 {}
C {lab_pin.sym} 4020 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
N 4150 -450 4180 -450 {}
N 4180 -450 4180 -325 {}
N 4180 -325 4180 -200 {}
N 4180 -200 4150 -200 {}
N 4180 -325 4210 -325 {}
C {lab_pin.sym} 4210 -325 0 1 {name=l38 sig_type=std_logic lab=track}
N 4110 -170 4110 -120 {}
N 4110 -120 3730 -120 {}
T {turns pass
device off} 4170 -560 0 0 0.2 0.2 {}
T {pulls pass gate
to vin} 4170 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 150 0 0 {name=M40 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 3730 60 3580 60 {}
N 3580 60 3580 120 {}
N 3580 180 3580 210 {}
N 3580 210 3580 720 {}
N 3580 150 3610 150 {}
N 3610 150 3610 210 {}
N 3610 210 3580 210 {}
C {lab_pin.sym} 3540 150 0 0 {name=l39 sig_type=std_logic lab=hold_3}
T {plate reset
after switch off} 3470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 250 0 1 {name=M45 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 3730 280 3730 380 {}
N 3730 250 3640 250 {}
C {lab_pin.sym} 3640 250 0 0 {name=l40 sig_type=std_logic lab=vss}
N 3970 -250 3970 250 {}
N 3970 250 3770 250 {}
T {puts vin on
bottom plate} 3790 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 480 0 0 {name=M46 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 620 0 0 {name=M47 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 3970 250 3970 300 {}
N 3970 300 3970 450 {}
N 3970 510 3970 540 {}
N 3970 540 3970 590 {}
C {lab_wire.sym} 3970 540 0 0 {name=l41 sig_type=std_logic lab=gate_mid}
N 3970 480 4060 480 {}
C {lab_pin.sym} 4060 480 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3930 480 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3930 620 0 0 {name=l44 sig_type=std_logic lab=reset}
N 3970 650 3970 720 {}
N 3970 620 4000 620 {}
N 4000 620 4000 680 {}
N 4000 680 3970 680 {}
T {cascode, gate
above 1.65 V} 4030 430 0 0 0.2 0.2 {}
T {fast gate discharge} 4030 600 0 0 0.2 0.2 {}
C {lab_wire.sym} 3970 0 0 1 {name=l45 sig_type=std_logic lab=gate}
N 3640 380 3730 380 {}
N 3730 380 4150 380 {}
N 4150 380 4150 330 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 300 2 1 {name=M30 w=2.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 3970 300 4110 300 {}
N 4150 270 4150 200 {}
N 4150 200 4250 200 {}
N 4250 200 4370 200 {}
N 4370 200 4490 200 {}
N 4490 200 4570 200 {}
N 4570 200 4710 200 {}
C {lab_wire.sym} 4250 200 0 0 {name=l46 sig_type=std_logic lab=out}
N 4150 300 4240 300 {}
C {lab_pin.sym} 4240 300 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Ron under 400 Ohm,
tone HD2} 4180 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 80 0 0 {name=M31 w=1.4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 4370 110 4370 200 {}
N 4370 50 4370 20 {}
N 4370 20 4490 20 {}
N 4490 20 4490 200 {}
N 4330 80 4300 80 {}
C {lab_pin.sym} 4300 80 0 0 {name=l48 sig_type=std_logic lab=dummy_gate}
N 4370 80 4460 80 {}
C {lab_pin.sym} 4460 80 0 1 {name=l49 sig_type=std_logic lab=vss}
T {half of main,
cancels charge} 4300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4570 450 0 0 {name=C1 w=17.75u l=17.75u model=cap_cmim spiceprefix=X m=1}
N 4570 200 4570 420 {}
N 4570 480 4570 720 {}
T {475 fF plus
25 fF buffer} 4600 500 0 0 0.2 0.2 {}
T {CLOCK BUFFERS} 60 -700 0 0 0.45 0.45 {}
T {GATE RESET PHASES} 1520 -700 0 0 0.45 0.45 {}
T {DUMMY BOOST} 2460 -700 0 0 0.45 0.45 {}
T {MAIN BOOST} 3510 -700 0 0 0.45 0.45 {}
T {SWITCH, HOLD CAPACITOR, DUMMY} 4150 -700 0 0 0.45 0.45 {}
N -140 -620 120 -620 {}
N 120 -620 290 -620 {}
N 290 -620 460 -620 {}
N 460 -620 630 -620 {}
N 630 -620 800 -620 {}
N 800 -620 970 -620 {}
N 970 -620 1140 -620 {}
N 1140 -620 1310 -620 {}
N 1310 -620 1580 -620 {}
N 1580 -620 1610 -620 {}
N 1610 -620 1980 -620 {}
N 1980 -620 2010 -620 {}
N 2010 -620 2520 -620 {}
N 2520 -620 2680 -620 {}
N 2680 -620 3060 -620 {}
N 3060 -620 3570 -620 {}
N 3570 -620 3730 -620 {}
N 3730 -620 4110 -620 {}
N 4110 -620 4710 -620 {}
N -140 720 120 720 {}
N 120 720 290 720 {}
N 290 720 460 720 {}
N 460 720 630 720 {}
N 630 720 800 720 {}
N 800 720 970 720 {}
N 970 720 1140 720 {}
N 1140 720 1310 720 {}
N 1310 720 1580 720 {}
N 1580 720 1750 720 {}
N 1750 720 1980 720 {}
N 1980 720 2150 720 {}
N 2150 720 2530 720 {}
N 2530 720 2920 720 {}
N 2920 720 3580 720 {}
N 3580 720 3970 720 {}
N 3970 720 4570 720 {}
N 4570 720 4710 720 {}
