Orrmill mute: mute high from power-down on and released 50 ns after enable, the earliest ready
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param mute=1 release=50n
.save v(en) v(mute) v(bias_ok) v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
tran 2p 82n 0 6p
write mute.raw
.endc
.end
