* One resistor's noise current copied into a and b in phase
rn x 0 1k
vx x 0 dc 0
fa 0 a vx 1
fb 0 b vx 1
