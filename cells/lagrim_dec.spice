* Tuning code decoder
* b[2:0] to a thermometer t1..t7: tk is high when the code is k or more.
* Built from inverters and transmission-gate muxes only, so that no node sits
* between two devices in series and no code step can strand one.
.subckt lagrim_dec b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss

* filter the code pins
* A 0.1 ns pin edge through 1 kohm would lift the first inverters' outputs, so the
* RC (about 0.3 ns) keeps their input edge slow.
xr0 b0 b0r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xr1 b1 b1r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xr2 b2 b2r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xcb0r b0r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb1r b1r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb2r b2r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* restore each bit in both senses
* A mux node takes charge from its select gates when one sense switches ahead of the
* other. Both senses are therefore taken from the filtered pin in parallel: bNn in one
* inverter, bNd through a small fast inverter (bNf) and a second one. Each sense is
* slowed to the same edge by its MIM, so that the two edges overlap.
xb0f_n b0f b0r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0f_p b0f b0r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0_n b0d b0f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_p b0d b0f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb0d b0d vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

xb1f_n b1f b1r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1f_p b1f b1r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_n b1d b1f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_p b1d b1f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1d b1d vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xb1n_n b1n b1r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n_p b1n b1r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1n b1n vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* b2 selects all seven line muxes: twice the drive and MIM of b1, for the same edge
xb2f_n b2f b2r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2f_p b2f b2r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_n b2d b2f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_p b2d b2f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2d b2d vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xb2n_n b2n b2r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n_p b2n b2r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2n b2n vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* either = b1 ? 1 : b0, both = b1 ? b0 : 0, bit1 = b1 ? 1 : 0
* bit1 is b1 again through a mux of the same form, so that t2 and t6 switch with
* their neighbours: a line that settles ahead of the next one is pushed past the
* rail through the 108 fF between neighbouring tracks of the bank's bus.
* Each select drives one NMOS and one PMOS of every mux, so that their charge cancels.
* The 4 um MIM holds what is left while the two senses cross.
xeither_one_n either b1d vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeither_one_p either b1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeither_b0_n either b1n b0d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeither_b0_p either b1d b0d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xceither either vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

xboth_zero_n both b1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboth_zero_p both b1d vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_b0_n both b1d b0d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboth_b0_p both b1n b0d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboth both vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

xbit1_one_n bit1 b1d vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_one_p bit1 b1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_zero_n bit1 b1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_zero_p bit1 b1d vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbit1 bit1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* invert them to drive the line muxes
xneither_n neither either vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneither_p neither either vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcneither neither vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xnb1_n nb1 bit1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1_p nb1 bit1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnb1 nb1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xnboth_n nboth both vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboth_p nboth both vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnboth nboth vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* tkn = NOT tk: b2 ? 0 : the low code's term for t1..t4, b2 ? the term : 1 for t5..t7
* t4 takes a mux of constants so that it switches with t3 and t5.
* W 2/4 because each mux drives the gates of a whole line driver (W 144 in all).
xm1_zero_n t1n b2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_zero_p t1n b2n vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1_data_n t1n b2n neither vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_data_p t1n b2d neither vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_zero_n t2n b2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_zero_p t2n b2n vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_data_n t2n b2n nb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_data_p t2n b2d nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_zero_n t3n b2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_zero_p t3n b2n vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_data_n t3n b2n nboth vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_data_p t3n b2d nboth vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_zero_n t4n b2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_zero_p t4n b2n vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_one_n t4n b2n vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_one_p t4n b2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_one_n t5n b2n vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_one_p t5n b2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_data_n t5n b2d neither vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_data_p t5n b2n neither vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_one_n t6n b2n vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6_one_p t6n b2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_data_n t6n b2d nb1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6_data_p t6n b2n nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_one_n t7n b2n vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7_one_p t7n b2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_data_n t7n b2d nboth vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7_data_p t7n b2n nboth vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the lines
* Each line carries six bank-switch gates (W 26 to 41 each at L=0.15) and 108 fF to
* each neighbouring line. The driver holds a settled line against both pushes: with
* all four slices on it gives 20 ohm down and 36 ohm up at ss_hot, 10 and 27 ps with
* the line's 0.52 pF (off) and 0.74 pF (on). The poly ladder (about 3.5 kohm a step)
* turns the slices on one after another, so that a switching line moves its
* neighbours slowly enough for them to hold within 20 mV.
xt1s0_n t1 t1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt1s0_p t1 t1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr1g1 t1n t1g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt1s1_n t1 t1g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt1s1_p t1 t1g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr1g2 t1g1 t1g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt1s2_n t1 t1g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt1s2_p t1 t1g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr1g3 t1g2 t1g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt1s3_n t1 t1g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt1s3_p t1 t1g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt2s0_n t2 t2n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt2s0_p t2 t2n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr2g1 t2n t2g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt2s1_n t2 t2g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt2s1_p t2 t2g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr2g2 t2g1 t2g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt2s2_n t2 t2g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt2s2_p t2 t2g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr2g3 t2g2 t2g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt2s3_n t2 t2g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt2s3_p t2 t2g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt3s0_n t3 t3n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt3s0_p t3 t3n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr3g1 t3n t3g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt3s1_n t3 t3g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt3s1_p t3 t3g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr3g2 t3g1 t3g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt3s2_n t3 t3g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt3s2_p t3 t3g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr3g3 t3g2 t3g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt3s3_n t3 t3g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt3s3_p t3 t3g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt4s0_n t4 t4n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt4s0_p t4 t4n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr4g1 t4n t4g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt4s1_n t4 t4g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt4s1_p t4 t4g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr4g2 t4g1 t4g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt4s2_n t4 t4g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt4s2_p t4 t4g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr4g3 t4g2 t4g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt4s3_n t4 t4g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt4s3_p t4 t4g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt5s0_n t5 t5n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt5s0_p t5 t5n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr5g1 t5n t5g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt5s1_n t5 t5g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt5s1_p t5 t5g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr5g2 t5g1 t5g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt5s2_n t5 t5g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt5s2_p t5 t5g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr5g3 t5g2 t5g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt5s3_n t5 t5g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt5s3_p t5 t5g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt6s0_n t6 t6n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt6s0_p t6 t6n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr6g1 t6n t6g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt6s1_n t6 t6g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt6s1_p t6 t6g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr6g2 t6g1 t6g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt6s2_n t6 t6g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt6s2_p t6 t6g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr6g3 t6g2 t6g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt6s3_n t6 t6g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt6s3_p t6 t6g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

xt7s0_n t7 t7n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt7s0_p t7 t7n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr7g1 t7n t7g1 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt7s1_n t7 t7g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt7s1_p t7 t7g1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr7g2 t7g1 t7g2 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt7s2_n t7 t7g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt7s2_p t7 t7g2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr7g3 t7g2 t7g3 vss sky130_fd_pr__res_high_po W=0.35 L=2.5
xt7s3_n t7 t7g3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt7s3_p t7 t7g3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
.ends
