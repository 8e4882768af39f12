LAGRIM reverse: does a full opposite rotation turn by itself
.include benches/top.inc
.param split=0

* seeded start in the opposite rotation: en high throughout, a decaying 2 mA burst with
* each tank node leading the one before it by 60 deg
ven ens 0 {vdd}
ren ens en 1k
ir1 0 t1p sin(0 2m 2.4g 0 1g 0)
ir2 0 t2p sin(0 2m 2.4g 0 1g 60)
ir3 0 t3p sin(0 2m 2.4g 0 1g 120)
ir4 0 t1n sin(0 2m 2.4g 0 1g 180)
ir5 0 t2n sin(0 2m 2.4g 0 1g 240)
ir6 0 t3n sin(0 2m 2.4g 0 1g 300)

.control
save v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=8

* codes 0 and 7 at the lowest split, where the lag's selection is weakest
foreach c 0 7
  alterparam code=$c
  reset
  tran 5p 40n
  wrdata reverse{$c}.txt v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
  destroy all
end
.endc
.end
