* Shielded wire test instance: two inverters each driving 100 um of shielded met3 into a load
* inverter, with the shields 0.3 um (W1) and 2 um (W2) from the wire
.subckt shielded_wire_test A1 Y1 A2 Y2 W1 W2 VDD VSS
XN1 W1 A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP1 W1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN2 Y1 W1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP2 Y1 W1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN3 W2 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP3 W2 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XN4 Y2 W2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XP4 Y2 W2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
