v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1000 -90 0 0 {name=p1 lab=vbn}
C {opin.sym} 1000 -120 0 0 {name=p2 lab=vbp}
C {iopin.sym} -220 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -220 300 0 1 {name=p4 lab=vss}
N -220 -300 20 -300 {}
N 20 -300 50 -300 {}
N 50 -300 290 -300 {}
N 290 -300 380 -300 {}
N 380 -300 720 -300 {}
N 720 -300 750 -300 {}
N 750 -300 900 -300 {}
N -220 300 -100 300 {}
N -100 300 20 300 {}
N 20 300 50 300 {}
N 50 300 220 300 {}
N 220 300 250 300 {}
N 250 300 290 300 {}
N 290 300 380 300 {}
N 380 300 720 300 {}
N 720 300 750 300 {}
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
