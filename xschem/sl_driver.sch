v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {key latch} 60 -640 0 0 0.4 0.4 {}
T {mask latch} 60 0 0 0 0.4 0.4 {}
T {NOR gates} 940 -640 0 0 0.4 0.4 {}
T {NAND and output stages} 1540 -640 0 0 0.4 0.4 {}
N 120 -370 120 -270 {lab=KEY}
N 80 -330 120 -330 {lab=KEY}
N 120 -450 120 -430 {lab=K}
N 120 -210 120 -190 {lab=K}
N 60 -400 80 -400 {lab=LE_N}
N 60 -240 80 -240 {lab=LE}
N 120 -400 160 -400 {lab=VDD}
N 120 -240 160 -240 {lab=VSS}
N 380 -370 380 -270 {lab=KN}
N 340 -400 340 -240 {lab=K}
N 380 -450 380 -430 {lab=VDD}
N 380 -210 380 -190 {lab=VSS}
N 380 -400 460 -400 {lab=VDD}
N 460 -430 460 -400 {lab=VDD}
N 380 -430 460 -430 {lab=VDD}
N 380 -240 460 -240 {lab=VSS}
N 460 -240 460 -210 {lab=VSS}
N 380 -210 460 -210 {lab=VSS}
N 320 -400 340 -400 {lab=K}
N 380 -330 420 -330 {lab=KN}
N 660 -490 660 -450 {lab=KFP}
N 600 -470 660 -470 {lab=KFP}
N 660 -390 660 -290 {lab=K}
N 660 -340 700 -340 {lab=K}
N 660 -230 660 -190 {lab=KFN}
N 600 -210 660 -210 {lab=KFN}
N 660 -570 660 -550 {lab=VDD}
N 660 -520 740 -520 {lab=VDD}
N 740 -550 740 -520 {lab=VDD}
N 660 -550 740 -550 {lab=VDD}
N 660 -420 700 -420 {lab=VDD}
N 660 -260 700 -260 {lab=VSS}
N 660 -160 740 -160 {lab=VSS}
N 740 -160 740 -130 {lab=VSS}
N 660 -130 740 -130 {lab=VSS}
N 660 -130 660 -110 {lab=VSS}
N 600 -520 620 -520 {lab=KN}
N 600 -420 620 -420 {lab=LE}
N 600 -260 620 -260 {lab=LE_N}
N 600 -160 620 -160 {lab=KN}
N 120 270 120 370 {lab=KMASK}
N 80 310 120 310 {lab=KMASK}
N 120 190 120 210 {lab=M}
N 120 430 120 450 {lab=M}
N 60 240 80 240 {lab=LE_N}
N 60 400 80 400 {lab=LE}
N 120 240 160 240 {lab=VDD}
N 120 400 160 400 {lab=VSS}
N 380 270 380 370 {lab=MN}
N 340 240 340 400 {lab=M}
N 380 190 380 210 {lab=VDD}
N 380 430 380 450 {lab=VSS}
N 380 240 460 240 {lab=VDD}
N 460 210 460 240 {lab=VDD}
N 380 210 460 210 {lab=VDD}
N 380 400 460 400 {lab=VSS}
N 460 400 460 430 {lab=VSS}
N 380 430 460 430 {lab=VSS}
N 320 240 340 240 {lab=M}
N 380 310 420 310 {lab=MN}
N 660 150 660 190 {lab=MFP}
N 600 170 660 170 {lab=MFP}
N 660 250 660 350 {lab=M}
N 660 300 700 300 {lab=M}
N 660 410 660 450 {lab=MFN}
N 600 430 660 430 {lab=MFN}
N 660 70 660 90 {lab=VDD}
N 660 120 740 120 {lab=VDD}
N 740 90 740 120 {lab=VDD}
N 660 90 740 90 {lab=VDD}
N 660 220 700 220 {lab=VDD}
N 660 380 700 380 {lab=VSS}
N 660 480 740 480 {lab=VSS}
N 740 480 740 510 {lab=VSS}
N 660 510 740 510 {lab=VSS}
N 660 510 660 530 {lab=VSS}
N 600 120 620 120 {lab=MN}
N 600 220 620 220 {lab=LE}
N 600 380 620 380 {lab=LE_N}
N 600 480 620 480 {lab=MN}
N 1020 -490 1020 -450 {lab=XP1}
N 960 -470 1020 -470 {lab=XP1}
N 1020 -390 1020 -290 {lab=SLX}
N 1020 -340 1260 -340 {lab=SLX}
N 1260 -340 1260 -290 {lab=SLX}
N 1260 -340 1300 -340 {lab=SLX}
N 1020 -570 1020 -550 {lab=VDD}
N 1020 -520 1100 -520 {lab=VDD}
N 1100 -550 1100 -520 {lab=VDD}
N 1020 -550 1100 -550 {lab=VDD}
N 1020 -420 1060 -420 {lab=VDD}
N 1020 -260 1100 -260 {lab=VSS}
N 1100 -260 1100 -230 {lab=VSS}
N 1020 -230 1100 -230 {lab=VSS}
N 1020 -230 1020 -210 {lab=VSS}
N 1260 -260 1340 -260 {lab=VSS}
N 1340 -260 1340 -230 {lab=VSS}
N 1260 -230 1340 -230 {lab=VSS}
N 1260 -230 1260 -210 {lab=VSS}
N 960 -520 980 -520 {lab=KN}
N 960 -420 980 -420 {lab=M}
N 960 -260 980 -260 {lab=KN}
N 1200 -260 1220 -260 {lab=M}
N 1020 150 1020 190 {lab=BP1}
N 960 170 1020 170 {lab=BP1}
N 1020 250 1020 350 {lab=SLBX}
N 1020 300 1260 300 {lab=SLBX}
N 1260 300 1260 350 {lab=SLBX}
N 1260 300 1300 300 {lab=SLBX}
N 1020 70 1020 90 {lab=VDD}
N 1020 120 1100 120 {lab=VDD}
N 1100 90 1100 120 {lab=VDD}
N 1020 90 1100 90 {lab=VDD}
N 1020 220 1060 220 {lab=VDD}
N 1020 380 1100 380 {lab=VSS}
N 1100 380 1100 410 {lab=VSS}
N 1020 410 1100 410 {lab=VSS}
N 1020 410 1020 430 {lab=VSS}
N 1260 380 1340 380 {lab=VSS}
N 1340 380 1340 410 {lab=VSS}
N 1260 410 1340 410 {lab=VSS}
N 1260 410 1260 430 {lab=VSS}
N 960 120 980 120 {lab=K}
N 960 220 980 220 {lab=M}
N 960 380 980 380 {lab=K}
N 1200 380 1220 380 {lab=M}
N 1620 -370 1620 -270 {lab=SL_N}
N 1620 -320 2080 -320 {lab=SL_N}
N 1860 -370 1860 -320 {lab=SL_N}
N 1620 -210 1620 -170 {lab=SAN}
N 1560 -190 1620 -190 {lab=SAN}
N 1620 -450 1620 -430 {lab=VDD}
N 1620 -400 1700 -400 {lab=VDD}
N 1700 -430 1700 -400 {lab=VDD}
N 1620 -430 1700 -430 {lab=VDD}
N 1860 -450 1860 -430 {lab=VDD}
N 1860 -400 1940 -400 {lab=VDD}
N 1940 -430 1940 -400 {lab=VDD}
N 1860 -430 1940 -430 {lab=VDD}
N 1620 -240 1660 -240 {lab=VSS}
N 1620 -140 1700 -140 {lab=VSS}
N 1700 -140 1700 -110 {lab=VSS}
N 1620 -110 1700 -110 {lab=VSS}
N 1620 -110 1620 -90 {lab=VSS}
N 1560 -400 1580 -400 {lab=SLEN}
N 1800 -400 1820 -400 {lab=SLX}
N 1560 -240 1580 -240 {lab=SLEN}
N 1560 -140 1580 -140 {lab=SLX}
N 2120 -370 2120 -270 {lab=SL}
N 2080 -400 2080 -240 {lab=SL_N}
N 2120 -450 2120 -430 {lab=VDDSL}
N 2120 -400 2160 -400 {lab=VDD}
N 2120 -210 2120 -190 {lab=VSS}
N 2120 -240 2200 -240 {lab=VSS}
N 2200 -240 2200 -210 {lab=VSS}
N 2120 -210 2200 -210 {lab=VSS}
N 2060 -400 2080 -400 {lab=SL_N}
N 2120 -330 2160 -330 {lab=SL}
N 1620 270 1620 370 {lab=SLB_N}
N 1620 320 2080 320 {lab=SLB_N}
N 1860 270 1860 320 {lab=SLB_N}
N 1620 430 1620 470 {lab=SBN}
N 1560 450 1620 450 {lab=SBN}
N 1620 190 1620 210 {lab=VDD}
N 1620 240 1700 240 {lab=VDD}
N 1700 210 1700 240 {lab=VDD}
N 1620 210 1700 210 {lab=VDD}
N 1860 190 1860 210 {lab=VDD}
N 1860 240 1940 240 {lab=VDD}
N 1940 210 1940 240 {lab=VDD}
N 1860 210 1940 210 {lab=VDD}
N 1620 400 1660 400 {lab=VSS}
N 1620 500 1700 500 {lab=VSS}
N 1700 500 1700 530 {lab=VSS}
N 1620 530 1700 530 {lab=VSS}
N 1620 530 1620 550 {lab=VSS}
N 1560 240 1580 240 {lab=SLEN}
N 1800 240 1820 240 {lab=SLBX}
N 1560 400 1580 400 {lab=SLEN}
N 1560 500 1580 500 {lab=SLBX}
N 2120 270 2120 370 {lab=SLB}
N 2080 240 2080 400 {lab=SLB_N}
N 2120 190 2120 210 {lab=VDDSL}
N 2120 240 2160 240 {lab=VDD}
N 2120 430 2120 450 {lab=VSS}
N 2120 400 2200 400 {lab=VSS}
N 2200 400 2200 430 {lab=VSS}
N 2120 430 2200 430 {lab=VSS}
N 2060 240 2080 240 {lab=SLB_N}
N 2120 310 2160 310 {lab=SLB}
C {devices/ipin.sym} -160 -520 0 0 {name=p1 lab=KEY}
C {devices/ipin.sym} -160 -480 0 0 {name=p2 lab=KMASK}
C {devices/ipin.sym} -160 -440 0 0 {name=p3 lab=LE}
C {devices/ipin.sym} -160 -400 0 0 {name=p4 lab=LE_N}
C {devices/ipin.sym} -160 -360 0 0 {name=p5 lab=SLEN}
C {devices/opin.sym} -160 -320 0 0 {name=p6 lab=SL}
C {devices/opin.sym} -160 -280 0 0 {name=p7 lab=SLB}
C {devices/iopin.sym} -160 -240 0 0 {name=p8 lab=VDDSL}
C {devices/iopin.sym} -160 -200 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -160 -160 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l11 sig_type=std_logic lab=KEY}
C {devices/lab_pin.sym} 120 -450 1 0 {name=l12 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 120 -190 3 0 {name=l13 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l14 sig_type=std_logic lab=LE_N}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l15 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 160 -400 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -240 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -450 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -190 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l20 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l21 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l22 sig_type=std_logic lab=KFP}
C {devices/lab_pin.sym} 700 -340 2 0 {name=l23 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l24 sig_type=std_logic lab=KFN}
C {devices/lab_pin.sym} 660 -570 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -420 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -260 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -110 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l29 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l30 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l31 sig_type=std_logic lab=LE_N}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l32 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 80 310 0 0 {name=l33 sig_type=std_logic lab=KMASK}
C {devices/lab_pin.sym} 120 190 1 0 {name=l34 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 120 450 3 0 {name=l35 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 60 240 0 0 {name=l36 sig_type=std_logic lab=LE_N}
C {devices/lab_pin.sym} 60 400 0 0 {name=l37 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 160 240 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 400 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 190 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 450 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 240 0 0 {name=l42 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 420 310 2 0 {name=l43 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 600 170 0 0 {name=l44 sig_type=std_logic lab=MFP}
C {devices/lab_pin.sym} 700 300 2 0 {name=l45 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 600 430 0 0 {name=l46 sig_type=std_logic lab=MFN}
C {devices/lab_pin.sym} 660 70 1 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 220 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 380 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 530 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 120 0 0 {name=l51 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 600 220 0 0 {name=l52 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 600 380 0 0 {name=l53 sig_type=std_logic lab=LE_N}
C {devices/lab_pin.sym} 600 480 0 0 {name=l54 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 960 -470 0 0 {name=l55 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 1300 -340 2 0 {name=l56 sig_type=std_logic lab=SLX}
C {devices/lab_pin.sym} 1020 -570 1 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -420 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -210 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -210 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l61 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l62 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l63 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l64 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 960 170 0 0 {name=l65 sig_type=std_logic lab=BP1}
C {devices/lab_pin.sym} 1300 300 2 0 {name=l66 sig_type=std_logic lab=SLBX}
C {devices/lab_pin.sym} 1020 70 1 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 220 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 430 3 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 430 3 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 120 0 0 {name=l71 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 960 220 0 0 {name=l72 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 960 380 0 0 {name=l73 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l74 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1560 -190 0 0 {name=l75 sig_type=std_logic lab=SAN}
C {devices/lab_pin.sym} 1620 -450 1 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 -450 1 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -240 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -90 3 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l80 sig_type=std_logic lab=SLEN}
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l81 sig_type=std_logic lab=SLX}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l82 sig_type=std_logic lab=SLEN}
C {devices/lab_pin.sym} 1560 -140 0 0 {name=l83 sig_type=std_logic lab=SLX}
C {devices/lab_pin.sym} 2120 -450 1 0 {name=l84 sig_type=std_logic lab=VDDSL}
C {devices/lab_pin.sym} 2160 -400 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -190 3 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l87 sig_type=std_logic lab=SL_N}
C {devices/lab_pin.sym} 2160 -330 2 0 {name=l88 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l89 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 1620 190 1 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 190 1 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 400 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 550 3 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 240 0 0 {name=l94 sig_type=std_logic lab=SLEN}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l95 sig_type=std_logic lab=SLBX}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l96 sig_type=std_logic lab=SLEN}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l97 sig_type=std_logic lab=SLBX}
C {devices/lab_pin.sym} 2120 190 1 0 {name=l98 sig_type=std_logic lab=VDDSL}
C {devices/lab_pin.sym} 2160 240 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 450 3 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l101 sig_type=std_logic lab=SLB_N}
C {devices/lab_pin.sym} 2160 310 2 0 {name=l102 sig_type=std_logic lab=SLB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MKTP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MKTN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MKIP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=MKIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -520 0 0 {name=MKFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -420 0 0 {name=MKFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -260 0 0 {name=MKFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -160 0 0 {name=MKFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MMTP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MMTN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=MMIP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MMIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MMFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=MMFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 380 0 0 {name=MMFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=MMFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -520 0 0 {name=MXP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=MXP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=MXN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -260 0 0 {name=MXN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MBP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MBP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MBN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1240 380 0 0 {name=MBN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MSAP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -400 0 0 {name=MSAP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=MSAN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MSAN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MSOP
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MSON
W=1.75
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MSBP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1840 240 0 0 {name=MSBP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MSBN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MSBN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MSBOP
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MSBON
W=1.75
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
