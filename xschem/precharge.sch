v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column precharge} -360 -320 0 0 0.4 0.4 {}
N -140 -30 -140 -50 {lab=VDD}
N -140 30 -140 50 {lab=BL}
N -180 0 -200 0 {lab=PRE_N}
N -140 0 -120 0 {lab=VDD}
N 20 -30 20 -50 {lab=BLB}
N 20 30 20 50 {lab=BL}
N -20 0 -40 0 {lab=PRE_N}
N 20 0 40 0 {lab=VDD}
N 140 -30 140 -50 {lab=VDD}
N 140 30 140 50 {lab=BLB}
N 180 0 200 0 {lab=PRE_N}
N 140 0 120 0 {lab=VDD}
C {devices/lab_pin.sym} -140 -50 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 50 3 0 {name=l2 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -200 0 0 0 {name=l3 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} -120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l5 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 20 50 3 0 {name=l6 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 40 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -50 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 50 3 0 {name=l10 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 200 0 0 1 {name=l11 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 1 {name=MP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -320 -180 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} -320 -150 0 1 {name=p2 lab=BLB}
C {devices/ipin.sym} -320 -120 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} -320 -90 0 1 {name=p4 lab=VDD}
