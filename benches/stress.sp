LAGRIM stress: device terminal voltages through start-up
.include benches/top.inc
.include benches/noise.inc

* enable at 1 ns through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

.control
save all
* codes 0, 4 and 7 through the whole start-up
foreach c 0 4 7
  alterparam code=$c
  reset
  tran 5p 30n
  write stress{$c}.raw
  destroy all
end
.endc
.end
