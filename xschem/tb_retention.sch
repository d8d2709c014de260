v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention of the 16x16 array} -520 -300 0 0 0.4 0.4 {}
T {Every wordline, WE and D at 0, PRE_N at 0 (precharge on), VDD from \{vdd\}.
The 256 data latches start in a checkerboard (q = VDD where word + bit is even)
from the nodesets that retention_nodesets.inc holds; retention_check.inc checks
each latch. Both are written from the tiler's latch list by snipcell.measure.retention.} -520 -260 0 0 0.25 0.25 {}
N -200 -60 -120 -60 {lab=16*wl}
N -200 -20 -120 -20 {lab=16*d}
N -200 20 -120 20 {lab=we}
N -200 60 -120 60 {lab=pre_n}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=GND}
N -500 270 -500 240 {lab=vdd}
N -500 330 -500 360 {lab=GND}
N -400 270 -400 240 {lab=wl}
N -400 330 -400 360 {lab=GND}
N -300 270 -300 240 {lab=d}
N -300 330 -300 360 {lab=GND}
N -200 270 -200 240 {lab=we}
N -200 330 -200 360 {lab=GND}
N -100 270 -100 240 {lab=pre_n}
N -100 330 -100 360 {lab=GND}
C {array16x16.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -200 -60 0 0 {name=p1 lab=16*wl}
C {lab_pin.sym} -200 -20 0 0 {name=p2 lab=16*d}
C {lab_pin.sym} -200 20 0 0 {name=p3 lab=we}
C {lab_pin.sym} -200 60 0 0 {name=p4 lab=pre_n}
C {lab_pin.sym} 0 -160 3 1 {name=p5 lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l1 lab=GND}
C {vsource.sym} -500 300 0 0 {name=vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 240 3 1 {name=p6 lab=vdd}
C {gnd.sym} -500 360 0 0 {name=l2 lab=GND}
C {vsource.sym} -400 300 0 0 {name=vwl value=0 savecurrent=false}
C {lab_pin.sym} -400 240 3 1 {name=p7 lab=wl}
C {gnd.sym} -400 360 0 0 {name=l3 lab=GND}
C {vsource.sym} -300 300 0 0 {name=vd value=0 savecurrent=false}
C {lab_pin.sym} -300 240 3 1 {name=p8 lab=d}
C {gnd.sym} -300 360 0 0 {name=l4 lab=GND}
C {vsource.sym} -200 300 0 0 {name=vwe value=0 savecurrent=false}
C {lab_pin.sym} -200 240 3 1 {name=p9 lab=we}
C {gnd.sym} -200 360 0 0 {name=l5 lab=GND}
C {vsource.sym} -100 300 0 0 {name=vpre value=0 savecurrent=false}
C {lab_pin.sym} -100 240 3 1 {name=p10 lab=pre_n}
C {gnd.sym} -100 360 0 0 {name=l6 lab=GND}
C {code_shown.sym} 220 -120 0 0 {name=CONTROL only_toplevel=true value="
.include retention_nodesets.inc
.csparam supply=\{vdd\}
.control
op
* vsup is the only source away from 0 V, so every current into the array comes
* through it. The gate leakage that the 0 V sources of the wordlines, D, WE and
* PRE_N take back is part of it, so those sources are not added.
let current_na = -1e9 * i(vsup)
* The check resets missed; without it the figure stays unprinted.
let missed = 1
.include retention_check.inc
print latches
if missed eq 0
  print current_na
end
.endc
"}
