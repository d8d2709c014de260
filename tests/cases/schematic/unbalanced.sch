v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
model=sg13_lv_nmos
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=0.5u model=sg13_lv_nmos}
