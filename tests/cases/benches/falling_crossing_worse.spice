* 1 Mohm, with 2 pF of current only while V(PLUS, MINUS) rises and 8 pF only while it falls.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
bedge plus minus i = 2p * max(ddt(v(plus, minus)), 0) + 8p * min(ddt(v(plus, minus)), 0)
rvc vc vss 1meg
rx x vss 1meg
.ends
