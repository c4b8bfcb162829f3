* 1 Mohm, with 8 pF of current only while V(PLUS, MINUS) rises and 2 pF only while it falls.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
bedge plus minus i = 8p * max(ddt(v(plus, minus)), 0) + 2p * min(ddt(v(plus, minus)), 0)
rvc vc vss 1meg
rx x vss 1meg
.ends
