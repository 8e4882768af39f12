* Bias reference
* ibias (100 uA from outside) sets nbuf on an NMOS diode, the buffers' unit;
* a mirrored 400 uA sets pbias on a PMOS diode of four tail units, so that pbias
* settles within a few ns of en; the stage tails are 10x this diode.
* With en low, pbias is pulled to vdd and the reference branch is opened.
.subckt lagrim_bias ibias en pbias nbuf vdd vss

* NMOS unit diode, W=5 L=1
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* isolate the diode from the buffer tails' kickback
xrn ibias nbuf vss sky130_fd_pr__res_high_po W=1 L=2

* mirror 4x into the PMOS diode
xmn1 x nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmne pbias en x vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode, four LVT units W=5 L=0.5: Vsg near 1.0 V at 100 uA a unit
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* disable
xmpe pbias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
