* LC stage, top-biased
* The tail PMOS feeds the inductor's centre tap ct; both NMOS pairs return through sr and sc.
.subckt lagrim_stage vdd vss p n ct cp cn sr sc pbias kick kickn

* tail mirror, 40 x the LVT bias unit (W=5 L=0.5 at 100 uA): 4 mA
* LVT because a plain pfet_01v8 needs 1.6 V of Vsg at this density
xmt ct pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* regeneration pair
* W=40 keeps gm above 3x the tank loss at ss_hot, code 7
xmr1 p n sr vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmr2 n p sr vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* coupling lag
* 0.77 kohm against the coupling gate's 70 to 85 fF lags the coupling current by 40 to 45 deg,
* which favours the designed rotation and starves the opposite one
xrl1 cp gp vss sky130_fd_pr__res_high_po W=1 L=1.2
xrl2 cn gn vss sky130_fd_pr__res_high_po W=1 L=1.2

* coupling pair, W=48: wider than the regeneration pair, so that the top split
* setting reaches 40 % of the current with a moderate footer
xmc1 p gp sc vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmc2 n gn sc vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* fixed tank capacitance
* MIM in series with an inverted NMOS gate: the gate oxide's -3.7 % at ss offsets
* the MIM's +13 %, so this part of the node C moves only about 3 % with the corner.
* 4.1 pF MIM and 2.7 pF gate give 1.6 pF; the gate side holds 0.6 of the swing.
* MIM as four 22.4 um units a side, the generator's largest square being 30 um
xcm1a p xp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm1b p xp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm1c p xp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm1d p xp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm2a n xn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm2b n xn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm2c n xn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
xcm2d n xn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
* L=0.4: the channel resistance L/(12 W mu Cox Vov) falls as L^2 at fixed area, which
* takes the hand-computed Q from 20 at L=1 to about 100
xmg1 vss xp vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=700 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.9
xmg2 vss xn vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=700 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.9

* gate bias at 0.62 vdd: the gate stays inverted at the trough at 1.71 V and under
* 1.95 V from the source at the crest at 1.89 V
xrd1 vdd vb vss sky130_fd_pr__res_high_po W=0.35 L=39.8
xrd2 vb vss vss sky130_fd_pr__res_high_po W=0.35 L=65.6
xrb1 vb xp vss sky130_fd_pr__res_high_po W=0.35 L=20.5
xrb2 vb xn vss sky130_fd_pr__res_high_po W=0.35 L=20.5

* start-up kick
* The kick needs both sides: a P-side pulse alone saturates near 0.2 V of designed
* rotation, because a wider switch only clamps p to vss, and that lost to the 0.3 V the
* opposite-rotation burst grows by the kick at ss_cold and ff_cold. The n switch, pulsed
* half a period after p, doubles the push. W=28 sinks about 11 mA (tt) and leaves the
* tank capacitance as it was with the n switch as a dummy.
xmk1 p kick vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmk2 n kickn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
.ends
