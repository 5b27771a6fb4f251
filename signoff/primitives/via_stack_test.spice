* Via array test instance: a met1 to met4 stack between two wires, loaded by one nfet
.subckt via_stack_test A G VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
