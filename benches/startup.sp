LAGRIM startup: enable to six outputs in the designed rotation
.include benches/top.inc
.include benches/noise.inc
.param kick=0

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

* a start toward the opposite rotation: a 0.2 mA burst from enable, decaying in 10 ns,
* with each tank node leading the one before it by 60 deg; while the tails come up it
* still drives 0.1 mA, fifty times the tank noise's sigma, so it sets the rotation
* that the oscillation grows from
io1 0 t1p sin(0 {kick} 2.4g 1.1n 1e8 0)
io2 0 t2p sin(0 {kick} 2.4g 1.1n 1e8 60)
io3 0 t3p sin(0 {kick} 2.4g 1.1n 1e8 120)
io4 0 t1n sin(0 {kick} 2.4g 1.1n 1e8 180)
io5 0 t2n sin(0 {kick} 2.4g 1.1n 1e8 240)
io6 0 t3n sin(0 {kick} 2.4g 1.1n 1e8 300)

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(en)
set wr_singlescale
set wr_vecnames
option numdgt=12

* codes 0 and 7 at both split extremes, from noise
foreach c 0 7
  foreach s 0 3
    alterparam code=$c
    alterparam split=$s
    alterparam kick=0
    reset
    tran 5p 45n
    wrdata startup_c{$c}_s{$s}.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
    destroy all
  end
end

* the opposite-rotation start at the lowest split, where selection is weakest
foreach c 0 7
  alterparam code=$c
  alterparam split=0
  alterparam kick=0.2m
  reset
  tran 5p 45n
  wrdata startup_c{$c}_reverse.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
  destroy all
end
.endc
.end
