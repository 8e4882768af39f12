* A resistor line cut short
rn a
