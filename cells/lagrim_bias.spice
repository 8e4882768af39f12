* Bias, enable order and disabled state
.subckt lagrim_bias ibias en pbias nbuf ensplit ready ct1 ct2 ct3 vdd vss

* NMOS unit diode, W=5 L=1, on whether or not en is high
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* isolate the diode from the buffer tails' kickback
xrn ibias nbuf vss sky130_fd_pr__res_high_po W=1 L=2

* copy the reference onto its own diode
* The tail sink's gate sits on a separate diode, fed by an always-on copy of the
* reference, so the sink's channel charge at release never reaches ibias or nbuf.
* The PMOS copy has L=2 because its two drains sit up to 0.5 V apart.
xmr1 pr ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr2 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmr3 nb pr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmr4 nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer enable
xeni en vss vss vdd vdd eni sky130_fd_sc_hd__inv_2
* 20 fF: the en edge lifted eni 70 mV above vdd through the inverter at the start of its fall
xceni eni vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* enb from eni: the kit's buf_2 from en lifted its own inner node to 1.97 V
xenbn enb eni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbp enb eni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 fF holds enb within 30 mV of the rails against eni's edge
xcenb enb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* enable the tails only once the footers are closed
* A transmission gate passes ensplit while en is high, and a pull-down holds tailen low
* while en is low, so that no node sits between two off devices. The kit's and2 stack
* had pushed its inner node 0.3 V below vss with the inputs in the other order.
xtgn ensplit enb tailen vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp ensplit eni tailen vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 turns the tails off within 1 ns of en; 20 fF holds tailen against eni's edge
xtgo tailen eni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctailen tailen vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* mirror 16x into the PMOS diode
* L=0.5 lets nb recover from the sink's own release within about 1 ns; at L=1 the
* slower recovery put the tails 15 % over their current for 2 ns.
xmn1 x nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
xmne pbias tailen x vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
* hold x at ground until the tails are released; floating, the mirror's gate-drain
* coupling took it below ground at enable
xtaili tailen vss vss vdd vdd taileni sky130_fd_sc_hd__inv_1
* 20 fF: taileni rose 70 mV above vdd at the start of its fall at a re-enable
xctaili taileni vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xmnx x taileni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diode, sixteen LVT units W=5 L=0.5, which the three stage tails copy 2.5x each
* At 1.6 mA the diode settles pbias's load without a boost, and the tails reach their
* current 1.7 to 2.6 ns after en over the corners.
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=16 ad=11.6 as=12.18 pd=84.64 ps=88.84

* tell the kick that the tails are on
* One tail unit's replica against three quarters of the reference: ready rises once the
* tails pass 75 % of their current, at the same point of the settling at every corner,
* and falls as soon as pbias rises at disable.
xmd1 det pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd2 det nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The first gate sees det's slow ramp and needs no load. Its strong NMOS puts the
* threshold low, where the kit's buf_1 had it, so that ready comes as early as before. The
* second drives ready into 20 fF, so its edge cannot lift the kick's first gate.
* The first gate is a NAND of det and nb: ready only once the reference is there. At a
* power-up, nb stays near 0.2 V until the 100 uA has charged ibias and nbuf, 12 ns after
* the supply at ss_hot, and with neither current on det sat at 1 V, and pbias's lag behind
* the ramp lifted it further: ready rose with the supply and spent the kick before the
* tails came on. xrefn has the nb diode's length, so it conducts nothing without the
* reference; at W=4 (twice the reference) it holds the stack against det's fall at a
* disable, where W=1 let readyb dip 50 mV below ground (stress, ss_cold) and ready came
* 70 to 110 ps later. xrefp holds readyb high while nb is low: at L=0.5 ready stays below
* 0.15 V through the supply's ramp (0.143 V at ff_cold), against 0.20 V at L=1.
xdetn readyb det dstk vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn dstk nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetp readyb det vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp readyb nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreadyn ready readyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreadyp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcready ready vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* disable
* W=10 turns the tails off within about 1 ns of en falling
xmpe pbias tailen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* hold the footers closed after disable
* The footers open about 2 ns after en falls, once pbias has turned the tails off;
* they close again as soon as en rises.
xrh enb hwait vss sky130_fd_pr__res_high_po W=0.35 L=8
xch hwait vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* W=8 charges hwait within about 0.2 ns of en, which lets hwait alone set ensplit. The
* kit's or2 of enb and hwait stranded its PMOS stack node at 2.26 V on a re-enable.
xmh hwait eni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xholdn holdb hwait vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xholdp holdb hwait vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the three splits' footer gates are about 0.5 pF; the 12 um gate is holdb's load
xdriven ensplit holdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdrivep ensplit holdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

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
