* Ideal amplifier of gain a0 with poles at 1 / (2 pi r1 c1) and 1 / (2 pi r2 c2), buffered, Rf = rf from OUT to FB.
* PROG and VDD are not used.
.subckt readout col fb out vref prog vdd vss
eamp first vss vref col {a0}
r1 first pole1 {r1}
c1 pole1 vss {c1}
ebuffer second vss pole1 vss 1
r2 second pole2 {r2}
c2 pole2 vss {c2}
eout out vss pole2 vss 1
rf out fb {rf}
rprog prog vss 1meg
rvdd vdd vss 1meg
.ends
