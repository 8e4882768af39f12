LAGRIM skew: spacing with 50 fF added to one tank node
.include benches/top.inc
.include benches/seeded.inc

* the specification's deliberate imbalance
cskew t1p 0 50f

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 11n 6n
wrdata skew.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
.endc
.end
