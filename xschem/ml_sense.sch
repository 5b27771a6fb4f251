v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge} 60 -640 0 0 0.4 0.4 {}
T {sense inverter} 300 -640 0 0 0.4 0.4 {}
T {window latch} 560 -640 0 0 0.4 0.4 {}
N 120 -450 120 -430 {lab=VDDML}
N 60 -400 80 -400 {lab=PRE_N}
N 120 -400 160 -400 {lab=VDD}
N 120 -370 120 -350 {lab=ML}
N 360 -370 360 -270 {lab=SO}
N 320 -400 320 -240 {lab=ML}
N 360 -450 360 -430 {lab=VDD}
N 360 -210 360 -190 {lab=VSS}
N 360 -400 440 -400 {lab=VDD}
N 440 -430 440 -400 {lab=VDD}
N 360 -430 440 -430 {lab=VDD}
N 360 -240 440 -240 {lab=VSS}
N 440 -240 440 -210 {lab=VSS}
N 360 -210 440 -210 {lab=VSS}
N 300 -400 320 -400 {lab=ML}
N 360 -330 400 -330 {lab=SO}
N 620 -370 620 -270 {lab=SO}
N 580 -330 620 -330 {lab=SO}
N 620 -450 620 -430 {lab=Q}
N 620 -210 620 -190 {lab=Q}
N 560 -400 580 -400 {lab=WIN_N}
N 560 -240 580 -240 {lab=WIN}
N 620 -400 660 -400 {lab=VDD}
N 620 -240 660 -240 {lab=VSS}
N 880 -370 880 -270 {lab=MATCH}
N 840 -400 840 -240 {lab=Q}
N 880 -450 880 -430 {lab=VDD}
N 880 -210 880 -190 {lab=VSS}
N 880 -400 960 -400 {lab=VDD}
N 960 -430 960 -400 {lab=VDD}
N 880 -430 960 -430 {lab=VDD}
N 880 -240 960 -240 {lab=VSS}
N 960 -240 960 -210 {lab=VSS}
N 880 -210 960 -210 {lab=VSS}
N 820 -400 840 -400 {lab=Q}
N 880 -330 920 -330 {lab=MATCH}
N 1160 -490 1160 -450 {lab=FP}
N 1100 -470 1160 -470 {lab=FP}
N 1160 -390 1160 -290 {lab=Q}
N 1160 -340 1200 -340 {lab=Q}
N 1160 -230 1160 -190 {lab=FN}
N 1100 -210 1160 -210 {lab=FN}
N 1160 -570 1160 -550 {lab=VDD}
N 1160 -520 1240 -520 {lab=VDD}
N 1240 -550 1240 -520 {lab=VDD}
N 1160 -550 1240 -550 {lab=VDD}
N 1160 -420 1200 -420 {lab=VDD}
N 1160 -260 1200 -260 {lab=VSS}
N 1160 -160 1240 -160 {lab=VSS}
N 1240 -160 1240 -130 {lab=VSS}
N 1160 -130 1240 -130 {lab=VSS}
N 1160 -130 1160 -110 {lab=VSS}
N 1100 -520 1120 -520 {lab=MATCH}
N 1100 -420 1120 -420 {lab=WIN}
N 1100 -260 1120 -260 {lab=WIN_N}
N 1100 -160 1120 -160 {lab=MATCH}
C {devices/iopin.sym} -160 -520 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -160 -480 0 0 {name=p2 lab=PRE_N}
C {devices/ipin.sym} -160 -440 0 0 {name=p3 lab=WIN}
C {devices/ipin.sym} -160 -400 0 0 {name=p4 lab=WIN_N}
C {devices/opin.sym} -160 -360 0 0 {name=p5 lab=MATCH}
C {devices/iopin.sym} -160 -320 0 0 {name=p6 lab=VDDML}
C {devices/iopin.sym} -160 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -160 -240 0 0 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 120 -450 1 0 {name=l9 sig_type=std_logic lab=VDDML}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l10 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 160 -400 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -350 3 0 {name=l12 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 360 -450 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -190 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l15 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 400 -330 2 0 {name=l16 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l17 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 620 -450 1 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 -190 3 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l20 sig_type=std_logic lab=WIN_N}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l21 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 660 -400 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -240 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -450 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -190 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l26 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 -330 2 0 {name=l27 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l28 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1200 -340 2 0 {name=l29 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1100 -210 0 0 {name=l30 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1160 -570 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -420 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -260 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -110 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -520 0 0 {name=l35 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l36 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=l37 sig_type=std_logic lab=WIN_N}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l38 sig_type=std_logic lab=MATCH}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPRE
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MSP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 -240 0 0 {name=MSN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MTP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MTN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -400 0 0 {name=MOP
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 -240 0 0 {name=MON
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -520 0 0 {name=MFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -420 0 0 {name=MFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=MFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -160 0 0 {name=MFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
