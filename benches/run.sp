LAGRIM run: the whole circuit from enable, code 4, default split
.include benches/top.inc
.include benches/noise.inc

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

* a 10 ps step: at tt the power read within 0.02 % and the duty within 0.05 points of 5 ps's
* (40.921 mW against 40.914, duty 47.78 to 47.83 % against 47.82 to 47.83), at a third less
* CPU time, and all six outputs were good in both; the outputs' spacing error read 0.31 deg
* against 0.14, far inside the band that judges a good phase (development runs)

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n) v(en) v(vdd) i(vsup)
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p 40n

* power over the measured window
meas tran isupply avg i(vsup) from=30n to=40n
meas tran vsupply avg v(vdd) from=30n to=40n
let power = -isupply*vsupply*1000
echo "power_mw = $&power"

wrdata run.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
.endc
.end
