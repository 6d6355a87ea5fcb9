Orrmill powerdown: analog supply current with enable low and the input running
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param ten=1
.save i(vdda)
.control
set num_threads=1
option klu
tran 5p 200n 0 20p
write powerdown.raw
.endc
.end
