* Tail split between regeneration and coupling pairs
* sr returns to ground through a wide footer; sc through one of four footer widths,
* whose triode resistance degenerates the coupling pair and so sets its share.
* Every footer is off when en is low.
.subckt lagrim_split sr sc s0 s1 en vdd vss

* gate the share bits with en
xg0 s0 en vss vss vdd vdd g0 sky130_fd_sc_hd__and2_1
xg1 s1 en vss vss vdd vdd g1 sky130_fd_sc_hd__and2_1

* regeneration footer, about 6 ohm at 3 mA
xmr sr en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* coupling footers: 2, 8, 26 or 32 um in all
xma sc en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb sc g0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmc sc g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends
