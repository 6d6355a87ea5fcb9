Orrmill divide: whole divider at input frequency fin and amplitude amp from enable at one of eight phases of an input period
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param phase=0
.param enable_phase={phase}
.param ten={5n + enable_phase/(8*fin)}
.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write divide.raw
.endc
.end
