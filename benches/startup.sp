Orrmill startup: bias outputs after an enable step and after a 10 us supply ramp, input static
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param amp=0
.save v(en) v(xdut.nb_in) v(xdut.nb_mix) v(xdut.nb_fb) v(xdut.nb_out) v(xdut.vicm) v(xdut.vrfcm) v(xdut.vlocm)
.control
set num_threads=1
option klu
tran 5p 60n 0 20p
write startup.raw
destroy all
alterparam tramp = 10u
alterparam ten = 1p
reset
tran 1n 10.1u 0 2n
write ramp.raw
.endc
.end
