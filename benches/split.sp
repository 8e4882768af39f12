LAGRIM split: coupling pair's share of the stage current at each setting
.include benches/top.inc
.include benches/seeded.inc

.control
foreach s 0 1 2 3
  alterparam split=$s
  reset
  save @m.xdut.xsp1.xmr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsp1.xma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsp1.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsp1.xmc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsp1.xmd.msky130_fd_pr__nfet_01v8[id]
  tran 5p 8n 6n
  let isr = @m.xdut.xsp1.xmr.msky130_fd_pr__nfet_01v8[id]
  let isc = @m.xdut.xsp1.xma.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsp1.xmb.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsp1.xmc.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsp1.xmd.msky130_fd_pr__nfet_01v8[id]
  meas tran regen_s{$s} avg isr from=6.1n to=8n
  meas tran couple_s{$s} avg isc from=6.1n to=8n
  let share = 100*couple_s{$s}/(couple_s{$s} + regen_s{$s})
  echo "share_s{$s}_pct = $&share"
  destroy all
end
.endc
.end
