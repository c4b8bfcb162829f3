* Nothing between PLUS and MINUS.
.subckt memristor plus minus decay vnw vss
rvc vc vss 1meg
rx x vss 1meg
.ends
