v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -480 0 -300 0 {lab=in}
N -300 0 -80 0 {lab=in}
N -80 60 -300 60 {lab=in}
N -300 60 -300 0 {lab=in}
N -480 40 -80 40 {lab=xs}
N -80 20 -120 20 {lab=x}
N -120 20 -120 -100 {lab=x}
N -120 -100 240 -100 {lab=x}
N 240 -100 240 40 {lab=x}
N 240 40 360 40 {lab=x}
N 360 40 640 40 {lab=x}
N -80 180 -120 180 {lab=vss}
N -120 180 -120 320 {lab=vss}
N 360 100 360 320 {lab=vss}
N -480 320 -300 320 {lab=vss}
N -300 320 -120 320 {lab=vss}
N -120 320 360 320 {lab=vss}
N -80 160 -100 160 {lab=vdd}
N -100 160 -100 220 {lab=vdd}
N -100 220 140 220 {lab=vdd}
N 140 220 140 -200 {lab=vdd}
N -480 -200 140 -200 {lab=vdd}
C {iopin.sym} -480 0 0 1 {name=p1 lab=in}
C {iopin.sym} 640 40 0 0 {name=p2 lab=x}
C {ipin.sym} -480 40 0 0 {name=p3 lab=xs}
C {ipin.sym} -480 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -480 200 0 0 {name=p5 lab=vbt}
C {ipin.sym} -480 240 0 0 {name=p9 lab=vbx}
C {ipin.sym} -480 280 0 0 {name=p8 lab=vbcn}
C {iopin.sym} -480 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -480 320 0 1 {name=p7 lab=vss}
C {ccii.sym} 0 0 0 0 {name=X1}
T {Y and Z joined
at the line} -290 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 80 0 0 {name=l_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 100 0 0 {name=l_vbt sig_type=std_logic lab=vbt}
C {lab_pin.sym} -80 120 0 0 {name=l_vbx sig_type=std_logic lab=vbx}
C {lab_pin.sym} -80 140 0 0 {name=l_vbcn sig_type=std_logic lab=vbcn}
C {sg13g2_pr/cap_cmim.sym} 360 70 0 0 {name=CL w=25u l=25u model=cap_cmim spiceprefix=X m=1}
T {0.94 pF; with Cc and the x wiring about
-1.2 pF at mid-range at tt, enough for
90 MHz at the range bottom at ff_cold} 440 60 0 0 0.2 0.2 {}
