* LAGRIM output buffer
.subckt lagrim_buf inp inn out nbuf en vdd vss

* buffer enable
* W 1 over 2: about 5 fF on en, which six buffers and the bias share
Xdisable_n disable en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdisable_p disable en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keepers: en's 0.1 ns edge lifts disable above vdd through disable_p's own gate
* capacitance, as disable lifts enable; each keeper's gate moves only a stage later
Xdisable_keep disable enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 2 over 4: drives the holds' PMOS gates and the switch driver, about 30 fF
Xenable_n enable disable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xenable_p enable disable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xenable_keep enable switch_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the switches
* switch_on gates the tail switch (through tail_on, at the end), the converter's footer and
* the square holds. It follows enable by two stages, so the holds engage before the tails
* stop.
Xswitch_off_n switch_off enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_off_p switch_off enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 9 fF: enable's rise at a re-enable lifted switch_off 60 mV above vdd at ss_cold and 1.89 V
Xswitch_off_decap switch_off vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
* W 12 over 16: holds switch_on against the switches' drains, which swing at the
* clock rate
Xswitch_n switch_on switch_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xswitch_p switch_on switch_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 208 fF: with the driver alone, the swing still lifted switch_on 40 mV above vdd
Xswitch_decap switch_on vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* time the hold after enable
* A current from the mirror empties a MIM capacitor from vdd to below vdd/2. The
* current follows ibias, not the poly corner, and the threshold rises with vdd
* where the capacitor falls, so the hold stays within 8 to 14 ns at every corner.
* W 2.5 L 6: 8 uA, a twelfth of a mirror unit. It conducts at all times, into the
* refill PMOS while disabled, so nothing on nbuf changes state at enable.
Xhold_current ramp nbuf vss vss sky130_fd_pr__nfet_01v8 L=6 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xhold_cap ramp vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
* W 2: refills the capacitor within 0.5 ns of a disable
Xhold_reset ramp enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tell the holds when the ramp is done
* Each hold is a pair of switches in parallel, one on while disabled and one on
* until the ramp is done, so no logic gate combines a slow edge with a fast one.
* The refill lifts the ramp while done is high; the 20 fF of switch gates on done
* absorb that edge.
Xdone_p done ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_n done ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwaiting_n waiting done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwaiting_p waiting done vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mark the window after enable
* window_b = NAND(enable, waiting)
Xwindow_b_p1 window_b enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwindow_b_p2 window_b waiting vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwindow_b_n1 window_b enable window_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwindow_b_n2 window_mid waiting vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 9 fF: enable's rise at a re-enable lifted window_b 62 mV above vdd at ss_cold and 1.89 V
Xwindow_b_decap window_b vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
Xwindow_n window window_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwindow_p window window_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias the pair's gates at 0.66 vdd
* 52 kohm over 102 kohm, always on: 12 uA, so the bias is defined while disabled
Xdivider_top vdd bias vss sky130_fd_pr__res_high_po_0p35 L=55
Xdivider_bottom bias vss vss sky130_fd_pr__res_high_po_0p35 L=108.3
* 2.7 pF: a 1.1 V common-mode step on both coupling capacitors moves the bias by
* about 0.18 V. Split as the divider, 1.8 pF to vdd and 0.9 pF to vss, so that a supply
* step, a power-up too, puts the bias at 0.66 vdd at once. Split the other way round,
* the bias came up at 0.31 vdd and crept up over 90 ns: at ss_cold with en tied high,
* the outputs dropped out for 10 ns while the tanks ran.
Xbias_low bias vss sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1
Xbias_high bias vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* stiffen the bias after enable
* A 1 kohm divider in the window restores the bias within 2 ns of a step, so
* the gates are at their bias when the holds release.
Xwindow_top_switch window_top window_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xwindow_top window_top bias vss sky130_fd_pr__res_high_po_1p41 L=6.3
Xwindow_bottom bias window_bottom vss sky130_fd_pr__res_high_po_1p41 L=12.6
Xwindow_bottom_switch window_bottom window vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* couple the tank nodes
* 208 fF: 0.82 of the tank swing reaches the pair
Xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 29 kohm: with the pair's own loss, 24 to 33 kohm seen from the tank at 2.4 GHz
Xgate_bias_p gate_p bias vss sky130_fd_pr__res_high_po_0p35 L=30
Xgate_bias_n gate_n bias vss sky130_fd_pr__res_high_po_0p35 L=30

* hold the gates at the bias
* The PMOS alone saturates near 60 uA at ss_cold when a step pulls the gate down,
* so an NMOS takes over below the bias while the ramp runs. Together they pass
* the 150 uA of a 1.1 V step in 1.5 ns and keep the gate within 0.7 V of the bias.
* While disabled the tanks can only rise, so a PMOS alone holds then.
Xhold_p_off gate_p enable bias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xhold_p_wait gate_p done bias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhold_p_wait_low gate_p waiting bias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xhold_n_off gate_n enable bias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xhold_n_wait gate_n done bias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhold_n_wait_low gate_n waiting bias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tail, six mirror units of 100 uA
Xtail1 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail2 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail3 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail4 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail5 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail6 tail_drain nbuf vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The switch sits above the tail, not under it. Under it, the pair lifts the open
* source to about nbuf - Vt while disabled and the tails take 66 fC from nbuf at
* enable. Here their sources stay at vss and the channels only leave triode.
* W 40: 11 mV at 600 uA and ss_cold
* tail_on follows switch_on through an RC, at the end of this file
Xtail_switch tail tail_on tail_drain vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* steer the tail current
* W 30 L 0.2: 1.8 mV offset sigma each; wider loads the tank beyond 47 fF
Xpair_p pair_drain_n gate_p tail vss sky130_fd_pr__nfet_01v8 L=0.2 W=30 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
Xpair_n pair_drain_p gate_n tail vss sky130_fd_pr__nfet_01v8 L=0.2 W=30 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
* The cascodes keep the load swing off the pair's gate-drain capacitance, which
* would otherwise load each tank node with 30 fF more through the Miller effect.
* LVT, W 32: 0.55 V of Vgs leaves the load 0.6 V of swing at ss_cold
Xcascode_n cml_n vdd pair_drain_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xcascode_p cml_p vdd pair_drain_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 1.54 kohm: 0.56 V swing from the smallest input at tt, 0.67 V at ss_cold;
* W 2.85 for 0.5 % matching
Xload_n vdd cml_n vss sky130_fd_pr__res_high_po_2p85 L=12.25
Xload_p vdd cml_p vss sky130_fd_pr__res_high_po_2p85 L=12.25
* Once disabled, the feedback resistors pull each sense up and their current returns
* through the load, which lifted cml 66 mV above vdd at ff_cold. W 4 clamps cml to vdd
* while disabled.
Xload_clamp_n cml_n switch_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_clamp_p cml_p switch_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* convert each side to a square wave
* Each load is sliced at its own mean, which misplaces the edges as the CML
* waveform loses its symmetry at large amplitude. The two sides err alike half a
* period apart, so the cross-coupled inverters below average their edges into a
* 50 % duty cycle.
* 208 fF: 0.75 of the swing reaches each inverter
Xsense_couple_n cml_n sense_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Xsense_couple_p cml_p sense_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 8.6 kohm: settles the self-bias within 5 ns; W 1.41 for 0.3 % matching
Xsense_feedback_n square_n sense_n vss sky130_fd_pr__res_high_po_1p41 L=35
Xsense_feedback_p square_p sense_p vss sky130_fd_pr__res_high_po_1p41 L=35
* W 16 and 6 a side: the two sides average their offsets
Xsense_n_p square_n sense_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xsense_n_n square_n sense_n sense_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xsense_p_p square_p sense_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xsense_p_n square_p sense_p sense_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* an eighth of the converter's strength
Xcross_n_p square_n square_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcross_n_n square_n square_p sense_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcross_p_p square_p square_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcross_p_n square_p square_n sense_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The footer and the pull-ups park both sides at vdd when disabled, which leaves
* the driver gates at vss and out at vdd with no switch in the output path.
Xsense_footer sense_ground switch_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 2: holds the outputs at vdd while the senses rise with the loads at disable
Xsquare_hold_n square_n switch_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsquare_hold_p square_p switch_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Each sense follows its load through the hold, so its coupling capacitor carries
* no charge that a step of the load could push outside the rails. The capacitor
* ties the two already, so each switch only carries the feedback current. The
* one for the disabled state is an NMOS: its channel is already gone when it lets
* go at enable, with sense at vdd, so it puts no charge into the load.
Xsense_hold_n_off sense_n disable cml_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense_hold_n_wait sense_n done cml_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense_hold_p_off sense_p disable cml_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense_hold_p_wait sense_p done cml_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predrive the output PMOS
* Each predriver is small against the driver gate it feeds: the gate's own
* capacitance then absorbs the charge that the square wave's edge pushes through
* the predriver's overlap capacitance before its NMOS conducts.
* W 3 PMOS: the output PMOS releases after the NMOS has taken over
Xpredrive_up_p pull_up_gate square_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* LVT: conducts early in the square wave's rise, which shortens that charge's window
Xpredrive_up_n pull_up_gate square_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* predrive the output NMOS
* W 6 over 2.5: turns the output NMOS on early, which centres the duty cycle
Xpredrive_down_p pull_down_gate square_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xpredrive_down_n pull_down_gate square_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* keep the driver gates at vdd while out is low
* The square wave's rise turns each predriver's PMOS off through its own gate
* capacitance and lifts its node above vdd. A keeper whose gate is out stays on
* until out has risen, so it holds the node through that edge.
* W 4: at W 2.5 the driver gates still rose 63 mV above vdd at ss_cold and 1.89 V
Xkeep_up pull_up_gate out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkeep_down pull_down_gate out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the output
* W 9 and 7: 41 ps rise and 25 ps fall into 20 fF, within the current budget
Xdriver_p out pull_up_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xdriver_n out pull_down_gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16

* open the tail switch slowly
* Listed last: mismatch is drawn in netlist order, so the devices above keep their
* fixed-seed draws (buffer bench, 20 samples at tt: delay sigma 0.575 ps at 0.42 V here
* and 0.577 ps without these two; 0.677 ps with them listed beside the switch, which only
* moves the draws).
* Driven from switch_on directly, the switch opened within 60 ps, and the pair took one
* last stroke past its running swing: cml fell 0.12 V below its running low, the
* converter's square wave rose faster than in running, and its edge lifted the output
* NMOS gate to 1.952 V at ss_cold and 1.89 V (disable bench). Through 1.5 kohm (1.6 at
* ss_cold) into the 400 fF below and the switch's own 70 fF or so of gate, tail_on follows
* switch_on with a time constant of 0.4 to 0.8 ns over the corners, so the tail current
* dies after the footer has opened and the holds have parked the converter.
Xtail_delay switch_on tail_on vss sky130_fd_pr__res_high_po_0p69 L=2
* 400 fF: the tail's ripple at twice the clock rate reaches tail_on through the switch's
* gate; with 208 fF it lifted tail_on 37 mV above vdd at ff_cold after enable
Xtail_on_cap tail_on vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
.ends
