* LAGRIM output buffer
.subckt lagrim_buf inp inn out nbuf en vdd vss

* invert enable
* minimum size: drives only switch gates
Xdisable_n disable en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdisable_p disable en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias the pair's gates at 0.66 vdd
* W 4: a few hundred ohm against the 26 kohm divider
Xdivider_switch divider_top disable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 26 kohm over 51 kohm: 1.19 V at 1.8 V, 23 uA
Xdivider_top divider_top bias vss sky130_fd_pr__res_high_po_0p35 L=55
Xdivider_bottom bias vss vss sky130_fd_pr__res_high_po_0p35 L=108.3
* The speed-up capacitor gives the divider the ratio of its resistors against the
* coupling capacitors, so the gates reach their bias within about 10 ns of enable.
Xdivider_speedup bias divider_top sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1
* 10 fF: keeps the floating divider above -0.06 V when the switch's gate falls
Xdivider_hold divider_top vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* couple the tank nodes
* 208 fF: 0.83 of the tank swing reaches the pair; the tank sees about 37 fF
Xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 29 kohm: keeps the input resistance above 10 kohm at 2.7 GHz
Xgate_bias_p gate_p bias vss sky130_fd_pr__res_high_po_0p35 L=30
Xgate_bias_n gate_n bias vss sky130_fd_pr__res_high_po_0p35 L=30

* connect the tail mirror
* W 1 pair: passes nbuf with no current; the tail gates hold 200 fF
Xtail_pass_n tail_gate en nbuf vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_pass_p tail_gate disable nbuf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_off tail_gate disable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, seven mirror units of 100 uA
Xtail1 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail2 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail3 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail4 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail5 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail6 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail7 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* steer the tail current
* W 32 L 0.2: 1.7 mV offset sigma each, full steering within 0.2 V
Xpair_p cml_n gate_p tail vss sky130_fd_pr__nfet_01v8 L=0.2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xpair_n cml_p gate_n tail vss sky130_fd_pr__nfet_01v8 L=0.2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 1.32 kohm: 0.9 V swing; W 2.85 for 0.5 % matching, since 1 % moves the delay 0.15 ps
Xload_n vdd cml_n vss sky130_fd_pr__res_high_po_2p85 L=10.3
Xload_p vdd cml_p vss sky130_fd_pr__res_high_po_2p85 L=10.3
* 54 fF: stands for the converter on the unused side, which otherwise rises 0.1 V above vdd
Xbalance cml_p vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* convert to a square wave
* 208 fF: 0.75 of the swing reaches the inverter
Xsense_couple cml_n sense sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 8.2 kohm settles the self-bias within 5 ns; W 1.41 for 0.3 % matching, since 1 % moves the delay 0.18 ps
Xsense_feedback square sense vss sky130_fd_pr__res_high_po_1p41 L=34.3
* W 32: the decision's PMOS, 1 mV offset sigma, 0.3 ps of delay sigma
Xsense_p square sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xsense_n square sense sense_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* The footer and the pull-up park sense and square at vdd when disabled, so at enable the
* coupling capacitor pulls cml_n down, never above vdd.
Xsense_footer sense_ground en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xsense_hold square en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* predrive the output PMOS
* W 3 PMOS on purpose: the output PMOS releases slowly, so out stays within 1.95 V at 1.89 V
Xpredrive_up_p pull_up_gate square vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W 6: its fall starts the output's rising edge, 0.2 ps of delay sigma
Xpredrive_up_n pull_up_gate square drive_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xpredrive_up_hold pull_up_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* predrive the output NMOS
* W 8 over 4: turns the output NMOS on early, which centres the duty cycle
Xpredrive_down_p pull_down_gate square vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xpredrive_down_n pull_down_gate square drive_ground vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpredrive_down_hold pull_down_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 12: shared footer, twice the predriver NMOS
Xpredrive_footer drive_ground en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* cancel the predrivers' injection
* The rising square wave pushes both predriver outputs about 0.1 V above vdd through their
* gate capacitance. cml_n falls at the same time; 6 fF and 7 fF from it cancel that charge.
Xcancel_up cml_n pull_up_gate sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1
Xcancel_down cml_n pull_down_gate sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1

* drive the output
* W 10 and 8: 20 fF edges of about 30 ps
Xdriver_p out pull_up_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xdriver_n out pull_down_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
.ends
