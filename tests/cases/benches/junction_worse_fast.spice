* X follows a high-pass copy of the input (w R C = 0.1 at 300 Hz), 0.731 V per volt, above VNW.
.subckt memristor plus minus decay vnw vss
rload plus minus 1meg
chigh plus high 530.516p
rhigh high minus 100k
ex x vnw high minus 0.731
rvc vc vss 1meg
.ends
