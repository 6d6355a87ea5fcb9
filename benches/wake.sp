Orrmill wake: enable step at one of eight phases of one input period, mute low, core output
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param phase=0
.param enable_phase={phase}
.param ten={5n + enable_phase/(8*fin)}
.csparam enable_phase={enable_phase}
.save v(en) v(inp) v(inn) v(xdut.divp) v(xdut.divn) v(bias_ok) v(xdut.kick) v(xdut.xcore.lop) v(xdut.xcore.lon)
.control
set num_threads=1
option klu
tran 2p 70n 0 6p
write wake_{$&enable_phase}.raw
.endc
.end
