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
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -120 100 -120 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=CLK dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SE dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RML dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RSL dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=SLEN dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=LE dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=LE_N dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PRE_N dir=out}
B 5 97.5 37.5 102.5 42.5 {name=WIN dir=out}
B 5 97.5 77.5 102.5 82.5 {name=WIN_N dir=out}
B 5 97.5 117.5 102.5 122.5 {name=SAE dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {@symname} -40 90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -210 0 0 0.25 0.25 {hcenter=true}
T {CLK} -75 -125 0 0 0.2 0.2 {}
T {SE} -75 -85 0 0 0.2 0.2 {}
T {RML} -75 -45 0 0 0.2 0.2 {}
T {RSL} -75 -5 0 0 0.2 0.2 {}
T {SLEN} 75 -125 0 1 0.2 0.2 {}
T {LE} 75 -85 0 1 0.2 0.2 {}
T {LE_N} 75 -45 0 1 0.2 0.2 {}
T {PRE_N} 75 -5 0 1 0.2 0.2 {}
T {WIN} 75 35 0 1 0.2 0.2 {}
T {WIN_N} 75 75 0 1 0.2 0.2 {}
T {SAE} 75 115 0 1 0.2 0.2 {}
T {VDD} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 138 0 0 0.2 0.2 {hcenter=true}
