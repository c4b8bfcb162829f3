* One long PMOS drawn as two gate segments in series, for the guard cases
.subckt case D G S B
XM1_0_0 M1_0_1 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.4
XM1_0_1 D G M1_0_1 B sky130_fd_pr__pfet_01v8 w=1 l=0.4
.ends case
