v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ML dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PRE_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WIN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=WIN_N dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=MATCH dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDDML dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 30 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -150 0 0 0.25 0.25 {hcenter=true}
T {ML} -75 -65 0 0 0.2 0.2 {}
T {PRE_N} -75 -25 0 0 0.2 0.2 {}
T {WIN} -75 15 0 0 0.2 0.2 {}
T {WIN_N} -75 55 0 0 0.2 0.2 {}
T {MATCH} 75 -65 0 1 0.2 0.2 {}
T {VDDML} -40 -95 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 78 0 0 0.2 0.2 {hcenter=true}
