Orrmill function: whole divider at 2.4 GHz and 400 mVpp from enable
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.save v(inp) v(inn) v(outp) v(outn) v(vdda) i(vdda)
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write function.raw
.endc
.end
