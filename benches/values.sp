Orrmill values: the divider core's device values at the operating point, input static, for the comments beside each device
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.param amp=0

* capacitors alone, each charged by a 1 V/ns ramp, so 1 uA reads 1 fF
vramp RAMP 0 pwl(0 0 30n 0 31n 1)
vpole RAMP POLE 0
xpole POLE 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vlagin RAMP LAGIN 0
xlagin LAGIN 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
vlagout RAMP LAGOUT 0
xlagout LAGOUT 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
vcoupling RAMP COUPLING 0
xcoupling COUPLING 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* coupling resistors alone, 10 mV across, since no dc current flows in them
vlo LO 0 10m
xlo LO 0 0 sky130_fd_pr__res_high_po w=0.69 l=5
xmid LO 0 0 sky130_fd_pr__res_high_po w=0.69 l=3.84

.control
set num_threads=1
option klu
tran 5p 31n 0 50p
let at = length(time) - 1
let r_load = (v(vdda) - v(xdut.divp))[at] / @r.xdut.xcore.xmixer.xloadp.rbody[i]
let r_lag_input = (v(xdut.divp) - v(xdut.xcore.xfeedback.gatep))[at] / @r.xdut.xcore.xfeedback.xlaginp.rbody[i]
let v_lag_input = (v(xdut.divp) - v(xdut.xcore.xfeedback.gatep))[at]
let r_lag_load = (v(vdda) - v(xdut.xcore.xfeedback.lagp))[at] / @r.xdut.xcore.xfeedback.xlagloadp.rbody[i]
let v_lag_load = (v(vdda) - v(xdut.xcore.xfeedback.lagp))[at]
let v_load = (v(vdda) - v(xdut.divp))[at]
let r_lo = 10m / @r.xlo.rbody[i]
let r_mid = 10m / @r.xmid.rbody[i]
print r_load v_load r_lag_input v_lag_input r_lag_load v_lag_load r_lo r_mid
let i_tail_ma = @m.xdut.xcore.xmixer.xtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_lag_tail_ma = @m.xdut.xcore.xfeedback.xlagtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_sink_ma = @m.xdut.xcore.xfeedback.xsp.msky130_fd_pr__nfet_01v8[id] * 1e3
let i_follower_ma = @m.xdut.xcore.xfeedback.xfp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
print i_tail_ma i_lag_tail_ma i_sink_ma i_follower_ma
let c_pole_ff = abs(i(vpole)[at]) * 1e6
let c_lag_input_ff = abs(i(vlagin)[at]) * 1e6
let c_lag_output_ff = abs(i(vlagout)[at]) * 1e6
let c_coupling_ff = abs(i(vcoupling)[at]) * 1e6
print c_pole_ff c_lag_input_ff c_lag_output_ff c_coupling_ff
.endc
.end
