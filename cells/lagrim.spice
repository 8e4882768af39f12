* LAGRIM six-phase clock source
* out0..out5 follow P1 P2 P3 N1 N2 N3, each 60 deg after the one before.
* t1p..t3n bring the tank nodes out for characterisation loads and probes.
.subckt lagrim vdd vss ibias en b0 b1 b2 s0 s1 out0 out1 out2 out3 out4 out5
+ t1p t1n t2p t2n t3p t3n

* core
xcore t1p t1n t2p t2n t3p t3n ct1 ct2 ct3 sr1 sc1 sr2 sc2 sr3 sc3 pbias
+ k1 k2 k3 k4 k5 k6 t1 t2 t3 t4 t5 t6 t7 vdd vss lagrim_core

* tank inductors
xl1 t1p t1n ct1 lagrim_ind
xl2 t2p t2n ct2 lagrim_ind
xl3 t3p t3n ct3 lagrim_ind

* tail splits, enabled by the bias, which holds them closed until the tails are off
xsp1 sr1 sc1 s0 s1 ensplit vdd vss lagrim_split
xsp2 sr2 sc2 s0 s1 ensplit vdd vss lagrim_split
xsp3 sr3 sc3 s0 s1 ensplit vdd vss lagrim_split

* bias, start-up kick and decoder
xbias ibias en pbias nbuf ensplit ready ct1 ct2 ct3 vdd vss lagrim_bias
xstart ready k1 k2 k3 k4 k5 k6 vdd vss lagrim_start
xdec b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss lagrim_dec

* buffers, each on its phase and the complement
xo0 t1p t1n out0 nbuf en vdd vss lagrim_buf
xo1 t2p t2n out1 nbuf en vdd vss lagrim_buf
xo2 t3p t3n out2 nbuf en vdd vss lagrim_buf
xo3 t1n t1p out3 nbuf en vdd vss lagrim_buf
xo4 t2n t2p out4 nbuf en vdd vss lagrim_buf
xo5 t3n t3p out5 nbuf en vdd vss lagrim_buf
.ends
