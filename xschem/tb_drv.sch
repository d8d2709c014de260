v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data-retention voltage of the 6T bit cell} -420 -260 0 0 0.4 0.4 {}
T {Hold bias: WL at 0, both bitlines at VDD. vdiff is the swept q - qb. The first
sweep forces q = vdiff + qb, the second qb = q - vdiff, each through 1 mOhm while
the other resistor stays at 1e15 Ohm, so both curves fall on one grid.} -420 -220 0 0 0.25 0.25 {}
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
N 100 330 100 360 {lab=xdut.q}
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
C {vsource.sym} -100 300 0 0 {name=vwl value=0 savecurrent=false}
C {lab_pin.sym} -100 240 3 1 {name=p8 lab=wl}
C {gnd.sym} -100 360 0 0 {name=l5 lab=GND}
C {res.sym} 100 300 0 0 {name=rq value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 100 360 3 0 {name=p11 lab=xdut.q}
C {res.sym} 200 300 0 0 {name=rqb value=1e15 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 360 3 0 {name=p13 lab=xdut.qb}
N 0 270 0 240 {lab=diff}
N 100 270 100 240 {lab=fq}
N 200 270 200 240 {lab=fqb}
N 0 330 0 360 {lab=GND}
C {vsource.sym} 0 300 0 0 {name=vdiff value=0 savecurrent=false}
C {lab_pin.sym} 0 240 3 1 {name=p9 lab=diff}
C {lab_pin.sym} 100 240 3 1 {name=p10 lab=fq}
C {lab_pin.sym} 200 240 3 1 {name=p12 lab=fqb}
C {gnd.sym} 0 360 0 0 {name=l6 lab=GND}
C {vcvs.sym} 360 300 0 0 {name=eneg value=-1}
C {lab_pin.sym} 360 270 3 1 {name=p14 lab=neg}
C {lab_pin.sym} 360 330 3 0 {name=p15 lab=GND}
C {lab_pin.sym} 320 280 0 0 {name=p16 lab=diff}
C {lab_pin.sym} 320 320 0 0 {name=p17 lab=GND}
C {vcvs.sym} 520 300 0 0 {name=eq value=1}
C {lab_pin.sym} 520 270 3 1 {name=p18 lab=fq}
C {lab_pin.sym} 520 330 3 0 {name=p19 lab=diff}
C {lab_pin.sym} 480 280 0 0 {name=p20 lab=xdut.qb}
C {lab_pin.sym} 480 320 0 0 {name=p21 lab=GND}
C {vcvs.sym} 680 300 0 0 {name=eqb value=1}
C {lab_pin.sym} 680 270 3 1 {name=p22 lab=fqb}
C {lab_pin.sym} 680 330 3 0 {name=p23 lab=neg}
C {lab_pin.sym} 640 280 0 0 {name=p24 lab=xdut.q}
C {lab_pin.sym} 640 320 0 0 {name=p25 lab=GND}
C {code_shown.sym} 320 -120 0 0 {name=CONTROL only_toplevel=true value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* The supply at which the hold SNM falls to 20 mV, by bisection to 1 mV from
* the bracket 1.2 V and 0.05 V, whose two ends are taken first. Each step is
* a reset at a new supply; under .option seed the mismatch sample is kept.
* Each step writes both curves and a line of drv_steps; the post script
* measures each butterfly again and prints drv_mv.
let target = 0.02
let top = 1.2
let bottom = 0.05
let resolution = 0.001
echo k supply_v snm_mv stable > drv_steps
let supply = top
let k = 0
while k < 40
  alterparam vdd = $&supply
  reset
  let span = 1.02 * supply
  let increment = supply / 200
  alter rq = 1m
  alter rqb = 1e15
  dc vdiff -$&span $&span $&increment
  wrdata drv_q_$&k v(xdut.q) v(xdut.qb) v(vdd)
  set first = $curplot
  let w = v(xdut.q) + v(xdut.qb)
  alter rq = 1e15
  alter rqb = 1m
  dc vdiff -$&span $&span $&increment
  wrdata drv_qb_$&k v(xdut.q) v(xdut.qb) v(vdd)
  set second = $curplot
  let w = v(xdut.q) + v(xdut.qb)
  setplot const
  * d is the gap between the curves along the q + qb diagonal, on the
  * rotated axis (q - qb) / sqrt(2), the same for both curves.
  let d = (\{$first\}.w - \{$second\}.w) / sqrt(2)
  destroy all
  * A crossing where d rises through 0 has a loop gain below 1 (stable), one
  * where it falls has a loop gain above 1. The data states are the outermost
  * stable crossings; each lobe runs to the next crossing inward.
  let n = length(d)
  let ups = 0
  let up1 = -1
  let down1 = -1
  let up2 = -1
  let down2 = -1
  let last = -1
  let i = 1
  while i < n
    if (d[i-1] >= 0) ne (d[i] >= 0)
      if d[i] >= 0
        let ups = ups + 1
        if up1 < 0
          let up1 = i
        end
        let up2 = i
        let down2 = last
      else
        if up1 >= 0 and down1 < 0
          let down1 = i
        end
      end
      let last = i
    end
    let i = i + 1
  end
  let snm = 0
  if ups >= 2
    let lobe1 = vecmax(abs(d[up1,down1-1])) / sqrt(2)
    let lobe2 = vecmax(abs(d[down2,up2-1])) / sqrt(2)
    let snm = lobe1
    if lobe2 < snm
      let snm = lobe2
    end
  end
  let snm_mv = snm * 1000
  echo $&k $&supply $&snm_mv $&ups >> drv_steps
  if k = 0
    let snm_top = snm
    let supply = bottom
  else
    if k = 1
      if snm_top < target
        break
      end
      if snm >= target
        break
      end
      let hi = top
      let lo = bottom
    else
      if snm >= target
        let hi = supply
      else
        let lo = supply
      end
    end
    if hi - lo <= resolution
      break
    end
    let supply = (hi + lo) / 2
  end
  let k = k + 1
end
.endc
"}
