* 1 Mohm with 530.5 pF across it, so that w C R = 1 at 300 Hz.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
cload plus minus 530.516p
rvc vc vss 1meg
rx x vss 1meg
.ends
