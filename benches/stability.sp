Orrmill stability: bias core positive-feedback return ratio by Middlebrook double injection
* the core's loop is broken where the parent joins LOOP_OUT (b, the return) to LOOP_IN (a, the drive)
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
venb ENB 0 0
vkickp KP 0 {vdd}
vkickf KF 0 0

* pfet distribution line as in the parent, with the gate load of its l = 1 sources (about 0.6 pf)
xpd PD PD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpdload PD 0 sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* bias_core is no listed cell, so the bias schematic is included here
.include $ROOT/cells/bias.sp
xcore VDDA VDDA 0 EN ENB KP KF B A PG PD bias_core

* injection
vb B N 0
vinject M N dc 0 ac 1
va M A 0
iinject 0 N dc 0 ac 0

.control
set num_threads=1
ac dec 20 1e3 1e11
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1e3 1e11
write stability.raw ac1.all ac2.all
.endc
.end
