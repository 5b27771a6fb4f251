v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverse} 60 -800 0 0 0.4 0.4 {}
T {SE latch} 320 -800 0 0 0.4 0.4 {}
T {search-active} 1220 -800 0 0 0.4 0.4 {}
T {searchline enable} 2220 -800 0 0 0.4 0.4 {}
T {key latch enable} 60 0 0 0 0.4 0.4 {}
T {window} 900 0 0 0 0.4 0.4 {}
T {precharge} 2040 0 0 0 0.4 0.4 {}
T {replica sense stage and capture path} 60 640 0 0 0.4 0.4 {}
T {strobe} 1220 640 0 0 0.4 0.4 {}
N 120 -370 120 -270 {lab=CLK_N}
N 80 -400 80 -240 {lab=CLK}
N 120 -450 120 -430 {lab=VDD}
N 120 -210 120 -190 {lab=VSS}
N 120 -400 200 -400 {lab=VDD}
N 200 -430 200 -400 {lab=VDD}
N 120 -430 200 -430 {lab=VDD}
N 120 -240 200 -240 {lab=VSS}
N 200 -240 200 -210 {lab=VSS}
N 120 -210 200 -210 {lab=VSS}
N 60 -400 80 -400 {lab=CLK}
N 120 -330 160 -330 {lab=CLK_N}
N 380 -370 380 -270 {lab=SE}
N 340 -330 380 -330 {lab=SE}
N 380 -450 380 -430 {lab=SEL}
N 380 -210 380 -190 {lab=SEL}
N 320 -400 340 -400 {lab=CLK}
N 320 -240 340 -240 {lab=CLK_N}
N 380 -400 420 -400 {lab=VDD}
N 380 -240 420 -240 {lab=VSS}
N 640 -370 640 -270 {lab=SEL_N}
N 600 -400 600 -240 {lab=SEL}
N 640 -450 640 -430 {lab=VDD}
N 640 -210 640 -190 {lab=VSS}
N 640 -400 720 -400 {lab=VDD}
N 720 -430 720 -400 {lab=VDD}
N 640 -430 720 -430 {lab=VDD}
N 640 -240 720 -240 {lab=VSS}
N 720 -240 720 -210 {lab=VSS}
N 640 -210 720 -210 {lab=VSS}
N 580 -400 600 -400 {lab=SEL}
N 640 -330 680 -330 {lab=SEL_N}
N 920 -490 920 -450 {lab=EFP}
N 860 -470 920 -470 {lab=EFP}
N 920 -390 920 -290 {lab=SEL}
N 920 -340 960 -340 {lab=SEL}
N 920 -230 920 -190 {lab=EFN}
N 860 -210 920 -210 {lab=EFN}
N 920 -570 920 -550 {lab=VDD}
N 920 -520 1000 -520 {lab=VDD}
N 1000 -550 1000 -520 {lab=VDD}
N 920 -550 1000 -550 {lab=VDD}
N 920 -420 960 -420 {lab=VDD}
N 920 -260 960 -260 {lab=VSS}
N 920 -160 1000 -160 {lab=VSS}
N 1000 -160 1000 -130 {lab=VSS}
N 920 -130 1000 -130 {lab=VSS}
N 920 -130 920 -110 {lab=VSS}
N 860 -520 880 -520 {lab=SEL_N}
N 860 -420 880 -420 {lab=CLK_N}
N 860 -260 880 -260 {lab=CLK}
N 860 -160 880 -160 {lab=SEL_N}
N 1280 -610 1280 -590 {lab=VDD}
N 1280 -560 1360 -560 {lab=VDD}
N 1360 -590 1360 -560 {lab=VDD}
N 1280 -590 1360 -590 {lab=VDD}
N 1220 -560 1240 -560 {lab=CLK}
N 1520 -710 1520 -690 {lab=VDD}
N 1520 -660 1600 -660 {lab=VDD}
N 1600 -690 1600 -660 {lab=VDD}
N 1520 -690 1600 -690 {lab=VDD}
N 1460 -660 1480 -660 {lab=SEL}
N 1520 -630 1520 -590 {lab=AP3}
N 1520 -610 1560 -610 {lab=AP3}
N 1460 -560 1480 -560 {lab=SA}
N 1520 -560 1560 -560 {lab=VDD}
N 1280 -530 1280 -470 {lab=AP1}
N 1520 -530 1520 -470 {lab=AP1}
N 1280 -500 1520 -500 {lab=AP1}
N 1220 -500 1280 -500 {lab=AP1}
N 1220 -440 1240 -440 {lab=SA}
N 1280 -440 1320 -440 {lab=VDD}
N 1460 -440 1480 -440 {lab=SAE_N}
N 1520 -440 1560 -440 {lab=VDD}
N 1280 -410 1280 -330 {lab=SA_N}
N 1520 -410 1520 -370 {lab=SA_N}
N 1280 -370 1760 -370 {lab=SA_N}
N 1760 -370 1760 -330 {lab=SA_N}
N 1760 -370 1800 -370 {lab=SA_N}
N 1220 -300 1240 -300 {lab=CLK}
N 1280 -300 1320 -300 {lab=VSS}
N 1280 -270 1280 -230 {lab=AN1}
N 1280 -250 1520 -250 {lab=AN1}
N 1520 -250 1520 -230 {lab=AN1}
N 1220 -250 1280 -250 {lab=AN1}
N 1220 -200 1240 -200 {lab=SEL}
N 1280 -200 1360 -200 {lab=VSS}
N 1360 -200 1360 -170 {lab=VSS}
N 1280 -170 1360 -170 {lab=VSS}
N 1280 -170 1280 -150 {lab=VSS}
N 1460 -200 1480 -200 {lab=SA}
N 1520 -200 1600 -200 {lab=VSS}
N 1600 -200 1600 -170 {lab=VSS}
N 1520 -170 1600 -170 {lab=VSS}
N 1520 -170 1520 -150 {lab=VSS}
N 1700 -300 1720 -300 {lab=SA}
N 1760 -300 1800 -300 {lab=VSS}
N 1760 -270 1760 -230 {lab=AN2}
N 1700 -250 1760 -250 {lab=AN2}
N 1700 -200 1720 -200 {lab=SAE_N}
N 1760 -200 1840 -200 {lab=VSS}
N 1840 -200 1840 -170 {lab=VSS}
N 1760 -170 1840 -170 {lab=VSS}
N 1760 -170 1760 -150 {lab=VSS}
N 2020 -370 2020 -270 {lab=SA}
N 1980 -400 1980 -240 {lab=SA_N}
N 2020 -450 2020 -430 {lab=VDD}
N 2020 -210 2020 -190 {lab=VSS}
N 2020 -400 2100 -400 {lab=VDD}
N 2100 -430 2100 -400 {lab=VDD}
N 2020 -430 2100 -430 {lab=VDD}
N 2020 -240 2100 -240 {lab=VSS}
N 2100 -240 2100 -210 {lab=VSS}
N 2020 -210 2100 -210 {lab=VSS}
N 1960 -400 1980 -400 {lab=SA_N}
N 2020 -330 2060 -330 {lab=SA}
N 2280 -370 2280 -270 {lab=SLEN}
N 2240 -400 2240 -240 {lab=SA_N}
N 2280 -450 2280 -430 {lab=VDD}
N 2280 -210 2280 -190 {lab=VSS}
N 2280 -400 2360 -400 {lab=VDD}
N 2360 -430 2360 -400 {lab=VDD}
N 2280 -430 2360 -430 {lab=VDD}
N 2280 -240 2360 -240 {lab=VSS}
N 2360 -240 2360 -210 {lab=VSS}
N 2280 -210 2360 -210 {lab=VSS}
N 2220 -400 2240 -400 {lab=SA_N}
N 2280 -330 2320 -330 {lab=SLEN}
N 120 150 120 190 {lab=LP1}
N 60 170 120 170 {lab=LP1}
N 120 250 120 350 {lab=LE}
N 120 300 360 300 {lab=LE}
N 360 300 360 350 {lab=LE}
N 360 300 400 300 {lab=LE}
N 120 70 120 90 {lab=VDD}
N 120 120 200 120 {lab=VDD}
N 200 90 200 120 {lab=VDD}
N 120 90 200 90 {lab=VDD}
N 120 220 160 220 {lab=VDD}
N 120 380 200 380 {lab=VSS}
N 200 380 200 410 {lab=VSS}
N 120 410 200 410 {lab=VSS}
N 120 410 120 430 {lab=VSS}
N 360 380 440 380 {lab=VSS}
N 440 380 440 410 {lab=VSS}
N 360 410 440 410 {lab=VSS}
N 360 410 360 430 {lab=VSS}
N 60 120 80 120 {lab=CLK}
N 60 220 80 220 {lab=SA}
N 60 380 80 380 {lab=CLK}
N 300 380 320 380 {lab=SA}
N 640 270 640 370 {lab=LE_N}
N 600 240 600 400 {lab=LE}
N 640 190 640 210 {lab=VDD}
N 640 430 640 450 {lab=VSS}
N 640 240 720 240 {lab=VDD}
N 720 210 720 240 {lab=VDD}
N 640 210 720 210 {lab=VDD}
N 640 400 720 400 {lab=VSS}
N 720 400 720 430 {lab=VSS}
N 640 430 720 430 {lab=VSS}
N 580 240 600 240 {lab=LE}
N 640 310 680 310 {lab=LE_N}
N 980 150 980 190 {lab=WP1}
N 920 170 980 170 {lab=WP1}
N 980 250 980 350 {lab=WIN0}
N 980 300 1220 300 {lab=WIN0}
N 1220 300 1220 350 {lab=WIN0}
N 1220 300 1260 300 {lab=WIN0}
N 980 70 980 90 {lab=VDD}
N 980 120 1060 120 {lab=VDD}
N 1060 90 1060 120 {lab=VDD}
N 980 90 1060 90 {lab=VDD}
N 980 220 1020 220 {lab=VDD}
N 980 380 1060 380 {lab=VSS}
N 1060 380 1060 410 {lab=VSS}
N 980 410 1060 410 {lab=VSS}
N 980 410 980 430 {lab=VSS}
N 1220 380 1300 380 {lab=VSS}
N 1300 380 1300 410 {lab=VSS}
N 1220 410 1300 410 {lab=VSS}
N 1220 410 1220 430 {lab=VSS}
N 920 120 940 120 {lab=SA_N}
N 920 220 940 220 {lab=SAE}
N 920 380 940 380 {lab=SA_N}
N 1160 380 1180 380 {lab=SAE}
N 1500 270 1500 370 {lab=WIN_N}
N 1460 240 1460 400 {lab=WIN0}
N 1500 190 1500 210 {lab=VDD}
N 1500 430 1500 450 {lab=VSS}
N 1500 240 1580 240 {lab=VDD}
N 1580 210 1580 240 {lab=VDD}
N 1500 210 1580 210 {lab=VDD}
N 1500 400 1580 400 {lab=VSS}
N 1580 400 1580 430 {lab=VSS}
N 1500 430 1580 430 {lab=VSS}
N 1440 240 1460 240 {lab=WIN0}
N 1500 310 1540 310 {lab=WIN_N}
N 1760 270 1760 370 {lab=WIN}
N 1720 240 1720 400 {lab=WIN_N}
N 1760 190 1760 210 {lab=VDD}
N 1760 430 1760 450 {lab=VSS}
N 1760 240 1840 240 {lab=VDD}
N 1840 210 1840 240 {lab=VDD}
N 1760 210 1840 210 {lab=VDD}
N 1760 400 1840 400 {lab=VSS}
N 1840 400 1840 430 {lab=VSS}
N 1760 430 1840 430 {lab=VSS}
N 1700 240 1720 240 {lab=WIN_N}
N 1760 310 1800 310 {lab=WIN}
N 2120 270 2120 370 {lab=RSL_N}
N 2080 240 2080 400 {lab=RSL}
N 2120 190 2120 210 {lab=VDD}
N 2120 430 2120 450 {lab=VSS}
N 2120 240 2200 240 {lab=VDD}
N 2200 210 2200 240 {lab=VDD}
N 2120 210 2200 210 {lab=VDD}
N 2120 400 2200 400 {lab=VSS}
N 2200 400 2200 430 {lab=VSS}
N 2120 430 2200 430 {lab=VSS}
N 2060 240 2080 240 {lab=RSL}
N 2120 310 2160 310 {lab=RSL_N}
N 2400 270 2400 370 {lab=PRE_N}
N 2400 320 2640 320 {lab=PRE_N}
N 2640 270 2640 320 {lab=PRE_N}
N 2640 320 2680 320 {lab=PRE_N}
N 2400 430 2400 470 {lab=PN1}
N 2340 450 2400 450 {lab=PN1}
N 2400 190 2400 210 {lab=VDD}
N 2400 240 2480 240 {lab=VDD}
N 2480 210 2480 240 {lab=VDD}
N 2400 210 2480 210 {lab=VDD}
N 2640 190 2640 210 {lab=VDD}
N 2640 240 2720 240 {lab=VDD}
N 2720 210 2720 240 {lab=VDD}
N 2640 210 2720 210 {lab=VDD}
N 2400 400 2440 400 {lab=VSS}
N 2400 500 2480 500 {lab=VSS}
N 2480 500 2480 530 {lab=VSS}
N 2400 530 2480 530 {lab=VSS}
N 2400 530 2400 550 {lab=VSS}
N 2340 240 2360 240 {lab=SA_N}
N 2580 240 2600 240 {lab=RSL_N}
N 2340 400 2360 400 {lab=SA_N}
N 2340 500 2360 500 {lab=RSL_N}
N 120 910 120 1010 {lab=RSO}
N 80 880 80 1040 {lab=RML}
N 120 830 120 850 {lab=VDD}
N 120 1070 120 1090 {lab=VSS}
N 120 880 200 880 {lab=VDD}
N 200 850 200 880 {lab=VDD}
N 120 850 200 850 {lab=VDD}
N 120 1040 200 1040 {lab=VSS}
N 200 1040 200 1070 {lab=VSS}
N 120 1070 200 1070 {lab=VSS}
N 60 880 80 880 {lab=RML}
N 120 950 160 950 {lab=RSO}
N 380 910 380 1010 {lab=RSO}
N 340 950 380 950 {lab=RSO}
N 380 830 380 850 {lab=RQ}
N 380 1070 380 1090 {lab=RQ}
N 320 880 340 880 {lab=VSS}
N 320 1040 340 1040 {lab=VDD}
N 380 880 420 880 {lab=VDD}
N 380 1040 420 1040 {lab=VSS}
N 640 910 640 1010 {lab=RMATCH}
N 600 880 600 1040 {lab=RQ}
N 640 830 640 850 {lab=VDD}
N 640 1070 640 1090 {lab=VSS}
N 640 880 720 880 {lab=VDD}
N 720 850 720 880 {lab=VDD}
N 640 850 720 850 {lab=VDD}
N 640 1040 720 1040 {lab=VSS}
N 720 1040 720 1070 {lab=VSS}
N 640 1070 720 1070 {lab=VSS}
N 580 880 600 880 {lab=RQ}
N 640 950 680 950 {lab=RMATCH}
N 920 790 920 830 {lab=RFP}
N 860 810 920 810 {lab=RFP}
N 920 890 920 990 {lab=RQ}
N 920 940 960 940 {lab=RQ}
N 920 1050 920 1090 {lab=RFN}
N 860 1070 920 1070 {lab=RFN}
N 920 710 920 730 {lab=VDD}
N 920 760 1000 760 {lab=VDD}
N 1000 730 1000 760 {lab=VDD}
N 920 730 1000 730 {lab=VDD}
N 920 860 960 860 {lab=VDD}
N 920 1020 960 1020 {lab=VSS}
N 920 1120 1000 1120 {lab=VSS}
N 1000 1120 1000 1150 {lab=VSS}
N 920 1150 1000 1150 {lab=VSS}
N 920 1150 920 1170 {lab=VSS}
N 860 760 880 760 {lab=RMATCH}
N 860 860 880 860 {lab=VDD}
N 860 1020 880 1020 {lab=VSS}
N 860 1120 880 1120 {lab=RMATCH}
N 1280 910 1280 1010 {lab=SAE}
N 1240 880 1240 1040 {lab=RMATCH}
N 1280 830 1280 850 {lab=VDD}
N 1280 1070 1280 1090 {lab=VSS}
N 1280 880 1360 880 {lab=VDD}
N 1360 850 1360 880 {lab=VDD}
N 1280 850 1360 850 {lab=VDD}
N 1280 1040 1360 1040 {lab=VSS}
N 1360 1040 1360 1070 {lab=VSS}
N 1280 1070 1360 1070 {lab=VSS}
N 1220 880 1240 880 {lab=RMATCH}
N 1280 950 1320 950 {lab=SAE}
N 1540 910 1540 1010 {lab=SAE_N}
N 1500 880 1500 1040 {lab=SAE}
N 1540 830 1540 850 {lab=VDD}
N 1540 1070 1540 1090 {lab=VSS}
N 1540 880 1620 880 {lab=VDD}
N 1620 850 1620 880 {lab=VDD}
N 1540 850 1620 850 {lab=VDD}
N 1540 1040 1620 1040 {lab=VSS}
N 1620 1040 1620 1070 {lab=VSS}
N 1540 1070 1620 1070 {lab=VSS}
N 1480 880 1500 880 {lab=SAE}
N 1540 950 1580 950 {lab=SAE_N}
C {devices/ipin.sym} -160 -520 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -160 -480 0 0 {name=p2 lab=SE}
C {devices/ipin.sym} -160 -440 0 0 {name=p3 lab=RML}
C {devices/ipin.sym} -160 -400 0 0 {name=p4 lab=RSL}
C {devices/opin.sym} -160 -360 0 0 {name=p5 lab=SLEN}
C {devices/opin.sym} -160 -320 0 0 {name=p6 lab=LE}
C {devices/opin.sym} -160 -280 0 0 {name=p7 lab=LE_N}
C {devices/opin.sym} -160 -240 0 0 {name=p8 lab=PRE_N}
C {devices/opin.sym} -160 -200 0 0 {name=p9 lab=WIN}
C {devices/opin.sym} -160 -160 0 0 {name=p10 lab=WIN_N}
C {devices/opin.sym} -160 -120 0 0 {name=p11 lab=SAE}
C {devices/iopin.sym} -160 -80 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -160 -40 0 0 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 120 -450 1 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -190 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 160 -330 2 0 {name=l17 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l18 sig_type=std_logic lab=SE}
C {devices/lab_pin.sym} 380 -450 1 0 {name=l19 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 380 -190 3 0 {name=l20 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l22 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -450 1 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -190 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l27 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 680 -330 2 0 {name=l28 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 860 -470 0 0 {name=l29 sig_type=std_logic lab=EFP}
C {devices/lab_pin.sym} 960 -340 2 0 {name=l30 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 860 -210 0 0 {name=l31 sig_type=std_logic lab=EFN}
C {devices/lab_pin.sym} 920 -570 1 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -420 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -260 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -110 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l36 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l37 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 860 -260 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l39 sig_type=std_logic lab=SEL_N}
C {devices/lab_pin.sym} 1280 -610 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1520 -710 1 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -660 0 0 {name=l43 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1560 -610 2 0 {name=l44 sig_type=std_logic lab=AP3}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l45 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1560 -560 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l47 sig_type=std_logic lab=AP1}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l48 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1320 -440 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l50 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1560 -440 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -370 2 0 {name=l52 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 -300 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l55 sig_type=std_logic lab=AN1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l56 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1280 -150 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l58 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1520 -150 3 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l60 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1800 -300 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l62 sig_type=std_logic lab=AN2}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l63 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1760 -150 3 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -450 1 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -190 3 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=l67 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 2060 -330 2 0 {name=l68 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 2280 -450 1 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -190 3 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l71 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 2320 -330 2 0 {name=l72 sig_type=std_logic lab=SLEN}
C {devices/lab_pin.sym} 60 170 0 0 {name=l73 sig_type=std_logic lab=LP1}
C {devices/lab_pin.sym} 400 300 2 0 {name=l74 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 120 70 1 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 220 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 430 3 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 430 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 120 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 220 0 0 {name=l80 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 60 380 0 0 {name=l81 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 300 380 0 0 {name=l82 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 640 190 1 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 450 3 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 240 0 0 {name=l85 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 680 310 2 0 {name=l86 sig_type=std_logic lab=LE_N}
C {devices/lab_pin.sym} 920 170 0 0 {name=l87 sig_type=std_logic lab=WP1}
C {devices/lab_pin.sym} 1260 300 2 0 {name=l88 sig_type=std_logic lab=WIN0}
C {devices/lab_pin.sym} 980 70 1 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 430 3 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 430 3 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 120 0 0 {name=l93 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 920 220 0 0 {name=l94 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 920 380 0 0 {name=l95 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l96 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1500 190 1 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 450 3 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 240 0 0 {name=l99 sig_type=std_logic lab=WIN0}
C {devices/lab_pin.sym} 1540 310 2 0 {name=l100 sig_type=std_logic lab=WIN_N}
C {devices/lab_pin.sym} 1760 190 1 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 450 3 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l103 sig_type=std_logic lab=WIN_N}
C {devices/lab_pin.sym} 1800 310 2 0 {name=l104 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 2120 190 1 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 450 3 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 240 0 0 {name=l107 sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 2160 310 2 0 {name=l108 sig_type=std_logic lab=RSL_N}
C {devices/lab_pin.sym} 2680 320 2 0 {name=l109 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2340 450 0 0 {name=l110 sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 2400 190 1 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 190 1 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2440 400 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 550 3 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 240 0 0 {name=l115 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 2580 240 0 0 {name=l116 sig_type=std_logic lab=RSL_N}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l117 sig_type=std_logic lab=SA_N}
C {devices/lab_pin.sym} 2340 500 0 0 {name=l118 sig_type=std_logic lab=RSL_N}
C {devices/lab_pin.sym} 120 830 1 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1090 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 880 0 0 {name=l121 sig_type=std_logic lab=RML}
C {devices/lab_pin.sym} 160 950 2 0 {name=l122 sig_type=std_logic lab=RSO}
C {devices/lab_pin.sym} 340 950 0 0 {name=l123 sig_type=std_logic lab=RSO}
C {devices/lab_pin.sym} 380 830 1 0 {name=l124 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 380 1090 3 0 {name=l125 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 320 880 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 880 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1040 2 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 830 1 0 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1090 3 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 880 0 0 {name=l132 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 680 950 2 0 {name=l133 sig_type=std_logic lab=RMATCH}
C {devices/lab_pin.sym} 860 810 0 0 {name=l134 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 960 940 2 0 {name=l135 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l136 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 920 710 1 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 860 2 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1020 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1170 3 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 760 0 0 {name=l141 sig_type=std_logic lab=RMATCH}
C {devices/lab_pin.sym} 860 860 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1020 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l144 sig_type=std_logic lab=RMATCH}
C {devices/lab_pin.sym} 1280 830 1 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1090 3 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l147 sig_type=std_logic lab=RMATCH}
C {devices/lab_pin.sym} 1320 950 2 0 {name=l148 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1540 830 1 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 1090 3 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l151 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1580 950 2 0 {name=l152 sig_type=std_logic lab=SAE_N}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MCKP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MCKN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=METP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=METN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=MEIP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MEIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=MEFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=MEFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MEFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MEFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -560 0 0 {name=MAP1
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -660 0 0 {name=MAP2
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=MAP3
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -440 0 0 {name=MAP4
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=MAP5
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -300 0 0 {name=MAN1
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MAN2
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MAN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -300 0 0 {name=MAN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=MAN5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MSAP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=MSAN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -400 0 0 {name=MENP
W=12
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -240 0 0 {name=MENN
W=6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MLP1
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=MLP2
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MLN1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 380 0 0 {name=MLN2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 240 0 0 {name=MLBP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MLBN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=MWP1
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MWP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 380 0 0 {name=MWN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MWN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 240 0 0 {name=MWBP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 400 0 0 {name=MWBN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 240 0 0 {name=MWCP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 400 0 0 {name=MWCN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MRIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MRIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2380 240 0 0 {name=MPP1
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2620 240 0 0 {name=MPP2
W=3.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2380 400 0 0 {name=MPN1
W=3.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2380 500 0 0 {name=MPN2
W=3.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MRSP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=MRSN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=MRTP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MRTN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 880 0 0 {name=MROP
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=MRON
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=MRFP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 860 0 0 {name=MRFP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=MRFN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MRFN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MEAP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MEAN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1520 880 0 0 {name=MEBP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1040 0 0 {name=MEBN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
