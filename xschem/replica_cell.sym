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
L 4 80 -80 100 -80 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ML dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=SL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=SLB dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WL dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BLX dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLXB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=BLY dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=BLYB dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 40 50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -160 0 0 0.25 0.25 {hcenter=true}
T {ML} 75 -85 0 1 0.2 0.2 {}
T {SL} 75 -45 0 1 0.2 0.2 {}
T {SLB} 75 -5 0 1 0.2 0.2 {}
T {WL} -75 -85 0 0 0.2 0.2 {}
T {BLX} -75 -45 0 0 0.2 0.2 {}
T {BLXB} -75 -5 0 0 0.2 0.2 {}
T {BLY} -75 35 0 0 0.2 0.2 {}
T {BLYB} -75 75 0 0 0.2 0.2 {}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 98 0 0 0.2 0.2 {hcenter=true}
