* Oscillator core: three stages, the ring and three banks
* The drawn unit. Coupling follows the phasor rule: the coupling current into a node
* is in phase with the node 60 deg ahead, so P(k) is driven from N(k-1) and stage 1's
* P side from P3.
.subckt lagrim_core p1 n1 p2 n2 p3 n3 ct1 ct2 ct3 sr1 sc1 sr2 sc2 sr3 sc3 pbias
+ k1 k2 k3 kn1 kn2 kn3 t1 t2 t3 t4 t5 t6 t7 vdd vss

* stages
xs1 vdd vss p1 n1 ct1 p3 n3 sr1 sc1 pbias k1 kn1 lagrim_stage
xs2 vdd vss p2 n2 ct2 n1 p1 sr2 sc2 pbias k2 kn2 lagrim_stage
xs3 vdd vss p3 n3 ct3 n2 p2 sr3 sc3 pbias k3 kn3 lagrim_stage

* ring
xring p1 p2 p3 n1 n2 n3 lagrim_ring

* banks
xb1 p1 n1 t1 t2 t3 t4 t5 t6 t7 ct1 vss lagrim_bank
xb2 p2 n2 t1 t2 t3 t4 t5 t6 t7 ct2 vss lagrim_bank
xb3 p3 n3 t1 t2 t3 t4 t5 t6 t7 ct3 vss lagrim_bank

.ends
