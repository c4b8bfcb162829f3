* One PMOS and one NMOS, for the guard cases
.subckt case IN OUT VDD VSS
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.4
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.4
.ends case
