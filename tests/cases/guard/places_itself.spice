* A subcircuit that places itself, for the guard cases
.subckt case A B
XU1 A B case
.ends case
