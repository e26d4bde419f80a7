* a stand-in for cccii_p that draws a set share of the designed 7.65 Io from vdd, for the tests of
* the benches' dead-state guard; written for the tests, no generator
.subckt cccii_p vdd vss y x z ib params: share=0.6 slope=0

* supply: Io into ib, the rest copied from it, and slope times the x current
vref ib vss 0
fsup vdd vss vref {7.65*share - 1}
fslope vdd vss vxs {slope}

* x follows y through 1 kOhm, and z copies the x current through a pole at 159 MHz, drawn from y
* so that the supply current does not move with Ix
vxs x xr 0
rx xr y 1k
fcopy vss copy vxs 1
rcopy copy vss 1k
ccopy copy vss 1p
gz y z copy vss 1m
rz z vss 100meg

* inner nets that the bias bench probes
rd1 d1 vss 1meg
rg1 g1 vss 1meg
rinp inp vss 1meg
rd3 d3 vss 1meg
rg3 g3 vss 1meg
.ends
