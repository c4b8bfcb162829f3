* One PMOS as an extraction gives it, with wiring capacitance
.subckt case D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.4
Cw0 D G 1.2e-16
Cw1 D B 3.4e-16
.ends case
