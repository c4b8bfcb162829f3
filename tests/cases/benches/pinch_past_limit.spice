* 1 Mohm with 11.143 pF across it: w C R = 0.0210046 at 300 Hz, so the zero-crossing share is 2.10 %.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
cload plus minus 11.1432p
rvc vc vss 1meg
rx x vss 1meg
.ends
