Orrmill flipflop: both load flip-flops wired as toggles and clocked by the output from enable
.include $ROOT/benches/drive.sp
.include $ROOT/cells/orrmill.sp

* flip-flop loads, each d from its own q
xloadp OUTP DP 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN DN 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1
xtogglep QP 0 0 VCCD VCCD DP sky130_fd_sc_hd__inv_1
xtogglen QN 0 0 VCCD VCCD DN sky130_fd_sc_hd__inv_1

.save v(inp) v(inn) v(qp) v(qn) v(vccd)
.control
set num_threads=1
option klu
tran 2p 84n 0 6p
write flipflop.raw
.endc
.end
