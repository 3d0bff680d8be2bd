v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -240 720 -240 {lab=vdd}
N 100 240 720 240 {lab=vss}
N 100 -140 180 -140 {lab=vbp}
N 220 -240 220 -170 {lab=vdd}
N 220 -140 250 -140 {lab=vdd}
N 250 -140 250 -240 {lab=vdd}
N 220 -110 220 60 {lab=nb}
N 220 60 220 110 {lab=nb}
N 180 140 160 140 {lab=nb}
N 160 140 160 60 {lab=nb}
N 160 60 220 60 {lab=nb}
N 220 60 360 60 {lab=nb}
N 360 60 360 140 {lab=nb}
N 360 140 380 140 {lab=nb}
N 220 170 220 240 {lab=vss}
N 220 140 250 140 {lab=vss}
N 250 140 250 240 {lab=vss}
N 420 -240 420 -170 {lab=vdd}
N 420 -140 450 -140 {lab=vdd}
N 450 -140 450 -240 {lab=vdd}
N 420 -110 420 -60 {lab=pb}
N 420 -60 420 110 {lab=pb}
N 380 -140 360 -140 {lab=pb}
N 360 -140 360 -60 {lab=pb}
N 360 -60 420 -60 {lab=pb}
N 420 -60 500 -60 {lab=pb}
N 500 -60 560 -60 {lab=pb}
N 500 -80 500 -60 {lab=pb}
N 500 -140 500 -240 {lab=vdd}
N 560 -60 560 -140 {lab=pb}
N 560 -140 580 -140 {lab=pb}
N 420 170 420 240 {lab=vss}
N 420 140 450 140 {lab=vss}
N 450 140 450 240 {lab=vss}
N 620 -240 620 -170 {lab=vdd}
N 620 -140 650 -140 {lab=vdd}
N 650 -140 650 -240 {lab=vdd}
N 620 -110 620 -20 {lab=out}
N 620 -20 620 30 {lab=out}
N 620 -20 650 -20 {lab=out}
N 650 -20 900 -20 {lab=out}
N 620 60 650 60 {lab=out}
N 650 60 650 -20 {lab=out}
N 620 90 620 240 {lab=vss}
N 100 300 540 300 {lab=in}
N 540 300 540 60 {lab=in}
N 540 60 580 60 {lab=in}
C {ipin.sym} 100 300 0 0 {name=p1 lab=in}
C {opin.sym} 900 -20 0 0 {name=p2 lab=out}
C {ipin.sym} 100 -140 0 0 {name=p3 lab=vbp}
C {iopin.sym} 100 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M3 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
T {one unit of vbp,
20 uA} 110 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M4 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
T {bias unit} 110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M5 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X m=1}
T {copy of M4} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M6 w=32u l=0.5u ng=8 model=sg13_lv_pmos spiceprefix=X m=1}
T {low-density diode,
0.6 uA per square} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M2 w=64u l=0.5u ng=16 model=sg13_lv_pmos spiceprefix=X m=1}
T {2 x M6, 40 uA with a small
Vdsat at the range top} 670 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=M1 w=120u l=0.13u ng=24 model=sg13_lv_pmos spiceprefix=X m=1}
T {wide for low Vsg at the
range top; own well,
tied to its source} 670 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -110 0 0 {name=CB w=8u l=8u model=cap_cmim spiceprefix=X m=1}
T {decoupling} 440 -20 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 60 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_wire.sym} 530 -60 0 0 {name=l2 sig_type=std_logic lab=pb}
