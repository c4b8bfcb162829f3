* 1.1 nA drawn from PLUS to VSS whatever the mode.
.subckt memristor plus minus decay vnw vss
ileak plus vss 1.1n
rvc vc vss 1meg
rx x vss 1meg
.ends
