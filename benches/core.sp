LAGRIM core: tank spacing of the drawn core alone, no added load
.include cells/lagrim_ind.spice
.param code=4

xcore t1p t1n t2p t2n t3p t3n ct1 ct2 ct3 sr1 sc1 sr2 sc2 sr3 sc3 pbias 0 0 0 0 0 0
+ c1 c2 c3 c4 c5 c6 c7 vdd 0 lagrim_core
xl1 t1p t1n ct1 lagrim_ind
xl2 t2p t2n ct2 lagrim_ind
xl3 t3p t3n ct3 lagrim_ind

* supply and tail bias: 4 units of the tail's W=5 L=0.5 at 100 uA each
vsup vdd 0 {vdd}
xmb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
ib pbias 0 400u

* footers stand in as a few ohm
rsr1 sr1 0 3
rsc1 sc1 0 3
rsr2 sr2 0 3
rsc2 sc2 0 3
rsr3 sr3 0 3
rsc3 sc3 0 3

* thermometer code through 1 kohm
vc1 c1s 0 {vdd*(code>=1)}
vc2 c2s 0 {vdd*(code>=2)}
vc3 c3s 0 {vdd*(code>=3)}
vc4 c4s 0 {vdd*(code>=4)}
vc5 c5s 0 {vdd*(code>=5)}
vc6 c6s 0 {vdd*(code>=6)}
vc7 c7s 0 {vdd*(code>=7)}
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
rc7 c7s c7 1k

* seeded start: a decaying 2 mA burst in the designed rotation
ik1 0 t1p sin(0 2m 2.4g 0 1g 0)
ik2 0 t2p sin(0 2m 2.4g 0 1g -60)
ik3 0 t3p sin(0 2m 2.4g 0 1g -120)
ik4 0 t1n sin(0 2m 2.4g 0 1g -180)
ik5 0 t2n sin(0 2m 2.4g 0 1g -240)
ik6 0 t3n sin(0 2m 2.4g 0 1g -300)

.control
save v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2p 11n 5n
wrdata core.txt v(t1p) v(t2p) v(t3p) v(t1n) v(t2n) v(t3n)
.endc
.end
