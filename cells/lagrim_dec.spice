* Tuning code decoder
* b[2:0] to a thermometer t1..t7: tk is high when the code is k or more.
* Static kit cells; the bank switches are the only load (six gates a line).
.subckt lagrim_dec b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss

* filter the code pins
* A fast edge on a pin lifted the first buffer's inner node 80 mV past vdd.
xr0 b0 b0r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xr1 b1 b1r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xr2 b2 b2r vss sky130_fd_pr__res_high_po W=0.35 L=6.4
xcb0r b0r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb1r b1r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb2r b2r vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* buffer the code and space its bits
* Bits that reach a stack together lift its inner node past a rail as it is cut off.
* Each bit therefore arrives at its own time: copy a first, b one buffer later, c two.
* Each stack takes its earliest input next to the rail and its latest next to the
* output, so that a device cut off next to the rail still leaves its inner node a
* path to the output. The MIMs keep the copies inside the rails while the cells
* they drive switch.
xb0 b0r vss vss vdd vdd b0a sky130_fd_sc_hd__buf_1
xb1 b1r vss vss vdd vdd b1a sky130_fd_sc_hd__buf_1
xb2 b2r vss vss vdd vdd b2a sky130_fd_sc_hd__buf_1
xd1 b1a vss vss vdd vdd b1b sky130_fd_sc_hd__buf_1
xd2 b2a vss vss vdd vdd b2b sky130_fd_sc_hd__buf_1
xd3 b1b vss vss vdd vdd b1c sky130_fd_sc_hd__buf_1
xd4 b2b vss vss vdd vdd b2c sky130_fd_sc_hd__buf_1

xcb0a b0a vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb1a b1a vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb2a b2a vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb1b b1b vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb2b b2b vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb1c b1c vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
xcb2c b2c vss sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1

* t1 = b0 | b1 | b2, stack A (rail) to C
x1 b0a b1b b2c vss vss vdd vdd t1 sky130_fd_sc_hd__or3_1

* t2 = b1 | b2, stack A (rail) to B
x2 b1b b2c vss vss vdd vdd t2 sky130_fd_sc_hd__or2_1

* t3 = b1 & b0 | b2, NMOS stack A2 (rail) to A1
x3 b1b b0a b2c vss vss vdd vdd t3 sky130_fd_sc_hd__a21o_1

* t4 = b2
x4 b2c vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2

* t5 = (b1 | b0) & b2, PMOS stack A1 (rail) to A2
* b2 comes ahead of b1 here: the o21a's output is high until b2 rises, so its PMOS
* pair must not be cut off at vdd before b2 pulls the output down.
x5 b0a b1c b2b vss vss vdd vdd t5 sky130_fd_sc_hd__o21a_1

* t6 = b2 & b1, NMOS stack B (rail) to A
x6 b2c b1b vss vss vdd vdd t6 sky130_fd_sc_hd__and2_1

* t7 = b2 & b1 & b0, NMOS stack C (rail) to A
x7 b2c b1b b0a vss vss vdd vdd t7 sky130_fd_sc_hd__and3_1
.ends
