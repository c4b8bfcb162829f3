* Input current of 1 nA less 1 nA per volt of VC, so VC at VSS draws the most; VC holds on 1 pF.
.subckt memristor plus minus decay vnw vss
ileak plus vss 1n
gleak vss plus vc vss 1n
cvc vc vss 1p
rvc vc vss 1e15
rx x vss 1meg
.ends
