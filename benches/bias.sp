LAGRIM bias: tail current from enable, lagrim_bias alone
xdut ibias en pbias nbuf ensplit ready ct1 ct2 ct3 vdd 0 lagrim_bias
vsup vdd 0 {vdd}
ibias vdd ibias 100u

* enable at 1 ns, disable at 12 ns, enable at 22 ns, once the kick has re-armed, disable at
* 32 ns and enable again 1 ns later, before it has
ven ens 0 pwl(0 0 1n 0 1.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 33n 0 33.1n {vdd})
ren ens en 1k

* the three stage tails into a running tank's mean level, currents read by vt1..vt3
xt1 ct1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xt2 ct2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xt3 ct3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
vt1 ct1 tank 0
vt2 ct2 tank 0
vt3 ct3 tank 0
vtank tank 0 0.8

* the split footers' gates
xsp1 sr1 sc1 vdd vdd ensplit vdd 0 lagrim_split
xsp2 sr2 sc2 vdd vdd ensplit vdd 0 lagrim_split
xsp3 sr3 sc3 vdd vdd ensplit vdd 0 lagrim_split
vsr1 sr1 0 0.05
vsr2 sr2 0 0.05
vsr3 sr3 0 0.05
vsc1 sc1 0 0.05
vsc2 sc2 0 0.05
vsc3 sc3 0 0.05

* the kick it releases, into six kick switches at the tank's running level
xkick ready k1 k2 k3 k4 k5 k6 vdd 0 lagrim_start
xm1 tank k1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm2 tank k2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm3 tank k3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm4 tank k4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm5 tank k5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm6 tank k6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

.control
save v(vdd) v(en) v(pbias) v(ensplit) v(ready) v(k1) i(vt1) i(vt2) i(vt3)
tran 2p 44n
let half = v(vdd)[0]/2
let itail = i(vt1)

* final tail current
meas tran ifinal avg itail from=10n to=11.9n
let upper = ifinal*1.02
let lower = ifinal*0.98
let tail_ma = 1e3*ifinal
echo "tail_ma = $&tail_ma"

* time from the first enable and from the re-enable until the tails stay within 5 % and 2 %
meas tran enable when v(en)=$&half rise=1
meas tran rearmed when v(en)=$&half rise=2
meas tran again when v(en)=$&half rise=3
let error = abs(itail - ifinal)/ifinal
let first = (time gt enable) * (time lt 11.9n)
let middle = (time gt rearmed) * (time lt 31.9n)
let second = (time gt again) * (time lt 43.9n)
let tail_settle_ns = 1e9*(vecmax(time*first*(error gt 0.05)) - enable)
let tail_settle2_ns = 1e9*(vecmax(time*first*(error gt 0.02)) - enable)
let tail_settle_rearmed_ns = 1e9*(vecmax(time*middle*(error gt 0.05)) - rearmed)
let tail_settle_again_ns = 1e9*(vecmax(time*second*(error gt 0.05)) - again)
echo "tail_settle_ns = $&tail_settle_ns"
echo "tail_settle2_ns = $&tail_settle2_ns"
echo "tail_settle_rearmed_ns = $&tail_settle_rearmed_ns"
echo "tail_settle_again_ns = $&tail_settle_again_ns"

* kick against the settled tails, after the first enable and after the long disable
meas tran kick when v(k1)=$&half rise=1
meas tran kick_rearmed when v(k1)=$&half rise=2
let kick_ns = 1e9*(kick - enable)
let kick_rearmed_ns = 1e9*(kick_rearmed - rearmed)
let kick_lead_ns = kick_ns - tail_settle_ns
let kick_lead_rearmed_ns = kick_rearmed_ns - tail_settle_rearmed_ns
echo "kick_ns = $&kick_ns"
echo "kick_rearmed_ns = $&kick_rearmed_ns"
echo "kick_lead_ns = $&kick_lead_ns"
echo "kick_lead_rearmed_ns = $&kick_lead_rearmed_ns"

* no kick after the short disable
meas tran kick_short max v(k1) from=33n to=44n
let kick_after_short_v = kick_short
echo "kick_after_short_v = $&kick_after_short_v"

* tails off before the footers open
let off_level = 0.02*ifinal
meas tran disable when v(en)=$&half fall=1
meas tran off when itail=$&off_level fall=1 from=12n
meas tran open when v(ensplit)=$&half fall=1
let tails_off_ns = 1e9*(off - disable)
let footers_open_ns = 1e9*(open - disable)
echo "tails_off_ns = $&tails_off_ns"
echo "footers_open_ns = $&footers_open_ns"

* footers closed before the tails come on
let on_level = 0.02*ifinal
meas tran close when v(ensplit)=$&half rise=2
meas tran on when itail=$&on_level rise=1 from=22n
let footers_lead_ns = 1e9*(on - close)
echo "footers_lead_ns = $&footers_lead_ns"
.endc
.end
