LAGRIM dec: the decoder's outputs at every code, through every step between two codes

xdut b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 lagrim_dec
vsup vdd 0 {vdd}

* step the code every 12 ns through all 56 steps from one code to another
* The order 0 1 0 2 0 3 ... 6 7 0 takes each step once and visits every code.
vb0 b0_drive 0 pwl(0 0 12n 0 12.1n {vdd} 24n {vdd} 24.1n 0 60n 0
+ 60.1n {vdd} 72n {vdd} 72.1n 0 108n 0 108.1n {vdd} 120n {vdd}
+ 120.1n 0 156n 0 156.1n {vdd} 180n {vdd} 180.1n 0 192n 0
+ 192.1n {vdd} 228n {vdd} 228.1n 0 240n 0 240.1n {vdd} 276n {vdd}
+ 276.1n 0 288n 0 288.1n {vdd} 312n {vdd} 312.1n 0 324n 0
+ 324.1n {vdd} 336n {vdd} 336.1n 0 372n 0 372.1n {vdd} 384n {vdd}
+ 384.1n 0 420n 0 420.1n {vdd} 444n {vdd} 444.1n 0 456n 0
+ 456.1n {vdd} 492n {vdd} 492.1n 0 504n 0 504.1n {vdd} 528n {vdd}
+ 528.1n 0 540n 0 540.1n {vdd} 552n {vdd} 552.1n 0 588n 0
+ 588.1n {vdd} 612n {vdd} 612.1n 0 624n 0 624.1n {vdd} 648n {vdd}
+ 648.1n 0 660n 0 660.1n {vdd} 672n {vdd} 672.1n 0)
vb1 b1_drive 0 pwl(0 0 36n 0 36.1n {vdd} 48n {vdd} 48.1n 0 60n 0
+ 60.1n {vdd} 72n {vdd} 72.1n 0 132n 0 132.1n {vdd} 144n {vdd}
+ 144.1n 0 156n 0 156.1n {vdd} 168n {vdd} 168.1n 0 180n 0
+ 180.1n {vdd} 192n {vdd} 192.1n 0 204n 0 204.1n {vdd} 216n {vdd}
+ 216.1n 0 276n 0 276.1n {vdd} 288n {vdd} 288.1n 0 300n 0
+ 300.1n {vdd} 348n {vdd} 348.1n 0 360n 0 360.1n {vdd} 372n {vdd}
+ 372.1n 0 384n 0 384.1n {vdd} 444n {vdd} 444.1n 0 456n 0
+ 456.1n {vdd} 468n {vdd} 468.1n 0 480n 0 480.1n {vdd} 528n {vdd}
+ 528.1n 0 564n 0 564.1n {vdd} 576n {vdd} 576.1n 0 588n 0
+ 588.1n {vdd} 600n {vdd} 600.1n 0 612n 0 612.1n {vdd} 624n {vdd}
+ 624.1n 0 636n 0 636.1n {vdd} 672n {vdd} 672.1n 0)
vb2 b2_drive 0 pwl(0 0 84n 0 84.1n {vdd} 96n {vdd} 96.1n 0 108n 0
+ 108.1n {vdd} 120n {vdd} 120.1n 0 132n 0 132.1n {vdd} 144n {vdd}
+ 144.1n 0 156n 0 156.1n {vdd} 168n {vdd} 168.1n 0 228n 0
+ 228.1n {vdd} 240n {vdd} 240.1n 0 252n 0 252.1n {vdd} 264n {vdd}
+ 264.1n 0 276n 0 276.1n {vdd} 288n {vdd} 288.1n 0 300n 0
+ 300.1n {vdd} 312n {vdd} 312.1n 0 348n 0 348.1n {vdd} 360n {vdd}
+ 360.1n 0 372n 0 372.1n {vdd} 384n {vdd} 384.1n 0 396n 0
+ 396.1n {vdd} 408n {vdd} 408.1n 0 420n 0 420.1n {vdd} 432n {vdd}
+ 432.1n 0 444n 0 444.1n {vdd} 456n {vdd} 456.1n 0 468n 0
+ 468.1n {vdd} 480n {vdd} 480.1n 0 492n 0 492.1n {vdd} 504n {vdd}
+ 504.1n 0 516n 0 516.1n {vdd} 672n {vdd} 672.1n 0)
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k

* load each line with its six bank switches, as one device of six times their width
xload1 0 t1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=156 nf=24 ad=22.62 as=33.93 pd=162.96 ps=244.44
xload2 0 t2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=168 nf=24 ad=24.36 as=36.54 pd=174.96 ps=262.44
xload3 0 t3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=183 nf=24 ad=26.532 as=39.804 pd=189.96 ps=284.94
xload4 0 t4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=195 nf=24 ad=28.272 as=42.414 pd=201.96 ps=302.94
xload5 0 t5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=213 nf=24 ad=30.882 as=46.326 pd=219.96 ps=329.94
xload6 0 t6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=231 nf=24 ad=33.492 as=50.244 pd=237.96 ps=356.94
xload7 0 t7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=246 nf=24 ad=35.67 as=53.502 pd=252.96 ps=379.44

.control
save all
set wr_singlescale
set wr_vecnames
option numdgt=6
tran 10p 684n
write dec.raw
wrdata dec.txt v(vdd) v(b0_drive) v(b1_drive) v(b2_drive) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
