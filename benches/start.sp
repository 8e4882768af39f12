LAGRIM start: kick pulses from the bias's ready signal, lagrim_start alone
xdut en k1 k2 k3 k4 k5 k6 vdd 0 lagrim_start
vsup vdd 0 {vdd}

* ready at 1 ns, low at 12 ns and high again 1 ns later, which must not kick again;
* low at 20 ns and high again 10 ns later, which must
ven ens 0 pwl(0 0 1n 0 1.1n {vdd} 12n {vdd} 12.1n 0 13n 0 13.1n {vdd}
+ 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
ren ens en 1k

* load each output with a stage's kick switch, drain at the tank's running level
vtank1 tank1 0 0.8
vtank2 tank2 0 0.8
vtank3 tank3 0 0.8
vtank4 tank4 0 0.8
vtank5 tank5 0 0.8
vtank6 tank6 0 0.8
xm1 tank1 k1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm2 tank2 k2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm3 tank3 k3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm4 tank4 k4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm5 tank5 k5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm6 tank6 k6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

.control
save v(vdd) v(en) v(xdut.launch) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) i(vtank1) i(vtank2) i(vtank3)
tran 1p 36n
let half = v(vdd)[0]/2

* time the first enable
meas tran delay trig v(en) val=$&half rise=1 targ v(k1) val=$&half rise=1
meas tran rise1 when v(k1)=$&half rise=1
meas tran rise2 when v(k2)=$&half rise=1
meas tran rise3 when v(k3)=$&half rise=1
meas tran rise4 when v(k4)=$&half rise=1
meas tran rise5 when v(k5)=$&half rise=1
meas tran rise6 when v(k6)=$&half rise=1
meas tran fall1 when v(k1)=$&half fall=1
meas tran fall2 when v(k2)=$&half fall=1
meas tran fall3 when v(k3)=$&half fall=1
meas tran fall4 when v(k4)=$&half fall=1
meas tran fall5 when v(k5)=$&half fall=1
meas tran fall6 when v(k6)=$&half fall=1

* peak current and charge of the first kick
meas tran kick_peak min i(vtank1) from=1n to=12n
meas tran kick_charge integ i(vtank1) from=1n to=12n
let kick_ma = -1e3*kick_peak
let kick_pc = -1e12*kick_charge
echo "kick_ma = $&kick_ma"
echo "kick_pc = $&kick_pc"

* time the re-arm after ready falls, and check that a short low fires nothing
meas tran rearm trig v(en) val=$&half fall=2 targ v(xdut.launch) val=$&half fall=1
meas tran quick1 max v(k1) from=13n to=20n
meas tran quick2 max v(k2) from=13n to=20n
meas tran quick3 max v(k3) from=13n to=20n
meas tran quick4 max v(k4) from=13n to=20n
meas tran quick5 max v(k5) from=13n to=20n
meas tran quick6 max v(k6) from=13n to=20n
compose quick values quick1 quick2 quick3 quick4 quick5 quick6
let rearm_ns = rearm*1e9
let quick_again_max_v = vecmax(quick)
echo "rearm_ns = $&rearm_ns"
echo "quick_again_max_v = $&quick_again_max_v"

* time the second kick, after the long low
meas tran delay_again trig v(en) val=$&half rise=3 targ v(k1) val=$&half rise=2
meas tran again1 when v(k1)=$&half rise=2
meas tran again2 when v(k2)=$&half rise=2
meas tran again3 when v(k3)=$&half rise=2

* check that nothing fires while en is low
meas tran idle_max max v(k1) from=20.2n to=30n

let delay_ns = delay*1e9
let tau12_ns = (rise2 - rise1)*1e9
let tau23_ns = (rise3 - rise2)*1e9
let tau34_ns = (rise4 - rise3)*1e9
let tau45_ns = (rise5 - rise4)*1e9
let tau56_ns = (rise6 - rise5)*1e9
let width1_ns = (fall1 - rise1)*1e9
let width2_ns = (fall2 - rise2)*1e9
let width3_ns = (fall3 - rise3)*1e9
let width4_ns = (fall4 - rise4)*1e9
let width5_ns = (fall5 - rise5)*1e9
let width6_ns = (fall6 - rise6)*1e9
let delay_again_ns = delay_again*1e9
let tau12_again_ns = (again2 - again1)*1e9
let tau23_again_ns = (again3 - again2)*1e9
let idle_max_v = idle_max
echo "delay_ns = $&delay_ns"
echo "tau12_ns = $&tau12_ns"
echo "tau23_ns = $&tau23_ns"
echo "tau34_ns = $&tau34_ns"
echo "tau45_ns = $&tau45_ns"
echo "tau56_ns = $&tau56_ns"
echo "width1_ns = $&width1_ns"
echo "width2_ns = $&width2_ns"
echo "width3_ns = $&width3_ns"
echo "width4_ns = $&width4_ns"
echo "width5_ns = $&width5_ns"
echo "width6_ns = $&width6_ns"
echo "delay_again_ns = $&delay_again_ns"
echo "tau12_again_ns = $&tau12_again_ns"
echo "tau23_again_ns = $&tau23_again_ns"
echo "idle_max_v = $&idle_max_v"
.endc
.end
