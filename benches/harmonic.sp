Orrmill harmonic: the whole divider with DIV saved, for DIV's third harmonic at the low band edge
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param fin=1.8e9
.save v(inp) v(inn) v(outp) v(outn) v(xdut.divp) v(xdut.divn)
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write harmonic.raw
.endc
.end
