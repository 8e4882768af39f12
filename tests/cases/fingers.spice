* two fingers of one transistor, one drawn the other way round, and a lone wider device
.subckt pair d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=4.0 pd=10.0 as=3.0 ps=8.0 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=1.0 ps=4.0 w=10 l=0.15
X3 d s sky130_fd_pr__cap_mim_m3_1 l=9.28 w=9.28
X4 d s sky130_fd_pr__cap_mim_m3_1 l=9.28 w=9.28
C0 d vss 1.5f
C1 d s 0.25f
.ends
