* 1 Mohm from PLUS to MINUS; VC and X sit on VSS.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
rvc vc vss 1meg
rx x vss 1meg
.ends
