* Start-up kick
.subckt lagrim_start en k1 k2 k3 k4 k5 k6 vdd vss

* launch once the bias reports the tails on
* The bias raises its ready output at three quarters of the tail current, shortly
* before the tails settle at every corner, so the gate delays here are the whole wait.
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__buf_2
* buf_8 because launch drives twelve RC branches, and a buf_4 put the kick 0.65 ns later
* at ss_cold, where the opposite rotation grows about 0.1 V in that time
xlaunch enb vss vss vdd vdd launch sky130_fd_sc_hd__buf_8

* space the six pulses and end each one
* Order P1 P2 P3 N1 N2 N3, each tau after the one before, so the n side follows its
* p side by half a period.
* Poly and MIM move about 30 % with the corner against 2 to 4x for a gate chain, so tau
* comes from RC branches: equal MIMs, resistors in steps, the starts d1..d6 tau apart.
* Each end e1..e6 lies a fixed RC after its start, so the pulse lasts 0.17 to 0.34 ns
* over the corners, near half a period, where it puts most of its charge into the tank's
* fundamental. A gap of 4.6 squares (0.10 ns with ss devices at 1.71 V and low resistor
* and capacitor values) left runt pulses that the kick drivers did not pass.
xr1 launch d1 vss sky130_fd_pr__res_high_po W=0.35 L=1.6
xr2 launch d2 vss sky130_fd_pr__res_high_po W=0.35 L=3.2
xr3 launch d3 vss sky130_fd_pr__res_high_po W=0.35 L=4.9
xr4 launch e1 vss sky130_fd_pr__res_high_po W=0.35 L=6.9
xr5 launch e2 vss sky130_fd_pr__res_high_po W=0.35 L=8.5
xr6 launch e3 vss sky130_fd_pr__res_high_po W=0.35 L=10.2
xr7 launch d4 vss sky130_fd_pr__res_high_po W=0.35 L=6.8
xr8 launch d5 vss sky130_fd_pr__res_high_po W=0.35 L=8.8
xr9 launch d6 vss sky130_fd_pr__res_high_po W=0.35 L=10.9
xr10 launch e4 vss sky130_fd_pr__res_high_po W=0.35 L=12.1
xr11 launch e5 vss sky130_fd_pr__res_high_po W=0.35 L=14.1
xr12 launch e6 vss sky130_fd_pr__res_high_po W=0.35 L=16.2
xc1 d1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc2 d2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc3 d3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc4 e1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc5 e2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc6 e3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc7 d4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc8 d5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc9 d6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc10 e4 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc11 e5 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc12 e6 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xs1 d1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_1
xs2 d2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_1
xs3 d3 vss vss vdd vdd s3 sky130_fd_sc_hd__buf_1
xs4 d4 vss vss vdd vdd s4 sky130_fd_sc_hd__buf_1
xs5 d5 vss vss vdd vdd s5 sky130_fd_sc_hd__buf_1
xs6 d6 vss vss vdd vdd s6 sky130_fd_sc_hd__buf_1
xl1 e1 vss vss vdd vdd l1 sky130_fd_sc_hd__buf_1
xl2 e2 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_1
xl3 e3 vss vss vdd vdd l3 sky130_fd_sc_hd__buf_1
xl4 e4 vss vss vdd vdd l4 sky130_fd_sc_hd__buf_1
xl5 e5 vss vss vdd vdd l5 sky130_fd_sc_hd__buf_1
xl6 e6 vss vss vdd vdd l6 sky130_fd_sc_hd__buf_1
xlb1 l1 vss vss vdd vdd lb1 sky130_fd_sc_hd__inv_1
xlb2 l2 vss vss vdd vdd lb2 sky130_fd_sc_hd__inv_1
xlb3 l3 vss vss vdd vdd lb3 sky130_fd_sc_hd__inv_1
xlb4 l4 vss vss vdd vdd lb4 sky130_fd_sc_hd__inv_1
xlb5 l5 vss vss vdd vdd lb5 sky130_fd_sc_hd__inv_1
xlb6 l6 vss vss vdd vdd lb6 sky130_fd_sc_hd__inv_1

* cut each pulse
* The start sk falls first at disable, so it takes the and2's top input. On the bottom,
* with lbk already low, its edge left the stack's inner node below ground. The inv_1
* on lk stands in for the and2b's own inverter.
xp1 s1 lb1 vss vss vdd vdd p1 sky130_fd_sc_hd__and2_1
xp2 s2 lb2 vss vss vdd vdd p2 sky130_fd_sc_hd__and2_1
xp3 s3 lb3 vss vss vdd vdd p3 sky130_fd_sc_hd__and2_1
xp4 s4 lb4 vss vss vdd vdd p4 sky130_fd_sc_hd__and2_1
xp5 s5 lb5 vss vss vdd vdd p5 sky130_fd_sc_hd__and2_1
xp6 s6 lb6 vss vss vdd vdd p6 sky130_fd_sc_hd__and2_1

* drive the kick gates, about 90 fF each
xk1 p1 vss vss vdd vdd k1 sky130_fd_sc_hd__buf_6
xk2 p2 vss vss vdd vdd k2 sky130_fd_sc_hd__buf_6
xk3 p3 vss vss vdd vdd k3 sky130_fd_sc_hd__buf_6
xk4 p4 vss vss vdd vdd k4 sky130_fd_sc_hd__buf_6
xk5 p5 vss vss vdd vdd k5 sky130_fd_sc_hd__buf_6
xk6 p6 vss vss vdd vdd k6 sky130_fd_sc_hd__buf_6
.ends
