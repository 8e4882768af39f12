* Seeded burst
* A decaying 2 mA burst in the designed rotation is injected into the six tank nodes, so
* the oscillation is up within a few ns. A .ic on the tank nodes aborted ngspice's first
* time steps in the buffers.
ik1 0 t1p sin(0 2m 2.4g 0 1g 0)
ik2 0 t2p sin(0 2m 2.4g 0 1g -60)
ik3 0 t3p sin(0 2m 2.4g 0 1g -120)
ik4 0 t1n sin(0 2m 2.4g 0 1g -180)
ik5 0 t2n sin(0 2m 2.4g 0 1g -240)
ik6 0 t3n sin(0 2m 2.4g 0 1g -300)
