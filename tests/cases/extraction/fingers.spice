* two-finger nfet with a dummy, in the form that signoff extract writes
.subckt pair out vss in
X0 out__a_1_1t0 in__a_2_2t0 vss__label1xt0 vss__label1xt9 sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.2 ps=1.8 w=1 l=0.5
X1 vss__label1xt1 in__a_2_2t1 out__a_1_1t1 vss__label1xt9 sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.3 ps=2.6 w=1 l=0.5
X2 out__a_1_1t2 out__a_1_1t2 out__a_1_1t2 vss__label1xt9 sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0 ps=0 w=1 l=0.5
Rw0 vss__label1xt0 vss__label1xt2 10
Rw1 vss__label1xt1 vss__label1xt2 10
Rw2 vss__label1xt2 vss 5
Rw3 vss__label1xt9 vss 20
Rw4 out__a_1_1t0 out__a_1_1t1 4
Rw5 out__a_1_1t1 out__a_1_1t2 2
Rw6 out__a_1_1t2 out 1
Rw7 in__a_2_2t0 in__a_2_2t1 100
Rw8 in__a_2_2t1 in 50
Cw0 out__a_1_1t2 vss__label1xt2 2e-15
Cw1 in__a_2_2t0 out__a_1_1t0 1e-15
.ends pair
