* Tuning code decoder
* b[2:0] to a thermometer t1..t7: tk is high when the code is k or more.
* Static kit cells; the bank switches are the only load (six gates a line).
.subckt lagrim_dec b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 vdd vss
* t1 = b0 | b1 | b2
x1 b0 b1 b2 vss vss vdd vdd t1 sky130_fd_sc_hd__or3_1
* t2 = b1 | b2
x2 b1 b2 vss vss vdd vdd t2 sky130_fd_sc_hd__or2_1
* t3 = b1 & b0 | b2
x3 b1 b0 b2 vss vss vdd vdd t3 sky130_fd_sc_hd__a21o_1
* t4 = b2
x4 b2 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
* t5 = (b1 | b0) & b2
x5 b1 b0 b2 vss vss vdd vdd t5 sky130_fd_sc_hd__o21a_1
* t6 = b2 & b1
x6 b2 b1 vss vss vdd vdd t6 sky130_fd_sc_hd__and2_1
* t7 = b2 & b1 & b0
x7 b2 b1 b0 vss vss vdd vdd t7 sky130_fd_sc_hd__and3_1
.ends
