v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=1.3e-07
w=5e-07
ng=1
m=1
model="sg13_lv_nmos"
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=A}
