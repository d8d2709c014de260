v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -100 0 -80 0 {}
L 4 0 -80 0 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=BL dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=BLB dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_N dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {BL} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {BLB} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {PRE_N} -75 0 0 0 0.2 0.2 {vcenter=true}
