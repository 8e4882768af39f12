* One resistor between a and b, so its noise leaves one node and enters the other
rn a b 1k
