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
* 2.8 pF MIM and 1.9 pF gate give 1.14 pF; the gate side holds 0.6 of the swing.
* Sized for the drawn core, whose extracted wiring adds about 0.45 pF a node.
* MIM as four 18.6 um units a side, in the layout's common-centroid row
xcm1a p xp sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm1b p xp sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm1c p xp sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm1d p xp sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm2a n xn sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm2b n xn sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm2c n xn sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
xcm2d n xn sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1
* L=0.4: the channel resistance L/(12 W mu Cox Vov) falls as L^2 at fixed area, which
* takes the hand-computed Q from 20 at L=1 to about 105
xmg1 vss xp vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xmg2 vss xn vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08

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
* half a period after p, doubles the push. On the extracted core W=28 still lost the
* burst case at ss_cold; W=42 on a buf_6 wins it at every corner.
xmk1 p kick vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xmk2 n kickn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
.ends
