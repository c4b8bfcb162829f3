* Ideal amplifier of gain 1e6 whose VREF input carries a capacitive share of VDD: cup from VDD and cdown to VSS,
* with 1 GOhm from VREF for the DC level. Rf = rf from OUT to FB.
.subckt readout col fb out vref prog vdd vss
rlevel vref reference 1g
cup vdd reference {cup}
cdown reference vss {cdown}
eamp out vss reference col 1e6
rf out fb {rf}
rprog prog vss 1meg
.ends
