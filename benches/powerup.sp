LAGRIM powerup: start-up after the supply comes up, en tied high or raised after it
.include benches/dut.inc
.param code=7 split=1
.param ta=1n va=0.5 tb=2n

* the supply and the 100 uA reference ramp from 0 together in 2 ns
vsup vdd 0 pwl(0 0 2n {vdd})
ibias vdd ibias pwl(0 0 2n 100u)
rbias vdd ibias 1meg

* code and split pins from logic on the same supply, through 1 kohm
eb0 b0s 0 vdd 0 {code%2}
eb1 b1s 0 vdd 0 {floor(code/2)%2}
eb2 b2s 0 vdd 0 {floor(code/4)%2}
es0 s0s 0 vdd 0 {split%2}
es1 s1s 0 vdd 0 {floor(split/2)%2}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rs0 s0s s0 1k
rs1 s1s s1 1k

* en from the kit's buf_2, its input either following the supply (tied high) or raised with
* a 0.1 ns edge some time after the ramp; the deck sets the two points ta, tb and the level
* va (a fraction of vdd) at ta
ven ena 0 pwl(0 0 {ta} {va*vdd} {tb} {vdd})
xenbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
set wr_singlescale
set wr_vecnames
option numdgt=8

* an 8 ps step; each record runs 45 ns past en's rise (past the ramp's end when tied), so
* that a start at the row's 40 ns still has its ten good cycles

* en tied high: its input follows the supply
alterparam ta=1n
alterparam va=0.5
alterparam tb=2n
reset
tran 8p 47n
wrdata powerup_tied.txt v(vdd) v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
destroy all

* en raised 2, 5 and 10 ns after the ramp's end
foreach wait 2 5 10
  let ta = 2e-9 + $wait * 1e-9
  let tb = ta + 0.1e-9
  let tstop = ta + 45e-9
  alterparam ta=$&ta
  alterparam va=0
  alterparam tb=$&tb
  reset
  tran 8p $&tstop
  wrdata powerup_en{$wait}.txt v(vdd) v(en) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
  destroy all
end
.endc
.end
