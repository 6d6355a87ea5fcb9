Orrmill core return: gain from DIV to the LO gates at the output frequency, divider_core alone
.param rfamp=0.25 divamp=0.05 rsource=200

vdda VDDA 0 {vdd}

* bias lines: each a diode reference at 8 uA/um, like the bias cell's
inb_mix VDDA NB_MIX 80u
xref_mix NB_MIX NB_MIX 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
inb_fb VDDA NB_FB 80u
xref_fb NB_FB NB_FB 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vlocm VLOCM 0 {vdd - 0.55}
vpre PRE 0 0
vpreb PREB 0 {vdd}
vkick KICK 0 0

* rf port: a limited drive at the input frequency through the limiter's output resistance
vrfp RFSP 0 sin(0.85 {rfamp} 2.4e9)
vrfn RFSN 0 sin(0.85 {-rfamp} 2.4e9)
rrfp RFSP RFP {rsource}
rrfn RFSN RFN {rsource}

* loop broken at DIV: a tone at the output frequency on the divider's common mode
vdivp DIVP 0 sin({vdd - 0.42} {divamp} 1.2e9)
vdivn DIVN 0 sin({vdd - 0.42} {-divamp} 1.2e9)

xcore VDDA 0 RFP RFN DIVP DIVN VLOCM NB_MIX NB_FB PRE PREB KICK divider_core

.save v(divp) v(divn) v(xcore.lop) v(xcore.lon)
.control
set num_threads=1
option klu
tran 2p 12n 0 2p
linearize v(divp) v(divn) v(xcore.lop) v(xcore.lon)
let fout = 1.2e9
let window = (time ge 2n) * (time le 12n)
let phase = 2 * pi * fout * time
let lo = v(xcore.lop) - v(xcore.lon)
let div = v(divp) - v(divn)
let lo_i = mean(lo * cos(phase) * window) / mean(window)
let lo_q = mean(lo * sin(phase) * window) / mean(window)
let div_i = mean(div * cos(phase) * window) / mean(window)
let div_q = mean(div * sin(phase) * window) / mean(window)
let gain = sqrt(lo_i^2 + lo_q^2) / sqrt(div_i^2 + div_q^2)
echo "return_gain = $&gain"
.endc
.end
