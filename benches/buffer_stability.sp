Orrmill buffer_stability: reference buffer loops by Middlebrook double injection, at rest and during the precharge
* each buffer's loop is broken at its pass gate, between LOOP_OUT (b, the return) and LOOP_IN (a, the drive)
.param precharge=0
vdda VDDA 0 {vdd}
ven ENI 0 {vdd}
venb ENB 0 0
vkickp KP 0 {vdd}
vkickf KF 0 0
vpre PRE 0 {precharge*vdd}
vpreb PREB 0 {vdd-precharge*vdd}

* bias_core, bias_replica and the buffer loop are no listed cells, so their schematics are included here
.include $ROOT/cells/bias.sp
.include $ROOT/cells/reference_buffer.sp

* core, distribution line and replica levels as in the parent, switched rails closed
xcore VDDA VDDA 0 ENI ENB KP KF NG NG PG PD bias_core
xpd PD PD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrep VDDA VDDA 0 ENI ENB PD NS CMG LOG bias_replica

* buffers
xic VDDA VDDA VDDA 0 ENI ENB KF CMG NS PD VICM B_VICM A_VICM reference_buffer_loop
xrf VDDA VDDA VDDA 0 ENI ENB KF CMG NS PD VRFCM B_VRFCM A_VRFCM reference_buffer_loop
xlo VDDA VDDA VDDA 0 ENI ENB KF LOG NS PD VLOCM B_VLOCM A_VLOCM reference_buffer_loop

* vicm: r_b to each pin, 1 pf coupling to the 50 ohm source, pair gates
.subckt pin_load VICM PRE
xrb VICM PIN 0 sky130_fd_pr__res_high_po w=0.69 l=10
xpre PIN PRE VICM 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin PIN SERIES sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rsource SERIES 0 50
cgate PIN 0 50f
.ends pin_load
xloadinp VICM PRE pin_load
xloadinn VICM PRE pin_load
cwicm VICM 0 15f

* vrfcm: r_rf to each rf gate, 0.4 pf coupling to the buffer output, rf pair gates
.subckt rf_load VRFCM PRE
xrr VRFCM RF 0 sky130_fd_pr__res_high_po w=0.69 l=10
xpre RF PRE VRFCM 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr RF BUF sky130_fd_pr__cap_mim_m3_1 w=14 l=14
rbuffer BUF 0 460
cgate RF 0 115f
.ends rf_load
xloadrfp VRFCM PRE rf_load
xloadrfn VRFCM PRE rf_load
cwrfcm VRFCM 0 15f

* vlocm: r_lo to each lo gate, 0.4 pf coupling to the follower output, quad gates
.subckt lo_load VLOCM PRE PREB VDDA
xrl VLOCM LO 0 sky130_fd_pr__res_high_po w=0.69 l=5
xpren LO PRE VLOCM 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep LO PREB VLOCM VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=10.58 ps=21.16
xcc LO FOL sky130_fd_pr__cap_mim_m3_1 w=14 l=14
rfollower FOL 0 150
cgate LO 0 68f
.ends lo_load
xloadlop VLOCM PRE PREB VDDA lo_load
xloadlon VLOCM PRE PREB VDDA lo_load
cwlocm VLOCM 0 15f

* injection, one source pair for each buffer
vb_vicm B_VICM N_VICM 0
vinject_vicm M_VICM N_VICM dc 0 ac 0
va_vicm M_VICM A_VICM 0
iinject_vicm 0 N_VICM dc 0 ac 0
vb_vrfcm B_VRFCM N_VRFCM 0
vinject_vrfcm M_VRFCM N_VRFCM dc 0 ac 0
va_vrfcm M_VRFCM A_VRFCM 0
iinject_vrfcm 0 N_VRFCM dc 0 ac 0
vb_vlocm B_VLOCM N_VLOCM 0
vinject_vlocm M_VLOCM N_VLOCM dc 0 ac 0
va_vlocm M_VLOCM A_VLOCM 0
iinject_vlocm 0 N_VLOCM dc 0 ac 0

.control
set num_threads=1

* vicm, at rest
alter vinject_vicm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vicm_rest.raw v(a_vicm) v(b_vicm)
alter vinject_vicm acmag = 0
alter iinject_vicm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vicm_rest.raw i(va_vicm) i(vb_vicm)
unset appendwrite
alter iinject_vicm acmag = 0
destroy all

* vrfcm, at rest
alter vinject_vrfcm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vrfcm_rest.raw v(a_vrfcm) v(b_vrfcm)
alter vinject_vrfcm acmag = 0
alter iinject_vrfcm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vrfcm_rest.raw i(va_vrfcm) i(vb_vrfcm)
unset appendwrite
alter iinject_vrfcm acmag = 0
destroy all

* vlocm, at rest
alter vinject_vlocm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vlocm_rest.raw v(a_vlocm) v(b_vlocm)
alter vinject_vlocm acmag = 0
alter iinject_vlocm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vlocm_rest.raw i(va_vlocm) i(vb_vlocm)
unset appendwrite
alter iinject_vlocm acmag = 0
destroy all

* precharge switches closed
alterparam precharge = 1
reset

* vicm, precharge
alter vinject_vicm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vicm_precharge.raw v(a_vicm) v(b_vicm)
alter vinject_vicm acmag = 0
alter iinject_vicm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vicm_precharge.raw i(va_vicm) i(vb_vicm)
unset appendwrite
alter iinject_vicm acmag = 0
destroy all

* vrfcm, precharge
alter vinject_vrfcm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vrfcm_precharge.raw v(a_vrfcm) v(b_vrfcm)
alter vinject_vrfcm acmag = 0
alter iinject_vrfcm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vrfcm_precharge.raw i(va_vrfcm) i(vb_vrfcm)
unset appendwrite
alter iinject_vrfcm acmag = 0
destroy all

* vlocm, precharge
alter vinject_vlocm acmag = 1
ac dec 20 1e3 1e10
write buffer_stability_vlocm_precharge.raw v(a_vlocm) v(b_vlocm)
alter vinject_vlocm acmag = 0
alter iinject_vlocm acmag = 1
ac dec 20 1e3 1e10
set appendwrite
write buffer_stability_vlocm_precharge.raw i(va_vlocm) i(vb_vlocm)
unset appendwrite
alter iinject_vlocm acmag = 0
destroy all
.endc
.end
