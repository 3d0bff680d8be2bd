v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1000 -90 0 0 {name=p1 lab=vbn}
C {opin.sym} 1000 -160 0 0 {name=p2 lab=vbp}
C {opin.sym} 2300 -120 0 0 {name=p7 lab=vbt}
C {opin.sym} 2300 -150 0 0 {name=p6 lab=vbx}
C {opin.sym} 2300 60 0 0 {name=p5 lab=vbcn}
C {iopin.sym} -220 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -220 300 0 1 {name=p4 lab=vss}
N -220 -300 20 -300 {}
N 20 -300 50 -300 {}
N 50 -300 290 -300 {}
N 290 -300 380 -300 {}
N 380 -300 720 -300 {}
N 720 -300 750 -300 {}
N 750 -300 900 -300 {}
N 900 -300 1200 -300 {}
N 1200 -300 1230 -300 {}
N 1230 -300 1400 -300 {}
N 1400 -300 1430 -300 {}
N 1430 -300 1750 -300 {}
N 1750 -300 2000 -300 {}
N 2000 -300 2030 -300 {}
N -220 300 -100 300 {}
N -100 300 20 300 {}
N 20 300 50 300 {}
N 50 300 220 300 {}
N 220 300 250 300 {}
N 250 300 290 300 {}
N 290 300 380 300 {}
N 380 300 720 300 {}
N 720 300 750 300 {}
N 750 300 1200 300 {}
N 1200 300 1230 300 {}
N 1230 300 1400 300 {}
N 1400 300 1430 300 {}
N 1430 300 1750 300 {}
N 1750 300 2000 300 {}
N 2000 300 2030 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M5 w=0.3u l=10u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M6 w=2u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M7 w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 20 -230 20 -300 {}
N 20 -200 50 -200 {}
N 50 -200 50 -300 {}
N -20 -200 -100 -200 {}
N -100 -200 -100 300 {}
N 20 -170 20 0 {}
N 20 0 20 70 {}
C {lab_wire.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=start}
N 20 130 20 300 {}
N 20 100 50 100 {}
N 50 100 50 300 {}
N -20 100 -50 100 {}
C {lab_pin.sym} -50 100 0 0 {name=l2 sig_type=std_logic lab=vbn}
N 20 0 150 0 {}
N 150 0 150 100 {}
N 150 100 180 100 {}
N 220 130 220 300 {}
N 220 100 250 100 {}
N 250 100 250 300 {}
N 220 70 220 -120 {}
T {weak pull-up,
below 1 uA steady} -180 -275 0 0 0.2 0.2 {}
T {releases start-up
once vbn is up} -180 160 0 0 0.2 0.2 {}
T {pulls vbp low
from the zero state} 150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 1 {name=M4 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=M2 w=64u l=1u ng=16 model=sg13_lv_nmos spiceprefix=X m=1}
N 380 -230 380 -300 {}
N 380 -200 290 -200 {}
N 290 -200 290 -300 {}
N 380 -170 380 -150 {}
N 380 -150 380 -120 {}
N 380 -120 380 -30 {}
N 420 -200 450 -200 {}
N 450 -200 680 -200 {}
N 450 -200 450 -150 {}
N 450 -150 380 -150 {}
N 220 -120 380 -120 {}
N 380 0 290 0 {}
N 290 0 290 300 {}
C {sg13g2_pr/rsil.sym} 380 100 0 0 {name=R1 body=vss w=0.5u l=40u b=9 model=rsil spiceprefix=X m=1}
N 380 30 380 50 {}
N 380 50 380 70 {}
C {lab_wire.sym} 380 50 0 0 {name=l3 sig_type=std_logic lab=ns}
N 380 130 380 300 {}
T {diode of the
PMOS mirror} 460 -280 0 0 0.2 0.2 {}
T {8 units, weak inversion
sets I = n Ut ln8 / R} 440 40 0 0 0.2 0.2 {}
T {about 5.6 kOhm
gives 20 uA at tt} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M3 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
N 720 -230 720 -300 {}
N 720 -200 750 -200 {}
N 750 -200 750 -300 {}
N 720 -170 720 -90 {}
N 720 -90 720 -60 {}
N 720 -60 720 -30 {}
N 680 0 650 0 {}
N 650 0 420 0 {}
N 650 0 650 -60 {}
N 650 -60 720 -60 {}
N 720 30 720 300 {}
N 720 0 750 0 {}
N 750 0 750 300 {}
T {unit PMOS, 20 uA} 780 -165 0 0 0.2 0.2 {}
T {unit NMOS, 20 uA,
long L for matching} 780 40 0 0 0.2 0.2 {}
N 380 -120 900 -120 {}
N 900 -120 1000 -120 {}
N 720 -90 1000 -90 {}
C {sg13g2_pr/cap_cmim.sym} 900 -220 2 0 {name=C1 w=10u l=10u model=cap_cmim spiceprefix=X m=1}
N 900 -250 900 -300 {}
N 900 -190 900 -120 {}
T {vbp decoupling, 0.15 pF} 930 -180 0 0 0.2 0.2 {}
N 1000 -120 1100 -120 {}
N 1000 -120 1000 -160 {}
N 1100 -120 1100 -200 {}
N 1100 -200 1160 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -200 0 0 {name=M9 w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
N 1200 -230 1200 -300 {}
N 1200 -200 1230 -200 {}
N 1230 -200 1230 -300 {}
T {two units of M4,
40 uA into the replica} 1020 -280 0 0 0.2 0.2 {}
N 1200 -170 1200 -60 {}
N 1200 -60 1200 -30 {}
C {lab_wire.sym} 1200 -100 0 0 {name=l5 sig_type=std_logic lab=vbcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M10 w=6u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
N 1160 0 1160 -60 {}
N 1160 -60 1200 -60 {}
N 1200 0 1230 0 {}
N 1230 0 1230 300 {}
T {replica of the fold cascodes
at their current density} 1020 40 0 0 0.2 0.2 {}
N 1200 30 1200 70 {}
C {lab_wire.sym} 1200 50 0 0 {name=l6 sig_type=std_logic lab=replica}
C {sg13g2_pr/rsil.sym} 1200 100 0 0 {name=RC body=vss w=0.5u l=40u b=11 model=rsil spiceprefix=X m=1}
N 1200 130 1200 300 {}
T {rsil like R1, 6.7 kOhm: the fold
nodes sit at about 2.2 I R1, which
tracks their sinks' knee} 1020 150 0 0 0.2 0.2 {}
N 1200 -60 1300 -60 {}
N 1300 -60 1300 60 {}
N 1300 60 2300 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -200 0 0 {name=MTP w=8u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X m=1}
N 1400 -230 1400 -300 {}
N 1400 -200 1430 -200 {}
N 1430 -200 1430 -300 {}
N 1360 -200 1360 -150 {}
N 1360 -150 1400 -150 {}
N 1400 -170 1400 -150 {}
N 1400 -150 1400 -120 {}
N 1400 -120 1400 -70 {}
N 1400 -120 1750 -120 {}
N 1750 -120 2300 -120 {}
T {two units of M4 at 40 uA,
a low impedance vbt for
the tail} 1450 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -40 0 0 {name=MTC w=30u l=0.13u ng=6 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1360 -40 0 0 {name=l_vbcn_1400 sig_type=std_logic lab=vbcn}
N 1400 -40 1430 -40 {}
N 1430 -40 1430 180 {}
N 1430 180 1430 300 {}
N 1400 -10 1400 150 {}
C {lab_wire.sym} 1400 90 0 0 {name=l7 sig_type=std_logic lab=tail_sink}
T {wide cascode holds MTN
nearer the drain voltage of M1} 1500 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 180 0 0 {name=MTN w=16u l=1u ng=4 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1360 180 0 0 {name=l_vbn_1400 sig_type=std_logic lab=vbn}
N 1400 210 1400 300 {}
N 1400 180 1430 180 {}
T {two units of M1} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=MBP w=20u l=0.5u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
N 2000 -230 2000 -300 {}
N 2000 -200 2030 -200 {}
N 2030 -200 2030 -300 {}
N 1960 -200 1960 -150 {}
N 1960 -150 2000 -150 {}
N 2000 -170 2000 -150 {}
N 2000 -150 2000 -70 {}
N 2000 -150 2300 -150 {}
T {five units of M4 at 90 uA, so
that the drain kicks of the X and
Z sources cannot move vbx far} 2050 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -40 0 0 {name=MBC w=15u l=0.13u ng=3 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1960 -40 0 0 {name=l_vbcn_1600 sig_type=std_logic lab=vbcn}
N 2000 -40 2030 -40 {}
N 2030 -40 2030 180 {}
N 2030 180 2030 300 {}
N 2000 -10 2000 150 {}
C {lab_wire.sym} 2000 90 0 0 {name=l8 sig_type=std_logic lab=source_sink}
T {cascode at the fold level: at
1.32 V no drain-voltage excess
reaches the X and Z current} 2100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 180 0 0 {name=MBN w=36u l=1u ng=9 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1960 180 0 0 {name=l_vbn_1600 sig_type=std_logic lab=vbn}
N 2000 210 2000 300 {}
N 2000 180 2030 180 {}
T {4.5 units of M1, 90 uA: less triode
conductance in the X and Z pull-downs
at 0.12 V when fast and hot, and the
rising step still settles at ss_cold} 2100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 -220 2 0 {name=CT w=15u l=15u model=cap_cmim spiceprefix=X m=1}
N 1750 -250 1750 -300 {}
N 1750 -190 1750 -120 {}
T {vbt decoupling, 0.34 pF} 1760 -130 0 0 0.2 0.2 {}
