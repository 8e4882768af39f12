LAGRIM startup: enable to six outputs in the designed rotation
.include benches/top.inc
.include benches/noise.inc
.param burst=0 again=0

* enable at 1 ns through 1 kohm; with again=1, disable at 14 ns and enable again at 15 ns
ven ens 0 pwl(0 0 1n 0 1.1n {vdd} 14n {vdd} 14.1n {vdd*(1-again)} 15n {vdd*(1-again)} 15.1n {vdd})
ren ens en 1k

* a start toward the opposite rotation: a 0.2 mA burst from enable, decaying in 10 ns,
* with each tank node leading the one before it by 60 deg; while the tails come up it
* still drives 0.1 mA, fifty times the tank noise's sigma, so it sets the rotation
* that the oscillation would grow from without the kick
io1 0 t1p sin(0 {burst} 2.4g 1.1n 1e8 0)
io2 0 t2p sin(0 {burst} 2.4g 1.1n 1e8 60)
io3 0 t3p sin(0 {burst} 2.4g 1.1n 1e8 120)
io4 0 t1n sin(0 {burst} 2.4g 1.1n 1e8 180)
io5 0 t2n sin(0 {burst} 2.4g 1.1n 1e8 240)
io6 0 t3n sin(0 {burst} 2.4g 1.1n 1e8 300)

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(en) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=8

* a 10 ps step: start-up is read to the cycle, and at tt every start-up time was within
* 4 ps of a 5 ps step's, at a quarter less CPU time (development runs)

* codes 0 and 7 at both split extremes, from noise
foreach c 0 7
  foreach s 0 3
    alterparam code=$c
    alterparam split=$s
    alterparam burst=0
    alterparam again=0
    reset
    tran 10p 18n
    wrdata startup_c{$c}_s{$s}.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
    destroy all
  end
end

* the opposite-rotation start at the lowest split, where selection is weakest
foreach c 0 7
  alterparam code=$c
  alterparam split=0
  alterparam burst=0.2m
  alterparam again=0
  reset
  tran 10p 18n
  wrdata startup_c{$c}_reverse.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
  destroy all
end

* a second enable 1 ns after a disable, while the tanks still ring; the file starts after
* the disable, so that its first enable is the second one
alterparam code=7
alterparam split=0
alterparam burst=0
alterparam again=1
reset
tran 10p 33n 14.5n
wrdata startup_c7_again.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
destroy all
.endc
.end
