* Four-finger pfet test instance of the multi-finger MOS primitive
.subckt pfet4_test D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=4
.ends
