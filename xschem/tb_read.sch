v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read butterfly of the 6T bit cell} -420 -260 0 0 0.4 0.4 {}
T {WL held at VDD, both bitlines at VDD. Each sweep ties one storage node to
vforce through 1 mOhm while the other resistor stays at 1e15 Ohm.} -420 -220 0 0 0.25 0.25 {}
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
N 0 270 0 240 {lab=force}
N 0 330 0 360 {lab=GND}
N 100 270 100 240 {lab=force}
N 100 330 100 360 {lab=xdut.q}
N 200 270 200 240 {lab=force}
N 200 330 200 360 {lab=xdut.qb}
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
C {vsource.sym} -100 300 0 0 {name=vwl value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 240 3 1 {name=p8 lab=wl}
C {gnd.sym} -100 360 0 0 {name=l5 lab=GND}
C {vsource.sym} 0 300 0 0 {name=vforce value=0 savecurrent=false}
C {lab_pin.sym} 0 240 3 1 {name=p9 lab=force}
C {gnd.sym} 0 360 0 0 {name=l6 lab=GND}
C {res.sym} 100 300 0 0 {name=rq value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 100 240 3 1 {name=p10 lab=force}
C {lab_pin.sym} 100 360 3 0 {name=p11 lab=xdut.q}
C {res.sym} 200 300 0 0 {name=rqb value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 240 3 1 {name=p12 lab=force}
C {lab_pin.sym} 200 360 3 0 {name=p13 lab=xdut.qb}
C {code_shown.sym} 320 -120 0 0 {name=CONTROL only_toplevel=true value="
.csparam low=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* The butterfly is taken at every 20 mV from 1.2 V down to the run's
* supply, so that the post script can follow each data state down.
let target = low
let supply = 1.2
if target > supply
  let supply = target
end
let k = 0
while k < 100
  alterparam vdd = $&supply
  reset
  let increment = supply / 1000
  alter rq = 1m
  alter rqb = 1e15
  dc vforce 0 $&supply $&increment
  wrdata sweep_q_$&k v(xdut.q) v(xdut.qb) v(vdd)
  alter rq = 1e15
  alter rqb = 1m
  dc vforce 0 $&supply $&increment
  wrdata sweep_qb_$&k v(xdut.q) v(xdut.qb) v(vdd)
  destroy all
  setplot const
  if supply < target + 1e-6
    break
  end
  let k = k + 1
  let supply = supply - 0.02
  if supply < target + 0.01
    let supply = target
  end
end
.endc
"}
