* Seeded start
* en is high from the start, and the burst brings the oscillation up in the designed rotation.
ven ens 0 {vdd}
ren ens en 1k
.include burst.inc
