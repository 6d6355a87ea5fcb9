Orrmill static: 1200 mVpp input held at a peak after lock, output residual
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
* hold at a peak 60 ns after enable, past 20 divided cycles at the slowest wake
.param tstop={(floor((ten + 60n)*fin) + 0.25)/fin}
.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
alterparam amp=1.2
reset
tran 2p 147n 0 10p
write static.raw
.endc
.end
