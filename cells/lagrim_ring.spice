* Capacitive coupling ring
* Six equal MIM capacitors join adjacent phases P1-P2-P3-N1-N2-N3-P1.
* Cc = 0.65 pF, 17.9 um square: the quadrature error from 50 fF on one node goes
* as 0.385*dC/Cc, 1.7 deg here.
.subckt lagrim_ring p1 p2 p3 n1 n2 n3
xc1 p1 p2 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
xc2 p2 p3 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
xc3 p3 n1 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
xc4 n1 n2 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
xc5 n2 n3 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
xc6 n3 p1 sky130_fd_pr__cap_mim_m3_1 W=17.9 L=17.9 MF=1
.ends
