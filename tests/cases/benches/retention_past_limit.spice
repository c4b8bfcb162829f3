* Conductance of 1 uS per volt of VC, with VC decaying on 1 nF through 90.42 Gohm: G falls 1.10 % between the reads.
.subckt memristor plus minus decay vnw vss
bread plus minus i = 1u * v(vc, vss) * v(plus, minus)
cvc vc vss 1n
rvc vc vss 90.42g
rx x vss 1meg
.ends
