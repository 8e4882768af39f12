* Bias reference
* ibias (100 uA from outside) sets nbuf on an NMOS diode, the buffers' unit;
* a mirrored 100 uA sets pbias on a PMOS diode, the unit of the stage tails.
* With en low, pbias is pulled to vdd and the reference branch is opened.
.subckt lagrim_bias ibias en pbias nbuf vdd vss

* NMOS unit diode, W=5 L=1
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* isolate the diode from the buffer tails' kickback
xrn ibias nbuf vss sky130_fd_pr__res_high_po W=1 L=2

* mirror into the PMOS unit
xmn1 x nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmne pbias en x vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS unit diode, LVT W=5 L=0.5: Vsg near 1.0 V at 100 uA
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* disable
xmpe pbias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
