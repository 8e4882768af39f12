* LAGRIM bench fixture
* The whole circuit with its bench sources: every pin through a source resistance,
* the specification's 20 fF on each output. The deck sets en and the parameters.
.include benches/dut.inc
.param code=4 split=1

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias 100u
rbias vdd ibias 1meg

* tuning code and split, CMOS levels through 1 kohm
vb0 b0s 0 {vdd*(code%2)}
vb1 b1s 0 {vdd*(floor(code/2)%2)}
vb2 b2s 0 {vdd*(floor(code/4)%2)}
vs0 s0s 0 {vdd*(split%2)}
vs1 s1s 0 {vdd*(floor(split/2)%2)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rs0 s0s s0 1k
rs1 s1s s1 1k
