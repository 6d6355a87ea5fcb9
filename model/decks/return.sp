Orrmill model block: loop broken at DIV, a test tone at f_out across DIV, the input through the buffer
.include $header
.include $netlist
.include cells.sp
.param fin=$fin amp=$amp tone=$tone

vdda VDDA 0 {vdd}
vccd VCCD 0 {vccd}
ven EN 0 {vdd}
vmute MUTE 0 0

* source as in the fixture, running from the start
vsourcep SOURCEP 0 sin(0 {amp/4} {fin})
vsourcen SOURCEN 0 sin(0 {-amp/4} {fin})
rsourcep SOURCEP SERIESP 50
rsourcen SOURCEN SERIESN 50
xcinp SERIESP INP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcinn SERIESN INN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* the macro with DIV brought out, and its flip-flop loads
xdut VDDA 0 INP INN OUTP OUTN EN MUTE BIAS_OK DIVP DIVN orrmill_div
xloadp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1

* floating source: it holds the differential DIV and leaves its common mode to the loads
vtone DIVP DIVN sin(0 {tone} {fin/2})

.save v(divp) v(divn) v(xdut.rfp) v(xdut.rfn) v(xdut.xcore.lop) v(xdut.xcore.lon) i(vtone)
.control
set num_threads=1
option klu
tran 2p $stop 0 $step
write return.raw
.endc
.end
