v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -180 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 w=80u l=0.13u ng=16 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 220 30 0 0 {name=l0_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l0_G sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l0_S sig_type=std_logic lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=out}
T {wide for low Vsg, keeps the source in saturation at the range top; own well} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 w=20u l=0.5u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 640 30 0 0 {name=l1_D sig_type=std_logic lab=out}
C {lab_pin.sym} 600 0 0 0 {name=l1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -30 0 0 {name=l1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l1_B sig_type=std_logic lab=vdd}
T {5 units, 0.1 mA} 680 -50 0 0 0.2 0.2 {}
