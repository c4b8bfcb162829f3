* X follows a low-pass copy of the input (w R C = 0.1 at 300 Hz), 0.519 V per volt, above VNW.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
rlow plus low 100k
clow low minus 530.516p
ex x vnw low minus 0.519
rvc vc vss 1meg
.ends
