v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {March C- on words 0 and 15 of the 16x16 array} -520 -300 0 0 0.4 0.4 {}
T {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0), one operation a 5 ns cycle.
march_stimulus.inc holds the PWL sources of wl0, wl15, WE, D (all 16 bits alike) and PRE_N,
march_save.inc and march_table.inc the saved nets and the table for snipcell.measure.march,
which judges every read at its strobe and every write at the end of its cycle.
The other 240 latches start in the checkerboard of retention_nodesets.inc.} -520 -260 0 0 0.25 0.25 {}
N -200 -60 -120 -60 {lab=wl0,14*wlo,wl15}
N -200 -20 -120 -20 {lab=16*d}
N -200 20 -120 20 {lab=we}
N -200 60 -120 60 {lab=pre_n}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=GND}
N -500 270 -500 240 {lab=vdd_drive}
N -500 330 -500 360 {lab=GND}
N -500 180 -500 150 {lab=vdd}
N -400 270 -400 240 {lab=wlo_drive}
N -400 330 -400 360 {lab=GND}
N -400 180 -400 150 {lab=wlo}
C {array16x16.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -200 -60 0 0 {name=p1 lab=wl0,14*wlo,wl15}
C {lab_pin.sym} -200 -20 0 0 {name=p2 lab=16*d}
C {lab_pin.sym} -200 20 0 0 {name=p3 lab=we}
C {lab_pin.sym} -200 60 0 0 {name=p4 lab=pre_n}
C {lab_pin.sym} 0 -160 3 1 {name=p5 lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l1 lab=GND}
C {vsource.sym} -500 300 0 0 {name=vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 240 3 1 {name=p6 lab=vdd_drive}
C {gnd.sym} -500 360 0 0 {name=l2 lab=GND}
C {res.sym} -500 210 0 0 {name=rsup value=1 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -500 150 3 1 {name=p13 lab=vdd}
C {vsource.sym} -400 300 0 0 {name=vwlo value=0 savecurrent=false}
C {lab_pin.sym} -400 240 3 1 {name=p7 lab=wlo_drive}
C {gnd.sym} -400 360 0 0 {name=l3 lab=GND}
C {res.sym} -400 210 0 0 {name=rwlo value=10 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -400 150 3 1 {name=p14 lab=wlo}
C {ipin.sym} -300 420 0 0 {name=p8 lab=wl0}
C {ipin.sym} -300 450 0 0 {name=p9 lab=wl15}
C {ipin.sym} -300 480 0 0 {name=p10 lab=we}
C {ipin.sym} -300 510 0 0 {name=p11 lab=d}
C {ipin.sym} -300 540 0 0 {name=p12 lab=pre_n}
T {driven by the PWL sources of march_stimulus.inc, each behind 10 ohm} -280 470 0 0 0.2 0.2 {}
T {Every source reaches the array through a resistor: an ideal source on the array's nets
failed to converge on the transient's last step of a few ulps (time step too small).} -520 90 0 0 0.2 0.2 {}
C {code_shown.sym} 220 -120 0 0 {name=CONTROL only_toplevel=true value="
.include march_stimulus.inc
.include retention_nodesets.inc
.control
.include march_save.inc
tran 20p 100n
set wr_singlescale
set wr_vecnames
.include march_table.inc
.endc
"}
