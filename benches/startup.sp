LAGRIM startup: enable to six outputs in the designed rotation
.include benches/top.inc
.include benches/noise.inc
.param kick=0

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

* a start toward the opposite rotation: a 1 mA burst at enable, decaying in 1 ns,
* with each tank node leading the one before it by 60 deg; it drives the tanks
* to about 0.1 V, far beyond what tank noise or mismatch can seed
io1 0 t1p sin(0 {kick} 2.4g 1.1n 1g 0)
io2 0 t2p sin(0 {kick} 2.4g 1.1n 1g 60)
io3 0 t3p sin(0 {kick} 2.4g 1.1n 1g 120)
io4 0 t1n sin(0 {kick} 2.4g 1.1n 1g 180)
io5 0 t2n sin(0 {kick} 2.4g 1.1n 1g 240)
io6 0 t3n sin(0 {kick} 2.4g 1.1n 1g 300)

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
    tran 5p 30n
    wrdata startup_c{$c}_s{$s}.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
    destroy all
  end
end

* the opposite-rotation start at the lowest split, where selection is weakest
foreach c 0 7
  alterparam code=$c
  alterparam split=0
  alterparam kick=1m
  reset
  tran 5p 30n
  wrdata startup_c{$c}_reverse.txt v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
  destroy all
end
.endc
.end
