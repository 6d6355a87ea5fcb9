Orrmill swing: three acquisitions from enable at 150, 400 and 1200 mVpp
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
alterparam amp=0.15
reset
tran 2p 60n 0 6p
write swing_150.raw
destroy all
alterparam amp=0.4
reset
tran 2p 60n 0 6p
write swing_400.raw
destroy all
alterparam amp=1.2
reset
tran 2p 60n 0 6p
write swing_1200.raw
.endc
.end
