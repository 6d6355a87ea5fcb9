Orrmill model block: the kick's step on DIV from enable, input static, the divide bench's circuit
.include $header
.include $netlist
.include cells.sp
.include $root/benches/fixture.sp
.include $root/cells/orrmill.sp
.param amp=0

.save v(en) v(xdut.kick) v(xdut.divp) v(xdut.divn)
.control
set num_threads=1
option klu
stop when v(xdut.kick) > $threshold
tran 20p 100n 0 20p
let after = time[length(time) - 1] + $settle
delete all
stop when time > $$&after
resume
write kick.raw
.endc
.end
