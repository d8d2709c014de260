v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column write driver} -360 -320 0 0 0.4 0.4 {}
N -140 -10 -140 0 {lab=n1}
N -140 0 -140 10 {lab=n1}
N 140 -10 140 0 {lab=n2}
N 140 0 140 10 {lab=n2}
N -140 250 -140 260 {lab=DB}
N -140 260 -140 270 {lab=DB}
N -140 260 -100 260 {lab=DB}
N -180 220 -200 220 {lab=D}
N -180 300 -200 300 {lab=D}
N -200 220 -200 260 {lab=D}
N -200 260 -200 300 {lab=D}
N -200 260 -220 260 {lab=D}
N -140 -70 -140 -90 {lab=BL}
N -180 -40 -200 -40 {lab=WE}
N -140 -40 -120 -40 {lab=VSS}
N -140 70 -140 90 {lab=VSS}
N -180 40 -200 40 {lab=DB}
N -140 40 -120 40 {lab=VSS}
N 140 -70 140 -90 {lab=BLB}
N 180 -40 200 -40 {lab=WE}
N 140 -40 120 -40 {lab=VSS}
N 140 70 140 90 {lab=VSS}
N 180 40 200 40 {lab=D}
N 140 40 120 40 {lab=VSS}
N -140 190 -140 170 {lab=VDD}
N -140 220 -120 220 {lab=VDD}
N -140 330 -140 350 {lab=VSS}
N -140 300 -120 300 {lab=VSS}
C {devices/lab_pin.sym} -140 -90 1 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -200 -40 0 0 {name=l2 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} -120 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 90 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 40 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -120 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 40 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -90 1 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l8 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 1 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 90 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 40 0 1 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 40 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 1 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 170 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 220 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 220 0 0 {name=MPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 350 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 300 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 0 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -100 260 0 1 {name=l19 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -220 260 0 0 {name=l20 sig_type=std_logic lab=D}
C {devices/iopin.sym} -320 -180 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} -320 -150 0 1 {name=p2 lab=BLB}
C {devices/ipin.sym} -320 -120 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -320 -90 0 0 {name=p4 lab=WE}
C {devices/iopin.sym} -320 -60 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -320 -30 0 1 {name=p6 lab=VSS}
