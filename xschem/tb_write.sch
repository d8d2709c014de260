v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write margin of the 6T bit cell} -420 -260 0 0 0.4 0.4 {}
T {The cell starts at q = VDD (nodeset). BL at 0, BLB held at VDD, and the
wordline swept from 0 to 1.5 VDD. The flip is the first point with q below qb.} -420 -220 0 0 0.25 0.25 {}
N -40 -80 -40 -120 {lab=bl}
N 40 -80 40 -120 {lab=blb}
N 0 -80 0 -140 {lab=vdd}
N -100 0 -160 0 {lab=wl}
N 0 80 0 120 {lab=GND}
N -400 270 -400 240 {lab=vdd}
N -400 330 -400 360 {lab=GND}
N -300 270 -300 240 {lab=bl}
N -300 330 -300 360 {lab=GND}
N -200 270 -200 240 {lab=blb}
N -200 330 -200 360 {lab=GND}
N -100 270 -100 240 {lab=wl}
N -100 330 -100 360 {lab=GND}
C {bitcell6t.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -40 -120 3 1 {name=p1 lab=bl}
C {lab_pin.sym} 40 -120 3 1 {name=p2 lab=blb}
C {lab_pin.sym} 0 -140 3 1 {name=p3 lab=vdd}
C {lab_pin.sym} -160 0 0 0 {name=p4 lab=wl}
C {gnd.sym} 0 120 0 0 {name=l1 lab=GND}
C {vsource.sym} -400 300 0 0 {name=vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 240 3 1 {name=p5 lab=vdd}
C {gnd.sym} -400 360 0 0 {name=l2 lab=GND}
C {vsource.sym} -300 300 0 0 {name=vbl value=0 savecurrent=false}
C {lab_pin.sym} -300 240 3 1 {name=p6 lab=bl}
C {gnd.sym} -300 360 0 0 {name=l3 lab=GND}
C {vsource.sym} -200 300 0 0 {name=vblb value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 240 3 1 {name=p7 lab=blb}
C {gnd.sym} -200 360 0 0 {name=l4 lab=GND}
C {vsource.sym} -100 300 0 0 {name=vwl value=0 savecurrent=false}
C {lab_pin.sym} -100 240 3 1 {name=p8 lab=wl}
C {gnd.sym} -100 360 0 0 {name=l5 lab=GND}
C {code_shown.sym} 320 -120 0 0 {name=CONTROL only_toplevel=true value="
.nodeset v(xdut.q)=\{vdd\} v(xdut.qb)=0
.csparam top=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* One DC sweep of the wordline from 0 to 1.5 VDD in steps of VDD/1000. The
* nodeset starts the cell at q = VDD, and each point starts from the last.
let high = 1.5 * top
let increment = top / 1000
dc vwl 0 $&high $&increment
wrdata sweep_write v(wl) v(xdut.q) v(xdut.qb) v(vdd)
.endc
"}
