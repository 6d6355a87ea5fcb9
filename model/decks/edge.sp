Orrmill model block: the whole divider from enable at input frequency fin, the divide bench shortened
.include $header
.include $netlist
.include cells.sp
.include $root/benches/fixture.sp
.include $root/cells/orrmill.sp
.param fin=$fin amp=$amp

.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
option klu
tran 2p $stop 0 6p
write edge.raw
.endc
.end
