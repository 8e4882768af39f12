* Centre-tapped tank inductor, lumped
* Not part of the drawn IP: a stand-in for the spiral, L_diff = 3 nH, Q = 8 at 2.4 GHz.
* Each half is 1 nH with k = 0.5, so a differential half sees 1.5 nH.
* Both halves are written in the direction of a current from p to n, so that the
* mutual term adds for the differential mode and subtracts for the common mode.
* Series loss per half 2.83 ohm = 2*pi*2.4G*1.5n/8; its thermal noise is the tank's.
.subckt lagrim_ind p n ct
r1 p a 2.83
l1 a ct 1n
l2 ct b 1n
r2 b n 2.83
k12 l1 l2 0.5
.ends
