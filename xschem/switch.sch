v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=trk}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l0_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 0 0 0 {name=l0_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 30 0 0 {name=l0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {small load on trk} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 30 0 0 {name=l1_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 0 0 0 {name=l1_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 640 -30 0 0 {name=l1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l1_B sig_type=std_logic lab=vdd}
T {small load on trk} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_D sig_type=std_logic lab=track}
C {lab_pin.sym} 1020 0 0 0 {name=l2_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 30 0 0 {name=l2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l2_B sig_type=std_logic lab=vss}
T {drives pass enable} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M4 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 30 0 0 {name=l3_D sig_type=std_logic lab=track}
C {lab_pin.sym} 1440 0 0 0 {name=l3_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1480 -30 0 0 {name=l3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l3_B sig_type=std_logic lab=vdd}
T {drives pass enable} 1520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M5 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 130 0 0 {name=l4_D sig_type=std_logic lab=hold_2}
C {lab_pin.sym} 180 160 0 0 {name=l4_G sig_type=std_logic lab=track}
C {lab_pin.sym} 220 190 0 0 {name=l4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l4_B sig_type=std_logic lab=vss}
T {delay stage only} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=M6 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 190 0 0 {name=l5_D sig_type=std_logic lab=hold_2}
C {lab_pin.sym} 600 160 0 0 {name=l5_G sig_type=std_logic lab=track}
C {lab_pin.sym} 640 130 0 0 {name=l5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l5_B sig_type=std_logic lab=vdd}
T {delay stage only} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M7 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l6_D sig_type=std_logic lab=track_2}
C {lab_pin.sym} 1020 160 0 0 {name=l6_G sig_type=std_logic lab=hold_2}
C {lab_pin.sym} 1060 190 0 0 {name=l6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l6_B sig_type=std_logic lab=vss}
T {delay stage only} 1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=M8 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 190 0 0 {name=l7_D sig_type=std_logic lab=track_2}
C {lab_pin.sym} 1440 160 0 0 {name=l7_G sig_type=std_logic lab=hold_2}
C {lab_pin.sym} 1480 130 0 0 {name=l7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 160 0 0 {name=l7_B sig_type=std_logic lab=vdd}
T {delay stage only} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M9 w=0.6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 290 0 0 {name=l8_D sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 180 320 0 0 {name=l8_G sig_type=std_logic lab=track_2}
C {lab_pin.sym} 220 350 0 0 {name=l8_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l8_B sig_type=std_logic lab=vss}
T {drives dummy enable} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=M10 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 350 0 0 {name=l9_D sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 600 320 0 0 {name=l9_G sig_type=std_logic lab=track_2}
C {lab_pin.sym} 640 290 0 0 {name=l9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l9_B sig_type=std_logic lab=vdd}
T {drives dummy enable} 680 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M11 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l10_D sig_type=std_logic lab=track_3}
C {lab_pin.sym} 1020 320 0 0 {name=l10_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1060 350 0 0 {name=l10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l10_B sig_type=std_logic lab=vss}
T {delay stage only} 1100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=M12 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 350 0 0 {name=l11_D sig_type=std_logic lab=track_3}
C {lab_pin.sym} 1440 320 0 0 {name=l11_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1480 290 0 0 {name=l11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=l11_B sig_type=std_logic lab=vdd}
T {delay stage only} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M21 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 450 0 0 {name=l12_D sig_type=std_logic lab=hold_4}
C {lab_pin.sym} 180 480 0 0 {name=l12_G sig_type=std_logic lab=track_3}
C {lab_pin.sym} 220 510 0 0 {name=l12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l12_B sig_type=std_logic lab=vss}
T {delay stage only} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 480 0 0 {name=M22 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 510 0 0 {name=l13_D sig_type=std_logic lab=hold_4}
C {lab_pin.sym} 600 480 0 0 {name=l13_G sig_type=std_logic lab=track_3}
C {lab_pin.sym} 640 450 0 0 {name=l13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 480 0 0 {name=l13_B sig_type=std_logic lab=vdd}
T {delay stage only} 680 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=M23 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 450 0 0 {name=l14_D sig_type=std_logic lab=track_4}
C {lab_pin.sym} 1020 480 0 0 {name=l14_G sig_type=std_logic lab=hold_4}
C {lab_pin.sym} 1060 510 0 0 {name=l14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l14_B sig_type=std_logic lab=vss}
T {drives dummy plate reset} 1100 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 480 0 0 {name=M24 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 510 0 0 {name=l15_D sig_type=std_logic lab=track_4}
C {lab_pin.sym} 1440 480 0 0 {name=l15_G sig_type=std_logic lab=hold_4}
C {lab_pin.sym} 1480 450 0 0 {name=l15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 480 0 0 {name=l15_B sig_type=std_logic lab=vdd}
T {drives dummy plate reset} 1520 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=M13 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 670 0 0 {name=l16_D sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 180 640 0 0 {name=l16_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 610 0 0 {name=l16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 640 0 0 {name=l16_B sig_type=std_logic lab=vdd}
T {series pair, gate discharge} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=M14 w=1.2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 670 0 0 {name=l17_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 600 640 0 0 {name=l17_G sig_type=std_logic lab=track}
C {lab_pin.sym} 640 610 0 0 {name=l17_S sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 640 640 0 0 {name=l17_B sig_type=std_logic lab=vdd}
T {series pair, gate discharge} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M15 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 610 0 0 {name=l18_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 640 0 0 {name=l18_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 1060 670 0 0 {name=l18_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 0 {name=l18_B sig_type=std_logic lab=vss}
T {fast release at track} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 640 0 0 {name=M16 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 610 0 0 {name=l19_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 1440 640 0 0 {name=l19_G sig_type=std_logic lab=track}
C {lab_pin.sym} 1480 670 0 0 {name=l19_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 640 0 0 {name=l19_B sig_type=std_logic lab=vss}
T {fast release at track} 1520 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M17 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 830 0 0 {name=l20_D sig_type=std_logic lab=dummy_reset_mid}
C {lab_pin.sym} 180 800 0 0 {name=l20_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 770 0 0 {name=l20_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l20_B sig_type=std_logic lab=vdd}
T {series pair, small load} 260 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=M18 w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 830 0 0 {name=l21_D sig_type=std_logic lab=dummy_reset}
C {lab_pin.sym} 600 800 0 0 {name=l21_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 640 770 0 0 {name=l21_S sig_type=std_logic lab=dummy_reset_mid}
C {lab_pin.sym} 640 800 0 0 {name=l21_B sig_type=std_logic lab=vdd}
T {series pair, small load} 680 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M19 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l22_D sig_type=std_logic lab=dummy_reset}
C {lab_pin.sym} 1020 800 0 0 {name=l22_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 830 0 0 {name=l22_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l22_B sig_type=std_logic lab=vss}
T {fast release at hold} 1100 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=M20 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 770 0 0 {name=l23_D sig_type=std_logic lab=dummy_reset}
C {lab_pin.sym} 1440 800 0 0 {name=l23_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1480 830 0 0 {name=l23_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l23_B sig_type=std_logic lab=vss}
T {minimum size, light load} 1520 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=M30 w=2.8u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 930 0 0 {name=l24_D sig_type=std_logic lab=in}
C {lab_pin.sym} 180 960 0 0 {name=l24_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 990 0 0 {name=l24_S sig_type=std_logic lab=out}
C {lab_pin.sym} 220 960 0 0 {name=l24_B sig_type=std_logic lab=vss}
T {Ron under 400 Ohm, tone HD2} 260 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 960 0 0 {name=M31 w=1.4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 640 930 0 0 {name=l25_D sig_type=std_logic lab=out}
C {lab_pin.sym} 600 960 0 0 {name=l25_G sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 640 990 0 0 {name=l25_S sig_type=std_logic lab=out}
C {lab_pin.sym} 640 960 0 0 {name=l25_B sig_type=std_logic lab=vss}
T {half of main, cancels charge} 680 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=C1 w=17.75u l=17.75u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l26_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 990 0 0 {name=l26_c1 sig_type=std_logic lab=vss}
T {475 fF plus 25 fF buffer} 1100 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 960 0 0 {name=M40 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 930 0 0 {name=l27_D sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1440 960 0 0 {name=l27_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1480 990 0 0 {name=l27_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 960 0 0 {name=l27_B sig_type=std_logic lab=vss}
T {plate reset after switch off} 1520 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=M41 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 1150 0 0 {name=l28_D sig_type=std_logic lab=top}
C {lab_pin.sym} 180 1120 0 0 {name=l28_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 1090 0 0 {name=l28_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1120 0 0 {name=l28_B sig_type=std_logic lab=top}
T {recharges Cb during hold} 260 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1120 0 0 {name=M42 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 1150 0 0 {name=l29_D sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 1120 0 0 {name=l29_G sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 640 1090 0 0 {name=l29_S sig_type=std_logic lab=top}
C {lab_pin.sym} 640 1120 0 0 {name=l29_B sig_type=std_logic lab=top}
T {fast gate rise} 680 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=M43 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1150 0 0 {name=l30_D sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1020 1120 0 0 {name=l30_G sig_type=std_logic lab=track}
C {lab_pin.sym} 1060 1090 0 0 {name=l30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1120 0 0 {name=l30_B sig_type=std_logic lab=vdd}
T {turns pass device off} 1100 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1120 0 0 {name=M44 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 1090 0 0 {name=l31_D sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1440 1120 0 0 {name=l31_G sig_type=std_logic lab=track}
C {lab_pin.sym} 1480 1150 0 0 {name=l31_S sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1480 1120 0 0 {name=l31_B sig_type=std_logic lab=vss}
T {pulls pass gate to vin} 1520 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1280 0 0 {name=M45 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 1250 0 0 {name=l32_D sig_type=std_logic lab=bottom}
C {lab_pin.sym} 180 1280 0 0 {name=l32_G sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 1310 0 0 {name=l32_S sig_type=std_logic lab=in}
C {lab_pin.sym} 220 1280 0 0 {name=l32_B sig_type=std_logic lab=vss}
T {puts vin on bottom plate} 260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1280 0 0 {name=M46 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 640 1250 0 0 {name=l33_D sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 1280 0 0 {name=l33_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1310 0 0 {name=l33_S sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 640 1280 0 0 {name=l33_B sig_type=std_logic lab=vss}
T {cascode, gate above 1.65 V} 680 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1280 0 0 {name=M47 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1250 0 0 {name=l34_D sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 1020 1280 0 0 {name=l34_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 1310 0 0 {name=l34_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1280 0 0 {name=l34_B sig_type=std_logic lab=vss}
T {fast gate discharge} 1100 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1280 0 0 {name=C2 w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 1250 0 0 {name=l35_c0 sig_type=std_logic lab=top}
C {lab_pin.sym} 1460 1310 0 0 {name=l35_c1 sig_type=std_logic lab=bottom}
T {200 fF, boost near 0.95 vdd} 1520 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1440 0 0 {name=M50 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 1410 0 0 {name=l36_D sig_type=std_logic lab=dummy_bottom}
C {lab_pin.sym} 180 1440 0 0 {name=l36_G sig_type=std_logic lab=track_4}
C {lab_pin.sym} 220 1470 0 0 {name=l36_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1440 0 0 {name=l36_B sig_type=std_logic lab=vss}
T {plate reset after dummy off} 260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1440 0 0 {name=M51 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 1470 0 0 {name=l37_D sig_type=std_logic lab=dummy_top}
C {lab_pin.sym} 600 1440 0 0 {name=l37_G sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 640 1410 0 0 {name=l37_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1440 0 0 {name=l37_B sig_type=std_logic lab=dummy_top}
T {recharges Cb during track} 680 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=M52 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1470 0 0 {name=l38_D sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 1020 1440 0 0 {name=l38_G sig_type=std_logic lab=dummy_pass}
C {lab_pin.sym} 1060 1410 0 0 {name=l38_S sig_type=std_logic lab=dummy_top}
C {lab_pin.sym} 1060 1440 0 0 {name=l38_B sig_type=std_logic lab=dummy_top}
T {half of main pass} 1100 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1440 0 0 {name=M53 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 1470 0 0 {name=l39_D sig_type=std_logic lab=dummy_pass}
C {lab_pin.sym} 1440 1440 0 0 {name=l39_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 1480 1410 0 0 {name=l39_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1440 0 0 {name=l39_B sig_type=std_logic lab=vdd}
T {turns pass device off} 1520 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M54 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 1570 0 0 {name=l40_D sig_type=std_logic lab=dummy_pass}
C {lab_pin.sym} 180 1600 0 0 {name=l40_G sig_type=std_logic lab=hold_3}
C {lab_pin.sym} 220 1630 0 0 {name=l40_S sig_type=std_logic lab=dummy_bottom}
C {lab_pin.sym} 220 1600 0 0 {name=l40_B sig_type=std_logic lab=vss}
T {pulls pass gate to vin} 260 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1600 0 0 {name=M55 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 640 1570 0 0 {name=l41_D sig_type=std_logic lab=dummy_bottom}
C {lab_pin.sym} 600 1600 0 0 {name=l41_G sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 640 1630 0 0 {name=l41_S sig_type=std_logic lab=in}
C {lab_pin.sym} 640 1600 0 0 {name=l41_B sig_type=std_logic lab=vss}
T {puts vin on bottom plate} 680 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M56 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l42_D sig_type=std_logic lab=dummy_gate}
C {lab_pin.sym} 1020 1600 0 0 {name=l42_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1630 0 0 {name=l42_S sig_type=std_logic lab=dummy_mid}
C {lab_pin.sym} 1060 1600 0 0 {name=l42_B sig_type=std_logic lab=vss}
T {cascode, gate above 1.65 V} 1100 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=M57 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 1570 0 0 {name=l43_D sig_type=std_logic lab=dummy_mid}
C {lab_pin.sym} 1440 1600 0 0 {name=l43_G sig_type=std_logic lab=dummy_reset}
C {lab_pin.sym} 1480 1630 0 0 {name=l43_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l43_B sig_type=std_logic lab=vss}
T {discharges dummy gate} 1520 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1760 0 0 {name=C3 w=8.2u l=8.2u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 1730 0 0 {name=l44_c0 sig_type=std_logic lab=dummy_top}
C {lab_pin.sym} 200 1790 0 0 {name=l44_c1 sig_type=std_logic lab=dummy_bottom}
T {100 fF, same boost ratio} 260 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1920 0 0 {name=M48 w=0.15u l=30u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 1950 0 0 {name=l45_D sig_type=std_logic lab=top}
C {lab_pin.sym} 180 1920 0 0 {name=l45_G sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 1890 0 0 {name=l45_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1920 0 0 {name=l45_B sig_type=std_logic lab=top}
T {DC level of top, under 0.3 uA in track} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1920 0 0 {name=M58 w=0.15u l=30u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 1950 0 0 {name=l46_D sig_type=std_logic lab=dummy_top}
C {lab_pin.sym} 600 1920 0 0 {name=l46_G sig_type=std_logic lab=dummy_bottom}
C {lab_pin.sym} 640 1890 0 0 {name=l46_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1920 0 0 {name=l46_B sig_type=std_logic lab=dummy_top}
T {DC level of dummy_top, under 0.3 uA in hold} 680 1870 0 0 0.2 0.2 {}
