v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=x}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=xs}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {ccii.sym} 200 0 0 0 {name=X1}
C {lab_pin.sym} 120 0 0 0 {name=l0_y sig_type=std_logic lab=in}
C {lab_pin.sym} 120 20 0 0 {name=l0_x sig_type=std_logic lab=x}
C {lab_pin.sym} 120 40 0 0 {name=l0_xs sig_type=std_logic lab=xs}
C {lab_pin.sym} 120 60 0 0 {name=l0_z sig_type=std_logic lab=in}
C {lab_pin.sym} 120 80 0 0 {name=l0_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 100 0 0 {name=l0_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 120 0 0 {name=l0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 140 0 0 {name=l0_vss sig_type=std_logic lab=vss}
T {Y and Z joined at the line} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CL w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l1_c0 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l1_c1 sig_type=std_logic lab=vss}
T {1 pF, with Cc and x parasitics about -1.1 pF at mid-range} 680 -50 0 0 0.2 0.2 {}
