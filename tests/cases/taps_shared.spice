* One resistor's noise current copied into three taps in phase, and each tap's own resistor
rs x 0 1k
vx x 0 dc 0
fa 0 a vx 1
fb 0 b vx 1
fc 0 c vx 1
ra a 0 1k
rb b 0 1k
rc c 0 1k
