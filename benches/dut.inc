* LAGRIM bench circuit
* The whole circuit and the specification's 20 fF on each output. The including fixture
* gives the supply, the bias current, the code and split pins and en.
.include cells/lagrim_core.spice
.include cells/lagrim.spice

xdut vdd 0 ibias en b0 b1 b2 s0 s1 out0 out1 out2 out3 out4 out5 t1p t1n t2p t2n t3p t3n lagrim

* output loads
cl0 out0 0 20f
cl1 out1 0 20f
cl2 out2 0 20f
cl3 out3 0 20f
cl4 out4 0 20f
cl5 out5 0 20f
