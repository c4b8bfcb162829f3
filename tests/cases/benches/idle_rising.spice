* Input current of 1 nA per volt of VC, so the highest stored level draws the most; VC holds on 1 pF.
.subckt memristor plus minus decay vnw vss
gleak plus vss vc vss 1n
cvc vc vss 1p
rvc vc vss 1e15
rx x vss 1meg
.ends
