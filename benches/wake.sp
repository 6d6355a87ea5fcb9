Orrmill wake: enable steps at eight phases of one input period, mute low, core output
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param phase=0
.param ten={5n + phase/(8*fin)}
.save v(en) v(inp) v(inn) v(xdut.divp) v(xdut.divn) v(bias_ok) v(xdut.kick) v(xdut.xcore.lop) v(xdut.xcore.lon)
.control
set num_threads=1
option klu
foreach phase 0 1 2 3 4 5 6 7
  alterparam phase = $phase
  reset
  tran 2p 70n 0 6p
  write wake_{$phase}.raw
  destroy all
end
.endc
.end
