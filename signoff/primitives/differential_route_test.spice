* Differential route test instance: SL and SLB around a U-turn with a detour, each driven by
* one inverter and loading one inverter
.subckt differential_route_test A AB Y YB SL SLB VDD VSS
XN1 SL A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP1 SL A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN2 SLB AB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP2 SLB AB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN3 Y SL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP3 Y SL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN4 YB SLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP4 YB SLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
