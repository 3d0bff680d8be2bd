v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1300 -300 -980 -300 {lab=vbt}
N -1200 -340 -1200 -250 {lab=vbx}
N -1300 -250 -1200 -250 {lab=vbx}
N -1200 -400 -1200 -440 {lab=vdd}
N -940 -330 -940 -440 {lab=vdd}
N -940 -300 -880 -300 {lab=vdd}
N -880 -300 -880 -440 {lab=vdd}
N -240 -330 -240 -440 {lab=vdd}
N -240 -300 -180 -300 {lab=vdd}
N -180 -300 -180 -440 {lab=vdd}
N 120 -330 120 -440 {lab=vdd}
N 120 -300 180 -300 {lab=vdd}
N 180 -300 180 -440 {lab=vdd}
N 420 -270 420 -440 {lab=vdd}
N 780 -330 780 -440 {lab=vdd}
N 780 -300 840 -300 {lab=vdd}
N 840 -300 840 -440 {lab=vdd}
N 1080 -330 1080 -440 {lab=vdd}
N 1080 -300 1140 -300 {lab=vdd}
N 1140 -300 1140 -440 {lab=vdd}
N -1300 -440 -1200 -440 {lab=vdd}
N -1200 -440 -940 -440 {lab=vdd}
N -940 -440 -880 -440 {lab=vdd}
N -880 -440 -240 -440 {lab=vdd}
N -240 -440 -180 -440 {lab=vdd}
N -180 -440 120 -440 {lab=vdd}
N 120 -440 180 -440 {lab=vdd}
N 180 -440 420 -440 {lab=vdd}
N 420 -440 780 -440 {lab=vdd}
N 780 -440 840 -440 {lab=vdd}
N 840 -440 1080 -440 {lab=vdd}
N 1080 -440 1140 -440 {lab=vdd}
N -1300 200 -1200 200 {lab=vbn}
N -1300 130 -1240 130 {lab=vbcn}
N -1200 200 -1200 230 {lab=vbn}
N -1200 290 -1200 360 {lab=vss}
N -240 -120 -150 -120 {lab=vss}
N -150 -120 -150 200 {lab=vss}
N -240 230 -240 360 {lab=vss}
N -240 200 -150 200 {lab=vss}
N -150 200 -150 360 {lab=vss}
N 120 -120 210 -120 {lab=vss}
N 210 -120 210 200 {lab=vss}
N 120 230 120 360 {lab=vss}
N 120 200 210 200 {lab=vss}
N 210 200 210 360 {lab=vss}
N 420 -240 330 -240 {lab=vss}
N 330 -240 330 360 {lab=vss}
N 780 230 780 360 {lab=vss}
N 780 200 870 200 {lab=vss}
N 870 200 870 360 {lab=vss}
N 1080 230 1080 360 {lab=vss}
N 1080 200 1170 200 {lab=vss}
N 1170 200 1170 360 {lab=vss}
N -1300 360 -1200 360 {lab=vss}
N -1200 360 -700 360 {lab=vss}
N -700 360 -240 360 {lab=vss}
N -240 360 -150 360 {lab=vss}
N -150 360 -20 360 {lab=vss}
N -20 360 120 360 {lab=vss}
N 120 360 210 360 {lab=vss}
N 210 360 330 360 {lab=vss}
N 330 360 560 360 {lab=vss}
N 560 360 780 360 {lab=vss}
N 780 360 870 360 {lab=vss}
N 870 360 1080 360 {lab=vss}
N 1080 360 1170 360 {lab=vss}
N 1170 360 1280 360 {lab=vss}
N -940 -270 -940 -200 {lab=tail}
N -1040 -150 -1040 -200 {lab=tail}
N -1040 -120 -980 -120 {lab=tail}
N -980 -120 -980 -200 {lab=tail}
N -740 -150 -740 -200 {lab=tail}
N -740 -120 -680 -120 {lab=tail}
N -680 -120 -680 -200 {lab=tail}
N -1040 -200 -980 -200 {lab=tail}
N -980 -200 -940 -200 {lab=tail}
N -940 -200 -800 -200 {lab=tail}
N -800 -200 -740 -200 {lab=tail}
N -740 -200 -680 -200 {lab=tail}
N -1300 -120 -1080 -120 {lab=xs}
N -1300 -40 -800 -40 {lab=y}
N -800 -40 -800 -120 {lab=y}
N -800 -120 -780 -120 {lab=y}
N -1040 -90 -1040 60 {lab=fold1}
N -1040 60 -700 60 {lab=fold1}
N -700 60 -380 60 {lab=fold1}
N -380 60 -240 60 {lab=fold1}
N -240 -90 -240 60 {lab=fold1}
N -240 60 -240 170 {lab=fold1}
N -740 -90 -740 0 {lab=fold2}
N -740 0 -380 0 {lab=fold2}
N -380 0 -20 0 {lab=fold2}
N -20 0 120 0 {lab=fold2}
N 120 -90 120 0 {lab=fold2}
N 120 0 120 170 {lab=fold2}
N -280 -300 -300 -300 {lab=mirror}
N -300 -300 -300 -230 {lab=mirror}
N -300 -230 -240 -230 {lab=mirror}
N -240 -270 -240 -230 {lab=mirror}
N -240 -230 -240 -200 {lab=mirror}
N -240 -200 -240 -150 {lab=mirror}
N -240 -200 0 -200 {lab=mirror}
N 0 -200 60 -200 {lab=mirror}
N 60 -200 60 -300 {lab=mirror}
N 60 -300 80 -300 {lab=mirror}
N 120 -270 120 -180 {lab=comp}
N 120 -180 120 -150 {lab=comp}
N 120 -180 290 -180 {lab=comp}
N 290 -180 420 -180 {lab=comp}
N 420 -210 500 -210 {lab=fold2}
N 420 -180 420 -120 {lab=comp}
N 420 -120 420 110 {lab=comp}
N 420 110 420 200 {lab=comp}
N 420 200 560 200 {lab=comp}
N 560 200 740 200 {lab=comp}
N 420 -120 520 -120 {lab=comp}
N 420 110 1020 110 {lab=comp}
N 1020 110 1020 200 {lab=comp}
N 1020 200 1040 200 {lab=comp}
N 460 -240 780 -240 {lab=x}
N 520 30 520 50 {lab=x}
N 520 50 780 50 {lab=x}
N 780 -270 780 -240 {lab=x}
N 780 -240 780 50 {lab=x}
N 780 50 780 80 {lab=x}
N 780 80 780 170 {lab=x}
N 780 80 1280 80 {lab=x}
N 1280 80 1460 80 {lab=x}
N 520 -60 520 -45 {lab=nulling}
N 520 -45 520 -30 {lab=nulling}
N 1080 -270 1080 -120 {lab=z}
N 1080 -120 1080 170 {lab=z}
N 1080 -120 1460 -120 {lab=z}
C {ipin.sym} -1300 -40 0 0 {name=p1 lab=y}
C {iopin.sym} 1460 80 0 0 {name=p2 lab=x}
C {ipin.sym} -1300 -120 0 0 {name=p3 lab=xs}
C {iopin.sym} 1460 -120 0 0 {name=p4 lab=z}
C {ipin.sym} -1300 200 0 0 {name=p5 lab=vbn}
C {ipin.sym} -1300 -300 0 0 {name=p6 lab=vbt}
C {ipin.sym} -1300 -250 0 0 {name=p10 lab=vbx}
C {ipin.sym} -1300 130 0 0 {name=p9 lab=vbcn}
C {iopin.sym} -1300 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1300 360 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1200 -370 2 0 {name=CP w=30u l=30u model=cap_cmim spiceprefix=X m=1}
T {local decoupling of
the X and Z sources} -1180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1200 260 0 0 {name=CN w=30u l=30u model=cap_cmim spiceprefix=X m=1}
T {local decoupling
against drain kicks} -1180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -300 0 0 {name=MT w=56u l=0.5u ng=14 model=sg13_lv_pmos spiceprefix=X m=1}
T {14 units,
280 uA tail} -870 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -120 0 0 {name=M1 w=40u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
T {gm 2.0 mS sets w0
with Cc, own well} -970 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -120 0 0 {name=M2 w=40u l=0.13u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
T {matched to M1,
own well} -670 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -300 0 0 {name=M7 w=8u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
T {small load keeps
the mirror pole high} -170 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -120 0 0 {name=M5 w=20u l=0.13u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
T {cascode at the current
density of the bias replica} -140 -152 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -120 0 0 {name=l_vbcn_m280_m120 sig_type=std_logic lab=vbcn}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 200 0 0 {name=M3 w=108u l=1u ng=18 model=sg13_lv_nmos spiceprefix=X m=1}
T {270 uA sink,
low Vdsat} -140 168 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 200 0 0 {name=l_vbn_m280_200 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M8 w=8u l=0.3u ng=4 model=sg13_lv_pmos spiceprefix=X m=1}
T {matched to M7} 190 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M6 w=20u l=0.13u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
T {matched to M5} 220 -152 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -120 0 0 {name=l_vbcn_80_m120 sig_type=std_logic lab=vbcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4 w=108u l=1u ng=18 model=sg13_lv_nmos spiceprefix=X m=1}
T {matched to M3} 220 168 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 200 0 0 {name=l_vbn_80_200 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -240 0 1 {name=MR w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
T {recovery clamp into fold2,
1u/0.5u releases ss_cold and
leaks under 0.5 uA at 0.52 V} 470 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -210 2 0 {name=l_fold2_500_m210 sig_type=std_logic lab=fold2}
C {sg13g2_pr/rsil.sym} 520 -90 0 0 {name=RZ body=vss w=0.62u l=60u b=0 model=rsil spiceprefix=X m=1}
T {680 Ohm moves the zero left
of the X pole, and the faster
follower damps the line's ring
at ss_cold} 640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CC w=19u l=19u model=cap_cmim spiceprefix=X m=1}
T {0.55 pF Miller, 57 deg at ff_cold
with the drawn wiring} 620 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MXP w=120u l=0.5u ng=30 model=sg13_lv_pmos spiceprefix=X m=1}
T {30 units, 0.54 mA
class-A source} 850 -332 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -300 0 0 {name=l_vbx_740_m300 sig_type=std_logic lab=vbx}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MXN w=160u l=0.13u ng=32 model=sg13_lv_nmos spiceprefix=X m=1}
T {wide for low Vdsat
at the range bottom} 880 168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MZP w=120u l=0.5u ng=30 model=sg13_lv_pmos spiceprefix=X m=1}
T {copy of MXP} 1150 -332 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -300 0 0 {name=l_vbx_1040_m300 sig_type=std_logic lab=vbx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=MZN w=160u l=0.13u ng=32 model=sg13_lv_nmos spiceprefix=X m=1}
T {copy of MXN} 1180 168 0 0 0.2 0.2 {}
C {lab_wire.sym} -800 -200 0 0 {name=n_tail sig_type=std_logic lab=tail}
C {lab_wire.sym} -380 60 0 0 {name=n_fold1 sig_type=std_logic lab=fold1}
C {lab_wire.sym} -380 0 0 0 {name=n_fold2 sig_type=std_logic lab=fold2}
C {lab_wire.sym} 0 -200 0 0 {name=n_mirror sig_type=std_logic lab=mirror}
C {lab_wire.sym} 290 -180 0 0 {name=n_comp sig_type=std_logic lab=comp}
C {lab_wire.sym} 520 -45 0 0 {name=n_nulling sig_type=std_logic lab=nulling}
