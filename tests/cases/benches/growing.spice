* A conductance that grows by 0.1 % of 1 uS every microsecond, so the cycles never repeat.
.subckt memristor plus minus decay vnw vss
bgrow plus minus i = 1u * v(plus, minus) * (1 + 1000 * time)
rvc vc vss 1meg
rx x vss 1meg
.ends
