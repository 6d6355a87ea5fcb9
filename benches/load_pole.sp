Orrmill load_pole: differential impedance on DIV with the input static, for the load pole
.param amp=0

vdda VDDA 0 {vdd}
vccd VCCD 0 {vccd}
ven EN 0 {vdd}
vmute MUTE 0 0

* source as in the fixture, static
rsourcep 0 SERIESP 50
rsourcen 0 SERIESN 50
xcinp SERIESP INP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcinn SERIESN INN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* the macro's blocks as in orrmill.sp, with DIV brought out
xbias VDDA 0 EN NB_IN NB_MIX NB_FB NB_OUT VICM VRFCM VLOCM PRE PREB KICK BIAS_OK bias
xinput VDDA 0 INP INN RFP RFN VICM VRFCM NB_IN PRE PREB input_buffer
xcore VDDA 0 RFP RFN DIVP DIVN VLOCM NB_MIX NB_FB PRE PREB KICK divider_core
xoutput VDDA 0 DIVP DIVN OUTP OUTN MUTE NB_OUT GP GN output_buffer
xloadp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1

* 1 a differential into div; -3 db of |z| and -45 degrees of its phase both stand for the load pole
iinjectp DIVN DIVP dc 0 ac 1

.control
set num_threads=1
ac dec 100 1e7 1e11
let z = db(v(divp) - v(divn))
let phase = 180 / pi * ph(v(divp) - v(divn))
let z0 = z[0]
let target = z0 - 3
meas ac drop_hz when z = $&target fall = 1
meas ac lag_hz when phase = -45 fall = 1
let drop_ghz = drop_hz / 1e9
let lag45_ghz = lag_hz / 1e9
let r_ohm = mag(v(divp) - v(divn))[0]
print drop_ghz lag45_ghz r_ohm
.endc
.end
