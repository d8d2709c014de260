v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell} -360 -320 0 0 0.4 0.4 {}
N -300 -240 260 -240 {lab=WL}
N -260 -240 -260 -40 {lab=WL}
N 260 -240 260 -40 {lab=WL}
N -180 -140 140 -140 {lab=VDD}
N -180 140 140 140 {lab=VSS}
N -320 0 -290 0 {lab=BL}
N 290 0 320 0 {lab=BLB}
N -230 0 -120 0 {lab=q}
N 120 0 230 0 {lab=qb}
N -260 0 -260 100 {lab=VSS}
N 260 0 260 100 {lab=VSS}
N -120 -140 -120 -110 {lab=VDD}
N -140 -140 -140 -80 {lab=VDD}
N -140 -80 -120 -80 {lab=VDD}
N -120 -50 -120 50 {lab=q}
N -120 110 -120 140 {lab=VSS}
N -140 80 -140 140 {lab=VSS}
N -140 80 -120 80 {lab=VSS}
N -80 -80 -60 -80 {lab=qb}
N -60 -80 -60 80 {lab=qb}
N -80 80 -60 80 {lab=qb}
N 120 -140 120 -110 {lab=VDD}
N 140 -140 140 -80 {lab=VDD}
N 120 -80 140 -80 {lab=VDD}
N 120 -50 120 50 {lab=qb}
N 120 110 120 140 {lab=VSS}
N 140 80 140 140 {lab=VSS}
N 120 80 140 80 {lab=VSS}
N 60 -80 80 -80 {lab=q}
N 60 -80 60 80 {lab=q}
N 60 80 80 80 {lab=q}
N -120 -20 60 -20 {lab=q}
N -60 20 120 20 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 1 {name=MPU1
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 1 {name=MPD1
l=0.2u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -20 1 0 {name=MPG1
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MPU2
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MPD2
l=0.2u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 3 1 {name=MPG2
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} -320 0 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 320 0 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -180 -140 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -180 140 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -260 100 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 100 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -170 0 0 0 {name=l3 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 170 0 0 1 {name=l4 sig_type=std_logic lab=qb}
