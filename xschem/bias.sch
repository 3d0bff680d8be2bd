v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=vbn}
C {opin.sym} -400 -180 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l0_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 0 0 0 {name=l0_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=vss}
T {unit NMOS, 20 uA, long L for matching} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 w=64u l=1u ng=16 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l1_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 0 0 0 {name=l1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 30 0 0 {name=l1_S sig_type=std_logic lab=ns}
C {lab_pin.sym} 640 0 0 0 {name=l1_B sig_type=std_logic lab=vss}
T {8 units, weak inversion sets I = n Ut ln8 / R} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1040 0 0 0 {name=R1 body=vss w=0.5u l=40u b=9 model=rsil spiceprefix=X m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_P sig_type=std_logic lab=ns}
C {lab_pin.sym} 1040 30 0 0 {name=l2_M sig_type=std_logic lab=vss}
T {about 5.6 kOhm gives 20 uA at tt} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M3 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 30 0 0 {name=l3_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1440 0 0 0 {name=l3_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -30 0 0 {name=l3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l3_B sig_type=std_logic lab=vdd}
T {unit PMOS, 20 uA} 1520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M4 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 190 0 0 {name=l4_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 160 0 0 {name=l4_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 130 0 0 {name=l4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 0 {name=l4_B sig_type=std_logic lab=vdd}
T {diode of the PMOS mirror} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=M5 w=0.3u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 190 0 0 {name=l5_D sig_type=std_logic lab=start}
C {lab_pin.sym} 600 160 0 0 {name=l5_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 130 0 0 {name=l5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l5_B sig_type=std_logic lab=vdd}
T {weak pull-up, below 1 uA steady} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M6 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l6_D sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 160 0 0 {name=l6_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 190 0 0 {name=l6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l6_B sig_type=std_logic lab=vss}
T {releases start-up once vbn is up} 1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 160 0 0 {name=M7 w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 130 0 0 {name=l7_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 160 0 0 {name=l7_G sig_type=std_logic lab=start}
C {lab_pin.sym} 1480 190 0 0 {name=l7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 160 0 0 {name=l7_B sig_type=std_logic lab=vss}
T {pulls vbp low from the zero state} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C1 w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200 290 0 0 {name=l8_c0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 350 0 0 {name=l8_c1 sig_type=std_logic lab=vdd}
T {vbp decoupling, 0.15 pF} 260 270 0 0 0.2 0.2 {}
