Orrmill regeneration: divider loop broken at the lo gates, open-loop gain at the output frequency
.param fin=2.4e9 amp=0.4 lo=0.02

vdda VDDA 0 {vdd}
vccd VCCD 0 {vccd}
ven EN 0 {vdd}
vmute MUTE 0 0

* source as in the fixture
vsourcep SOURCEP 0 sin(0 {amp/4} {fin})
vsourcen SOURCEN 0 sin(0 {-amp/4} {fin})
rsourcep SOURCEP SERIESP 50
rsourcen SOURCEN SERIESN 50
xcinp SERIESP INP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcinn SERIESN INN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

xbias VDDA 0 EN NB_IN NB_MIX NB_FB NB_OUT VICM VRFCM VLOCM PRE PREB KICK BIAS_OK bias
xinput VDDA 0 INP INN RFP RFN VICM VRFCM NB_IN PRE PREB input_buffer
xcopy VDDA 0 INP INN COPYP COPYN VICM VRFCM NB_IN PRE PREB input_buffer

* test tone on the lo gates, riding on the bias's own lo common mode
blop LOP 0 v = v(VLOCM) + {lo/2}*sin(2*pi*{fin/2}*time)
blon LON 0 v = v(VLOCM) - {lo/2}*sin(2*pi*{fin/2}*time)

* loop path, each node with its load in the closed circuit
* mixer and feedback are no listed cells, so their schematics are included here
.include $ROOT/cells/mixer.sp
.include $ROOT/cells/feedback.sp
xmixer VDDA 0 RFP RFN LOP LON DIVP DIVN NB_MIX mixer
xfeedback VDDA 0 DIVP DIVN RETP RETN VLOCM NB_FB PRE PREB feedback
xload VDDA 0 COPYP COPYN RETP RETN LOADP LOADN NB_MIX mixer
xoutput VDDA 0 DIVP DIVN OUTP OUTN MUTE NB_OUT GP GN output_buffer
xflipflopp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xflipflopn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1

* wire loads of divider_core and orrmill
cwdivp DIVP 0 18f
cwdivn DIVN 0 18f
cwretp RETP 0 8f
cwretn RETN 0 8f
cwrfp RFP 0 15f
cwrfn RFN 0 15f

.save v(inp) v(inn) v(rfp) v(rfn) v(lop) v(lon) v(divp) v(divn) v(retp) v(retn)
.control
set num_threads=1
option klu
tran 2p 40n 0 6p
write regeneration.raw
.endc
.end
