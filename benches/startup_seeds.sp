LAGRIM startup seeds: noise starts at the lowest split, codes 0 and 7, one seed a run
.include benches/top.inc
.include benches/noise.inc

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

.control
save v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=8

* the sample's seed draws the tank noise, and its mismatch
foreach c 0 7
  alterparam code=$c
  alterparam split=0
  reset
  tran 5p 14n
  wrdata seeds_c{$c}.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
  destroy all
end
.endc
.end
