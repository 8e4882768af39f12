* Tank noise for starts from enable
* ngspice's devices are silent in transient, so a start would come from rounding.
* Each tank node gets a fixed-seed gaussian current, 50 ps steps, sigma 1.8 uA:
* 2*sigma^2*50ps = 3.2e-22 A^2/Hz single-sided, flat to 3 GHz within 8 %.
* That is 3.5 times 4kT/Rp of a Q = 8 tank (Rp = 181 ohm), an estimate of the
* inductor loss with the pair and tail devices; 10 ps steps cost four times the CPU.
in1 0 t1p dc 0 trrandom(2 50p 0 1.8u 0)
in2 0 t2p dc 0 trrandom(2 50p 0 1.8u 0)
in3 0 t3p dc 0 trrandom(2 50p 0 1.8u 0)
in4 0 t1n dc 0 trrandom(2 50p 0 1.8u 0)
in5 0 t2n dc 0 trrandom(2 50p 0 1.8u 0)
in6 0 t3n dc 0 trrandom(2 50p 0 1.8u 0)
