Orrmill model block: DIV impedance and the DIV to LO path, input static, macro enabled
.include $header
.include $netlist
.include cells.sp

vdda VDDA 0 {vdd}
vccd VCCD 0 {vccd}
ven EN 0 {vdd}
vmute MUTE 0 0

* source as in the fixture, static
rsourcep 0 SERIESP 50
rsourcen 0 SERIESN 50
xcinp SERIESP INP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcinn SERIESN INN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

xdut VDDA 0 INP INN OUTP OUTN EN MUTE BIAS_OK DIVP DIVN orrmill_div
xloadp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1

* 1 A differential into DIVP and out of DIVN
iinject DIVN DIVP dc 0 ac 1

.control
set num_threads=1
* the operating point as a one-point sweep, so that the raw file has a scale of its own
dc vmute 0 0 1
write operating.raw v(vdda) v(divp) v(divn)
ac dec 50 1e6 2e10
write impedance.raw v(divp) v(divn) v(xdut.xcore.lop) v(xdut.xcore.lon)
.endc
.end
