* A device whose model does not exist, so ngspice cannot run the deck.
.subckt memristor plus minus decay vnw vss
xmissing plus minus no_such_model
rvc vc vss 1meg
rx x vss 1meg
.ends
