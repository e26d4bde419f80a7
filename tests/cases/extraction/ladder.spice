* a resistor ladder between two single-finger devices
.subckt ladder a b vss
X0 a__n0 a__n0 vss__n0 vss__n0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X1 b__n0 a__n0 vss__n4 vss__n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
Rw0 vss__n0 vss__n1 100
Rw1 vss__n1 vss__n2 200
Rw2 vss__n2 vss__n3 300
Rw3 vss__n3 vss__n4 400
Rw4 vss__n1 vss 10
Rw5 a__n0 a 1
Rw6 b__n0 b 1
Cw0 vss__n2 a__n0 3e-15
.ends ladder
