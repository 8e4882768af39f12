* Bias, enable order and disabled state
.subckt lagrim_bias ibias en pbias nbuf ensplit ct1 ct2 ct3 vdd vss

* NMOS unit diode, W=5 L=1, on whether or not en is high
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* isolate the diode from the buffer tails' kickback
xrn ibias nbuf vss sky130_fd_pr__res_high_po W=1 L=2

* buffer enable
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__buf_2
xeni en vss vss vdd vdd eni sky130_fd_sc_hd__inv_2
* 20 fF: enb rose 70 mV above vdd at the start of its fall
xcenb enb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* enable the tails only once the footers are closed
* ensplit at the top of the NMOS stack: below enb, its fall 2 ns after enb's pushed
* the isolated inner node 0.3 V below vss
xtail ensplit enb vss vss vdd vdd tailen sky130_fd_sc_hd__and2_2

* mirror 4x into the PMOS diode, which the three stage tails copy 10x each
xmn1 x ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmne pbias tailen x vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold x at ground until the tails are released; floating, the mirror's gate-drain
* coupling took it to -0.26 V when the reference dipped at enable
xtaili tailen vss vss vdd vdd taileni sky130_fd_sc_hd__inv_1
xmnx x taileni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, four LVT units W=5 L=0.5: Vsg near 1.0 V at 100 uA a unit
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* time the boost
* 10 kohm and 200 fF: the boost lasts about 2 ns at tt; W=2 empties the timer when en
* falls, so a re-enable 1 ns later is boosted again
xrt tailen twait vss sky130_fd_pr__res_high_po W=0.35 L=10
xct twait vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xmt twait eni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt twait tailen vss vss vdd vdd boost sky130_fd_sc_hd__and2b_1

* boost the diode
* Twelve more diode units take pbias down on about 1.5 mA. The sink is a resistor, not a
* mirror, because a switched mirror kicks its channel charge into the reference. At tt
* the boost lands pbias within a few mV of its final level; at ss_cold it lands about
* 80 mV high, and the four units then need about 4 ns to settle.
xmbs pbias boost z vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrb z vss vss sky130_fd_pr__res_high_po W=2 L=5.5
xmbp y pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmbd y boost pbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* hold y at vdd between boosts; floating, it rose 0.26 V above vdd when pbias rose.
* The 200 fF keeps the boost's own edge from lifting y before xmbd conducts.
xmby y boost vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcy y vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* disable
* W=10 turns the tails off within about 1 ns of en falling
xmpe pbias tailen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hold the footers closed after disable
* The footers open about 2 ns after en falls, once pbias has turned the tails off;
* they close again as soon as en rises.
xrh enb hwait vss sky130_fd_pr__res_high_po W=0.35 L=8
xch hwait vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xmh hwait eni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold enb hwait vss vss vdd vdd hold sky130_fd_sc_hd__or2_1
* buf_12: the three splits' footer gates are about 0.5 pF
xdrive hold vss vss vdd vdd ensplit sky130_fd_sc_hd__buf_12

* park the tanks while disabled
* An NMOS diode of the pair's kind at 20 uA, under an LVT diode, sets vfollow. Three LVT
* followers then source what the bank's bias resistors draw at code 7 (about 0.25 mA a
* stage) with each centre tap near vpark. At code 0 they carry almost nothing, and the
* weak switches to vpark set the level (about 1.0 V). All of it runs only while en is low.
xrp eni vfollow vss sky130_fd_pr__res_high_po W=0.35 L=21
xmpf vfollow vfollow vpark vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd vpark vpark vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo vfollow enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=12: twelve times the LVT diode, so a follower at 0.25 mA sits at vpark
xmf1 vdd vfollow ct1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmf2 vdd vfollow ct2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmf3 vdd vfollow ct3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xms1 ct1 eni vpark vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 ct2 eni vpark vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 ct3 eni vpark vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
