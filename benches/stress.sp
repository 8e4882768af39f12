LAGRIM stress: terminal voltages through enable, code steps, disable and re-enable
.include cells/lagrim_core.spice
.include cells/lagrim.spice
.include benches/noise.inc

xdut vdd 0 ibias en b0 b1 b2 s0 s1 out0 out1 out2 out3 out4 out5 t1p t1n t2p t2n t3p t3n lagrim

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias 100u
rbias vdd ibias 1meg

* enable at 1 ns from the disabled state, disable at 44 ns, enable again at 54 ns
ven ens 0 pwl(0 0 1n 0 1.1n {vdd} 44n {vdd} 44.1n 0 54n 0 54.1n {vdd})
ren ens en 1k

* code 0, then 7 at 20 ns, then 4 at 32 ns; default split
vb0 b0s 0 pwl(0 0 20n 0 20.1n {vdd} 32n {vdd} 32.1n 0)
vb1 b1s 0 pwl(0 0 20n 0 20.1n {vdd} 32n {vdd} 32.1n 0)
vb2 b2s 0 pwl(0 0 20n 0 20.1n {vdd})
vs0 s0s 0 {vdd}
vs1 s1s 0 0
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rs0 s0s s0 1k
rs1 s1s s1 1k

* output loads
cl0 out0 0 20f
cl1 out1 0 20f
cl2 out2 0 20f
cl3 out3 0 20f
cl4 out4 0 20f
cl5 out5 0 20f

.control
save all
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p 76n
write stress.raw
wrdata stress.txt v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.endc
.end
