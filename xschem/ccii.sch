v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=y}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=x}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=xs}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=z}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT w=56u l=0.5u ng=14 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 30 0 0 {name=l0_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l0_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 0 {name=l0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=vdd}
T {14 units, 280 uA tail} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M1 w=40u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 30 0 0 {name=l1_D sig_type=std_logic lab=fold1}
C {lab_pin.sym} 600 0 0 0 {name=l1_G sig_type=std_logic lab=xs}
C {lab_pin.sym} 640 -30 0 0 {name=l1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 0 0 0 {name=l1_B sig_type=std_logic lab=tail}
T {gm 2.0 mS sets w0 with Cc, own well} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M2 w=40u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l2_D sig_type=std_logic lab=fold2}
C {lab_pin.sym} 1020 0 0 0 {name=l2_G sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l2_B sig_type=std_logic lab=tail}
T {matched to M1, own well} 1100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M3 w=108u l=1u ng=18 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l3_D sig_type=std_logic lab=fold1}
C {lab_pin.sym} 1440 0 0 0 {name=l3_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 30 0 0 {name=l3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l3_B sig_type=std_logic lab=vss}
T {270 uA sink, low Vdsat} 1520 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M4 w=108u l=1u ng=18 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 130 0 0 {name=l4_D sig_type=std_logic lab=fold2}
C {lab_pin.sym} 180 160 0 0 {name=l4_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 190 0 0 {name=l4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l4_B sig_type=std_logic lab=vss}
T {matched to M3} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=M5 w=20u l=0.13u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 640 130 0 0 {name=l5_D sig_type=std_logic lab=mirror}
C {lab_pin.sym} 600 160 0 0 {name=l5_G sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 640 190 0 0 {name=l5_S sig_type=std_logic lab=fold1}
C {lab_pin.sym} 640 160 0 0 {name=l5_B sig_type=std_logic lab=vss}
T {cascode, keeps fold nodes near 0.3 V} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=M6 w=20u l=0.13u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 130 0 0 {name=l6_D sig_type=std_logic lab=comp}
C {lab_pin.sym} 1020 160 0 0 {name=l6_G sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1060 190 0 0 {name=l6_S sig_type=std_logic lab=fold2}
C {lab_pin.sym} 1060 160 0 0 {name=l6_B sig_type=std_logic lab=vss}
T {matched to M5} 1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=M7 w=8u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 190 0 0 {name=l7_D sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1440 160 0 0 {name=l7_G sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1480 130 0 0 {name=l7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 160 0 0 {name=l7_B sig_type=std_logic lab=vdd}
T {small load keeps the mirror pole high} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=M8 w=8u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 350 0 0 {name=l8_D sig_type=std_logic lab=comp}
C {lab_pin.sym} 180 320 0 0 {name=l8_G sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 290 0 0 {name=l8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l8_B sig_type=std_logic lab=vdd}
T {matched to M7} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 0 {name=M9 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 350 0 0 {name=l9_D sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 600 320 0 0 {name=l9_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 290 0 0 {name=l9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l9_B sig_type=std_logic lab=vdd}
T {one unit, 20 uA} 680 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=M10 w=0.5u l=1.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 290 0 0 {name=l10_D sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1020 320 0 0 {name=l10_G sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1060 350 0 0 {name=l10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l10_B sig_type=std_logic lab=vss}
T {weak diode sets vbcn near 0.83 V} 1100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=MXP w=120u l=0.5u ng=30 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 350 0 0 {name=l11_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 320 0 0 {name=l11_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 290 0 0 {name=l11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=l11_B sig_type=std_logic lab=vdd}
T {30 units, 0.6 mA class-A source} 1520 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MXN w=160u l=0.13u ng=32 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 220 450 0 0 {name=l12_D sig_type=std_logic lab=x}
C {lab_pin.sym} 180 480 0 0 {name=l12_G sig_type=std_logic lab=comp}
C {lab_pin.sym} 220 510 0 0 {name=l12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l12_B sig_type=std_logic lab=vss}
T {wide for low Vdsat at the range bottom} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 480 0 0 {name=MZP w=120u l=0.5u ng=30 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 510 0 0 {name=l13_D sig_type=std_logic lab=z}
C {lab_pin.sym} 600 480 0 0 {name=l13_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 450 0 0 {name=l13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 480 0 0 {name=l13_B sig_type=std_logic lab=vdd}
T {copy of MXP} 680 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MZN w=160u l=0.13u ng=32 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1060 450 0 0 {name=l14_D sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 480 0 0 {name=l14_G sig_type=std_logic lab=comp}
C {lab_pin.sym} 1060 510 0 0 {name=l14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l14_B sig_type=std_logic lab=vss}
T {copy of MXN} 1100 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 480 0 0 {name=MR w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1480 450 0 0 {name=l15_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 480 0 0 {name=l15_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 510 0 0 {name=l15_S sig_type=std_logic lab=comp}
C {lab_pin.sym} 1480 480 0 0 {name=l15_B sig_type=std_logic lab=vss}
T {recovery clamp, off over the range} 1520 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 640 0 0 {name=RZ body=vss w=1u l=60u b=0 model=rsil spiceprefix=X m=1}
C {lab_pin.sym} 200 610 0 0 {name=l16_P sig_type=std_logic lab=comp}
C {lab_pin.sym} 200 670 0 0 {name=l16_M sig_type=std_logic lab=nulling}
T {420 Ohm moves the zero left} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 640 0 0 {name=CC w=16u l=16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 610 0 0 {name=l17_c0 sig_type=std_logic lab=nulling}
C {lab_pin.sym} 620 670 0 0 {name=l17_c1 sig_type=std_logic lab=x}
T {0.38 pF Miller, sets w0 near 2 pi 350 MHz} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=CP w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1040 610 0 0 {name=l18_c0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 670 0 0 {name=l18_c1 sig_type=std_logic lab=vdd}
T {local decoupling against drain kicks} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 640 0 0 {name=CN w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1460 610 0 0 {name=l19_c0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 670 0 0 {name=l19_c1 sig_type=std_logic lab=vss}
T {local decoupling against drain kicks} 1520 590 0 0 0.2 0.2 {}
