LAGRIM reenable: terminal voltages at re-enables while the tanks still ring
.include benches/top.inc
.include benches/burst.inc

* The seeded start runs at full swing by 6 ns. en then falls eleven times through 1 kohm with
* 0.1 ns edges, and rises again 1.0, 1.1, ... 2.0 ns after each fall starts, while the tanks
* still ring at 0.1 to 0.4 V. Each re-enable is held 7 ns, which brings the tanks back to full
* swing before the next fall, so every re-enable meets the same ringing tank at a later point
* of its decay. The last one is held 12 ns, and the rotation is read over its last 4 ns.
ven ens 0 pwl(0 {vdd}
+ 7n {vdd} 7.1n 0 8n 0 8.1n {vdd}
+ 15n {vdd} 15.1n 0 16.1n 0 16.2n {vdd}
+ 23.1n {vdd} 23.2n 0 24.3n 0 24.4n {vdd}
+ 31.3n {vdd} 31.4n 0 32.6n 0 32.7n {vdd}
+ 39.6n {vdd} 39.7n 0 41n 0 41.1n {vdd}
+ 48n {vdd} 48.1n 0 49.5n 0 49.6n {vdd}
+ 56.5n {vdd} 56.6n 0 58.1n 0 58.2n {vdd}
+ 65.1n {vdd} 65.2n 0 66.8n 0 66.9n {vdd}
+ 73.8n {vdd} 73.9n 0 75.6n 0 75.7n {vdd}
+ 82.6n {vdd} 82.7n 0 84.5n 0 84.6n {vdd}
+ 91.5n {vdd} 91.6n 0 93.5n 0 93.6n {vdd})
ren ens en 1k

.control
save all

* code 0, where the tanks swing most
alterparam code=0
reset
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p 105.5n
write reenable.raw
wrdata reenable.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)

* tank swing over the last ns before each fall
meas tran swing1 pp v(t1p) from=6n to=7n
meas tran swing2 pp v(t1p) from=14n to=15n
meas tran swing3 pp v(t1p) from=22.1n to=23.1n
meas tran swing4 pp v(t1p) from=30.3n to=31.3n
meas tran swing5 pp v(t1p) from=38.6n to=39.6n
meas tran swing6 pp v(t1p) from=47n to=48n
meas tran swing7 pp v(t1p) from=55.5n to=56.5n
meas tran swing8 pp v(t1p) from=64.1n to=65.1n
meas tran swing9 pp v(t1p) from=72.8n to=73.8n
meas tran swing10 pp v(t1p) from=81.6n to=82.6n
meas tran swing11 pp v(t1p) from=90.5n to=91.5n
compose swings values swing1 swing2 swing3 swing4 swing5 swing6 swing7 swing8 swing9 swing10 swing11
let least = vecmin(swings)
echo "least_swing_v = $&least"
.endc
.end
