* shared fixture: the drive, with the flip-flop clock pins as load
.include $ROOT/benches/drive.sp

* flip-flop loads
xloadp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1
