v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap and strap cell} -160 -200 0 0 0.4 0.4 {}
T {No devices. BL, BLB and the rails pass through.
Well and substrate ties are drawn in layout only.} -160 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -60 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} -100 -20 0 1 {name=p2 lab=BLB}
C {devices/iopin.sym} -100 20 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 60 0 1 {name=p4 lab=VSS}
