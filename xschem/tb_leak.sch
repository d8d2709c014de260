v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leakage of the 6T bit cell} -420 -260 0 0 0.4 0.4 {}
T {The cell holds q = VDD (nodeset), the wordline at 0 and both bitlines
precharged to VDD. The figure is the current of every source.} -420 -220 0 0 0.25 0.25 {}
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
C {vsource.sym} -300 300 0 0 {name=vbl value=\{vdd\} savecurrent=false}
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
.csparam supply=\{vdd\}
.control
op
* Every source returns its current through GND, so their sum is the cell's
* whole leakage. The figure is printed only while the cell holds its state.
let current_na = -1e9 * (i(vsup) + i(vbl) + i(vblb) + i(vwl))
let held = v(xdut.q) - v(xdut.qb)
if held > 0.8 * supply
  print current_na
else
  echo leak: the cell does not hold q = VDD, q - qb is $&held V
end
.endc
"}
