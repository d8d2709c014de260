* One sg13_lv_nmos, w = 1 um, l = 0.13 um, at tt: gate and drain at 1.2 V, an operating point.
* Written apart from snipcell.study.devices and run once on its own with ngspice and a .spiceinit
* that loads the kit's OSDI models: tests/test_devices.py holds the device table against its figure.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Xon drain gate 0 0 sg13_lv_nmos w=1u l=0.13u
Vdrain drain 0 dc 1.2
Vgate gate 0 dc 1.2
.control
op
print -i(Vdrain)
.endc
.end
