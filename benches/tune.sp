LAGRIM tune: frequency at each tuning code
.include benches/top.inc
.include benches/seeded.inc
* ngspice's default reltol: 1e-4 read the same codes to 0.2 MHz at tt and to 0.1 MHz at
* ss_hot, at a third more CPU time (development runs); the 5 ps step bounds the error

.control
save v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=12

* step the code; each run starts again from the seeded state
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  tran 5p 11n 6n
  wrdata tune{$c}.txt v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
  destroy all
end
.endc
.end
