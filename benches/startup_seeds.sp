LAGRIM startup seeds: noise starts at the lowest split, codes 0 and 7, twenty seeds
.include benches/top.inc
.include benches/noise.inc

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=8

* draw the tank noise afresh for each seed
foreach c 0 7
  foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    alterparam code=$c
    alterparam split=0
    setseed $seed
    reset
    tran 5p 14n
    wrdata seeds_c{$c}_{$seed}.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
    destroy all
  end
end
.endc
.end
