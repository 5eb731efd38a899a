.subckt anode in vss params: cdet=0.8p
* anode, bond and protection
cdet in vss {cdet}

* leakage out of the anode
ileak in vss {ileak}
.ends

.subckt bias_source ibias vss
* PTAT bias current from the chip's generator
bbias vss ibias i=10u*(temper+273.15)/300.15*ibias_scale
rbias ibias vss 100meg
.ends
