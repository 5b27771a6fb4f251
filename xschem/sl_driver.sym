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
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=KEY dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=KMASK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=LE_N dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=SLEN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=SL dir=out}
B 5 97.5 37.5 102.5 42.5 {name=SLB dir=out}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDSL dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 30 70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -170 0 0 0.25 0.25 {hcenter=true}
T {KEY} -75 -85 0 0 0.2 0.2 {}
T {KMASK} -75 -45 0 0 0.2 0.2 {}
T {LE} -75 -5 0 0 0.2 0.2 {}
T {LE_N} -75 35 0 0 0.2 0.2 {}
T {SLEN} -75 75 0 0 0.2 0.2 {}
T {SL} 75 -45 0 1 0.2 0.2 {}
T {SLB} 75 35 0 1 0.2 0.2 {}
T {VDDSL} -40 -115 0 0 0.2 0.2 {hcenter=true}
T {VDD} 40 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 98 0 0 0.2 0.2 {hcenter=true}
