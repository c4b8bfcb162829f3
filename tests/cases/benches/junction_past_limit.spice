* X held 0.31 V above VNW, so its p+ would be 0.31 V forward; 1 Mohm from PLUS to MINUS.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
rvc vc vss 1meg
vforward x vnw 0.31
.ends
