LAGRIM dec: the decoder's outputs at every code

xdut b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd 0 lagrim_dec
vsup vdd 0 {vdd}

* step the code every 12 ns through every code once, in Gray order 0 1 3 2 6 7 5 4
vb0 b0_drive 0 pwl(0 0 12n 0 12.1n {vdd} 36n {vdd} 36.1n 0 60n 0 60.1n {vdd} 84n {vdd} 84.1n 0)
vb1 b1_drive 0 pwl(0 0 24n 0 24.1n {vdd} 72n {vdd} 72.1n 0)
vb2 b2_drive 0 pwl(0 0 48n 0 48.1n {vdd} 96n {vdd})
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
set wr_singlescale
set wr_vecnames
option numdgt=6
tran 10p 96n
wrdata dec.txt v(vdd) v(b0_drive) v(b1_drive) v(b2_drive) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
