v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=WL[0:15] dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D[0:15] dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=WE dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE_N dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 105 -95 0 0 0.2 0.2 {}
T {WL[0:15]} -95 -60 0 0 0.2 0.2 {vcenter=true}
T {D[0:15]} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {WE} -95 20 0 0 0.2 0.2 {vcenter=true}
T {PRE_N} -95 60 0 0 0.2 0.2 {vcenter=true}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
