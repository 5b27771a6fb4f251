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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=ML dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PRE_N dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDDML dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {ML} 75 -5 0 1 0.2 0.2 {}
T {PRE_N} -75 -5 0 0 0.2 0.2 {}
T {VDDML} -40 -75 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 58 0 0 0.2 0.2 {hcenter=true}
