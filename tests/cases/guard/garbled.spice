* One PMOS on a line that the parser cannot read
.subckt case D G S B
M1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.4
.ends case
