* A unit of one NMOS placed twice, with a MiM capacitor that is no transistor, for the guard cases
.subckt unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.4
XC1 D S sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends unit
.subckt case D G S B
XU1 D G S B unit
XU2 D G S B unit
.ends case
