* Ideal 100 pF capacitor from PLUS to MINUS; VC and X sit on VSS.
.subckt memristor plus minus decay vnw vss
cload plus minus 100p
rvc vc vss 1meg
rx x vss 1meg
.ends
