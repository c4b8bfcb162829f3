* 50 pA pushed out of PLUS, a small negative input current.
.subckt memristor plus minus decay vnw vss
ileak vss plus 50p
rvc vc vss 1meg
rx x vss 1meg
.ends
