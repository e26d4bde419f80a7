cccii_p bias currents of the translinear loop
.param io=20u

* probe sizes, W and L in um, equal to the conveyor's M101, M102 and M103
.param w101=100 l101=0.5 nf101=20
.param w102=100 l102=0.5 nf102=20
.param w103=100 l103=0.35 nf103=20

vsup vdd 0 {vdd}
iib vdd ibin {io}
vib ibin ib 0
vy y 0 {vdd/2}
vz z 0 {vdd/2}
xdut vdd 0 y x z ib cccii_p

* replica probes
* Extraction renumbers the conveyor's devices, so each current is read from a copy of the same
* size whose terminals follow the device's own nets.
e101d p101d 0 xdut.d1 0 1
e101g p101g 0 xdut.g1 0 1
e101s p101s 0 y 0 1
xp101 p101d p101g p101s p101s sky130_fd_pr__nfet_01v8_lvt W={w101/nf101} L={l101} m={nf101}

e102d p102d 0 xdut.inp 0 1
e102g p102g 0 xdut.g1 0 1
e102s p102s 0 x 0 1
e102b p102b 0 y 0 1
xp102 p102d p102g p102s p102b sky130_fd_pr__nfet_01v8_lvt W={w102/nf102} L={l102} m={nf102}

e103d p103d 0 xdut.d3 0 1
e103g p103g 0 xdut.g3 0 1
e103s p103s 0 y 0 1
xp103 p103d p103g p103s p103s sky130_fd_pr__pfet_01v8_lvt W={w103/nf103} L={l103} m={nf103}

.control
* dead-state guard: a block drawing under half of its designed 7.65 Io sits in its second dc
* state, so live stays unset and every figure, which uses it, voids the run
op
let idd_share = -i(vsup)/(7.65*@iib[dc])
print idd_share
if idd_share >= 0.5
  set live = 1
end

let bias = $live*i(vib)
let i101_ratio = -i(e101d)/bias
let i103_ratio = i(e103d)/bias
let iq_ratio = -i(e102d)/bias
print i101_ratio i103_ratio iq_ratio
.endc
.end
