Orrmill divide: whole divider at input frequency fin and amplitude amp from enable
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write divide.raw
.endc
.end
