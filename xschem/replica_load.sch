v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge} 60 -560 0 0 0.4 0.4 {}
T {load stacks} 300 -560 0 0 0.4 0.4 {}
N 120 -450 120 -430 {lab=VDDML}
N 60 -400 80 -400 {lab=PRE_N}
N 120 -400 160 -400 {lab=VDD}
N 120 -370 120 -350 {lab=ML}
N 400 -370 400 -310 {lab=N}
N 340 -340 400 -340 {lab=N}
N 400 -450 400 -430 {lab=ML}
N 340 -400 360 -400 {lab=VDD}
N 400 -400 480 -400 {lab=VSS}
N 340 -280 360 -280 {lab=VSS}
N 400 -250 400 -230 {lab=VSS}
N 400 -280 480 -280 {lab=VSS}
N 480 -280 480 -250 {lab=VSS}
N 400 -250 480 -250 {lab=VSS}
C {devices/iopin.sym} -160 -520 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -160 -480 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -160 -440 0 0 {name=p3 lab=VDDML}
C {devices/iopin.sym} -160 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 -360 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 120 -450 1 0 {name=l6 sig_type=std_logic lab=VDDML}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l7 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 160 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -350 3 0 {name=l9 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l10 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 400 -450 1 0 {name=l11 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -400 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -230 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPRE
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -400 0 0 {name=MLT
W=0.84
ad="'W * 0.14'"
pd="'W + 0.28'"
L=0.15
nf=1
mult=18
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -280 0 0 {name=MLB
W=0.84
L=0.15
nf=1
mult=18
model=nfet_01v8
spiceprefix=X
}
