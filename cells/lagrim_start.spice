* Start-up kick
.subckt lagrim_start en k1 k2 k3 vdd vss

* launch once the bias reports the tails on
* The bias raises its ready output at three quarters of the tail current, shortly
* before the tails settle at every corner, so the gate delays here are the whole wait.
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__buf_2
xlaunch enb vss vss vdd vdd launch sky130_fd_sc_hd__buf_4

* space the three stages and end each pulse
* Poly and MIM move about 30 % with the corner against 2 to 4x for a gate chain, so tau
* comes from RC branches: equal MIMs, resistors in steps, the starts d1..d3 tau apart.
* Each end e1..e3 lies a fixed RC after its start, so the pulse lasts about half a
* period, where it puts most of its charge into the tank's fundamental.
xr1 launch d1 vss sky130_fd_pr__res_high_po W=0.35 L=1.6
xr2 launch d2 vss sky130_fd_pr__res_high_po W=0.35 L=3.2
xr3 launch d3 vss sky130_fd_pr__res_high_po W=0.35 L=4.9
xr4 launch e1 vss sky130_fd_pr__res_high_po W=0.35 L=6.2
xr5 launch e2 vss sky130_fd_pr__res_high_po W=0.35 L=7.8
xr6 launch e3 vss sky130_fd_pr__res_high_po W=0.35 L=9.5
xc1 d1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc2 d2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc3 d3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc4 e1 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc5 e2 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xc6 e3 vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xs1 d1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_1
xs2 d2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_1
xs3 d3 vss vss vdd vdd s3 sky130_fd_sc_hd__buf_1
xl1 e1 vss vss vdd vdd l1 sky130_fd_sc_hd__buf_1
xl2 e2 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_1
xl3 e3 vss vss vdd vdd l3 sky130_fd_sc_hd__buf_1

* cut each pulse
xp1 l1 s1 vss vss vdd vdd p1 sky130_fd_sc_hd__and2b_1
xp2 l2 s2 vss vss vdd vdd p2 sky130_fd_sc_hd__and2b_1
xp3 l3 s3 vss vss vdd vdd p3 sky130_fd_sc_hd__and2b_1

* drive the kick gates, about 60 fF each
xk1 p1 vss vss vdd vdd k1 sky130_fd_sc_hd__buf_4
xk2 p2 vss vss vdd vdd k2 sky130_fd_sc_hd__buf_4
xk3 p3 vss vss vdd vdd k3 sky130_fd_sc_hd__buf_4
.ends
