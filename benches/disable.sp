LAGRIM disable: terminal voltages after a disable at eight phases of the tanks
.include benches/top.inc
.include benches/burst.inc
.param code=0 tfall=6n

* en from the kit's buf_2, its input held high from the start and dropped with a 0.1 ns
* edge at tfall. The buffers start from the enabled operating point, their holds released,
* and the seeded burst brings the tanks to full swing by 4 ns; from 5 ns on, the driver
* gates' peaks stay within 0.5 mV and the senses' lows within 5 mV of their values at 20 ns
* (development run at ss_cold and 1.89 V).
ven ena 0 pwl(0 {vdd} {tfall} {vdd} {tfall+0.1n} 0)
xenbuf ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

.control
save all
set wr_singlescale
set wr_vecnames
option numdgt=8

* en falls at 6.00, 6.05, ... 6.35 ns, eight points over one period of code 0 (0.38 to
* 0.40 ns at the four corners); each record runs at a 2 ps step from the fall to 1.5 ns
* after it: the outputs have parked high by 0.8 ns after the fall, and from then on every
* terminal pair stays below 1.93 V (development run at ss_cold)
foreach k 0 1 2 3 4 5 6 7
  let tfall = 6e-9 + $k * 50e-12
  let tstop = tfall + 1.5e-9
  alterparam tfall=$&tfall
  reset
  tran 2p $&tstop $&tfall
  write disable{$k}.raw
  destroy all
end
.endc
.end
