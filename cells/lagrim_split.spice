* Tail split between regeneration and coupling pairs
* sr returns to ground through a wide footer, sc through the footers that s[1:0] selects.
* Their triode resistance degenerates the coupling pair and so sets its share, which
* follows about 50.6 % * G/(G + G0) with G0 near a 6.3 um footer at tt.
* Every footer is off when en is low.
.subckt lagrim_split sr sc s0 s1 en vdd vss

* gate the share bits with en
* en drives the top of each NMOS stack. At the bottom, with its share bit low, en's
* fall left the stack's inner node between two off devices and pushed it 0.3 V below vss.
xg0 en s0 vss vss vdd vdd g0 sky130_fd_sc_hd__and2_1
xg1 en s1 vss vss vdd vdd g1 sky130_fd_sc_hd__and2_1
xg3 en s0 s1 vss vss vdd vdd g3 sky130_fd_sc_hd__and3_1
* 20 fF: the and2's output rose 80 mV above vdd as en fell, with only the W=2.6 gate on it
xcg0 g0 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* regeneration footer, about 6 ohm at 3 mA
xmr sr en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* coupling footers: 1.55, 4.15, 9.15 and 23.75 um in all for 10, 20, 30 and 40 %
xma sc en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.55 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xmb sc g0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmc sc g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.6 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
* on only at s = 3, so that the top step need not be the sum of the others
xmd sc g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends
