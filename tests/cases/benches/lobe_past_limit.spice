* 1 Mohm in series with 360.37 pF: w C R = 0.6793 at 300 Hz, so the loop area at 3 kHz is 31.0 % of that at 300 Hz.
.subckt memristor plus minus decay vnw vss
rload plus middle 1meg
cload middle minus 360.37p
rvc vc vss 1meg
rx x vss 1meg
.ends
