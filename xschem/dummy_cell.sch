v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage X} 60 -560 0 0 0.4 0.4 {}
T {storage Y} 620 -560 0 0 0.4 0.4 {}
T {compare stacks} 1160 -460 0 0 0.4 0.4 {}
N 120 -370 120 -270 {lab=X}
N 80 -400 80 -240 {lab=VDD}
N 120 -450 120 -430 {lab=VDD}
N 120 -210 120 -190 {lab=VSS}
N 120 -400 200 -400 {lab=VDD}
N 200 -430 200 -400 {lab=VDD}
N 120 -430 200 -430 {lab=VDD}
N 120 -240 200 -240 {lab=VSS}
N 200 -240 200 -210 {lab=VSS}
N 120 -210 200 -210 {lab=VSS}
N 60 -400 80 -400 {lab=VDD}
N 120 -330 160 -330 {lab=X}
N 360 -370 360 -270 {lab=XB}
N 320 -400 320 -240 {lab=X}
N 360 -450 360 -430 {lab=VDD}
N 360 -210 360 -190 {lab=VSS}
N 360 -400 440 -400 {lab=VDD}
N 440 -430 440 -400 {lab=VDD}
N 360 -430 440 -430 {lab=VDD}
N 360 -240 440 -240 {lab=VSS}
N 440 -240 440 -210 {lab=VSS}
N 360 -210 440 -210 {lab=VSS}
N 300 -400 320 -400 {lab=X}
N 360 -330 400 -330 {lab=XB}
N 120 -30 120 -10 {lab=BLX}
N 120 50 120 70 {lab=X}
N 60 20 80 20 {lab=WL}
N 120 20 200 20 {lab=VSS}
N 360 -30 360 -10 {lab=BLXB}
N 360 50 360 70 {lab=XB}
N 300 20 320 20 {lab=WL}
N 360 20 440 20 {lab=VSS}
N 720 -370 720 -270 {lab=Y}
N 680 -400 680 -240 {lab=VDD}
N 720 -450 720 -430 {lab=VDD}
N 720 -210 720 -190 {lab=VSS}
N 720 -400 800 -400 {lab=VDD}
N 800 -430 800 -400 {lab=VDD}
N 720 -430 800 -430 {lab=VDD}
N 720 -240 800 -240 {lab=VSS}
N 800 -240 800 -210 {lab=VSS}
N 720 -210 800 -210 {lab=VSS}
N 660 -400 680 -400 {lab=VDD}
N 720 -330 760 -330 {lab=Y}
N 960 -370 960 -270 {lab=YB}
N 920 -400 920 -240 {lab=Y}
N 960 -450 960 -430 {lab=VDD}
N 960 -210 960 -190 {lab=VSS}
N 960 -400 1040 -400 {lab=VDD}
N 1040 -430 1040 -400 {lab=VDD}
N 960 -430 1040 -430 {lab=VDD}
N 960 -240 1040 -240 {lab=VSS}
N 1040 -240 1040 -210 {lab=VSS}
N 960 -210 1040 -210 {lab=VSS}
N 900 -400 920 -400 {lab=Y}
N 960 -330 1000 -330 {lab=YB}
N 720 -30 720 -10 {lab=BLY}
N 720 50 720 70 {lab=Y}
N 660 20 680 20 {lab=WL}
N 720 20 800 20 {lab=VSS}
N 960 -30 960 -10 {lab=BLYB}
N 960 50 960 70 {lab=YB}
N 900 20 920 20 {lab=WL}
N 960 20 1040 20 {lab=VSS}
N 1300 -270 1300 -210 {lab=NX}
N 1240 -240 1300 -240 {lab=NX}
N 1300 -350 1300 -330 {lab=ML}
N 1240 -300 1260 -300 {lab=VSS}
N 1300 -300 1380 -300 {lab=VSS}
N 1240 -180 1260 -180 {lab=SLB}
N 1300 -150 1300 -130 {lab=VSS}
N 1300 -180 1380 -180 {lab=VSS}
N 1380 -180 1380 -150 {lab=VSS}
N 1300 -150 1380 -150 {lab=VSS}
N 1560 -270 1560 -210 {lab=NY}
N 1500 -240 1560 -240 {lab=NY}
N 1560 -350 1560 -330 {lab=ML}
N 1500 -300 1520 -300 {lab=VSS}
N 1560 -300 1640 -300 {lab=VSS}
N 1500 -180 1520 -180 {lab=SL}
N 1560 -150 1560 -130 {lab=VSS}
N 1560 -180 1640 -180 {lab=VSS}
N 1640 -180 1640 -150 {lab=VSS}
N 1560 -150 1640 -150 {lab=VSS}
C {devices/iopin.sym} -160 -520 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -160 -480 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -160 -440 0 0 {name=p3 lab=SLB}
C {devices/ipin.sym} -160 -400 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -160 -360 0 0 {name=p5 lab=BLX}
C {devices/iopin.sym} -160 -320 0 0 {name=p6 lab=BLXB}
C {devices/iopin.sym} -160 -280 0 0 {name=p7 lab=BLY}
C {devices/iopin.sym} -160 -240 0 0 {name=p8 lab=BLYB}
C {devices/iopin.sym} -160 -200 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -160 -160 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 120 -450 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -190 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -330 2 0 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 360 -450 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -190 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 400 -330 2 0 {name=l18 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 120 -30 1 0 {name=l19 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 120 70 3 0 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 60 20 0 0 {name=l21 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 200 20 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -30 1 0 {name=l23 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 360 70 3 0 {name=l24 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 300 20 0 0 {name=l25 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 440 20 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -450 1 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -190 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -330 2 0 {name=l30 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 960 -450 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -190 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1000 -330 2 0 {name=l34 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -30 1 0 {name=l35 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 720 70 3 0 {name=l36 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 20 0 0 {name=l37 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 800 20 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -30 1 0 {name=l39 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 960 70 3 0 {name=l40 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 900 20 0 0 {name=l41 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1040 20 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l43 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 1300 -350 1 0 {name=l44 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l47 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 1300 -130 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -240 0 0 {name=l49 sig_type=std_logic lab=NY}
C {devices/lab_pin.sym} 1560 -350 1 0 {name=l50 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -300 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -180 0 0 {name=l53 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1560 -130 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MXP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MXN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MXBP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 -240 0 0 {name=MXBN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MXA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=MXBA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MYP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MYN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=MYBP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -240 0 0 {name=MYBN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MYA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 20 0 0 {name=MYBA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -300 0 0 {name=MCX
W=0.84
ad="'W * 0.14'"
pd="'W + 0.28'"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -180 0 0 {name=MCSLB
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -300 0 0 {name=MCY
W=0.84
ad="'W * 0.14'"
pd="'W + 0.28'"
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -180 0 0 {name=MCSL
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
