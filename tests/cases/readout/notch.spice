* Ideal amplifier of gain a0 with one pole at 1 / (2 pi r1 c1), Rf = rf from OUT to FB, and a series LC from FB to
* VSS that shorts the feedback at its resonance.
.subckt readout col fb out vref prog vdd vss
eamp first vss vref col {a0}
r1 first pole1 {r1}
c1 pole1 vss {c1}
eout out vss pole1 vss 1
rf out fb {rf}
lnotch fb notch {lnotch}
cnotch notch vss {cnotch}
rprog prog vss 1meg
rvdd vdd vss 1meg
.ends
