v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -180 420 -180 {lab=vdd}
N 320 -180 320 -130 {lab=vdd}
N 360 -180 360 -100 {lab=vdd}
N 320 -100 360 -100 {lab=vdd}
N 100 -100 280 -100 {lab=vbp}
N 320 -70 320 -20 {lab=out}
N 320 -20 320 30 {lab=out}
N 320 -20 360 -20 {lab=out}
N 360 -20 460 -20 {lab=out}
N 360 -20 360 60 {lab=out}
N 320 60 360 60 {lab=out}
N 100 60 280 60 {lab=in}
N 320 90 320 180 {lab=vss}
N 100 180 420 180 {lab=vss}
C {ipin.sym} 100 60 0 0 {name=p1 lab=in}
C {opin.sym} 460 -20 0 0 {name=p2 lab=out}
C {ipin.sym} 100 -100 0 0 {name=p3 lab=vbp}
C {iopin.sym} 100 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 180 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 w=20u l=0.5u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
T {5 units, 0.1 mA} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M1 w=80u l=0.13u ng=16 model=sg13_lv_pmos spiceprefix=X m=1}
T {wide for low Vsg, keeps the source
in saturation at the range top;
own well} 440 50 0 0 0.2 0.2 {}
