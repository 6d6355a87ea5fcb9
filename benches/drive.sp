* shared drive: supplies, 50 ohm differential source, digital drivers and the macro
.param fin=2.4e9 amp=0.4 polarity=1 tstart=0 tstop=1 ten=5n mute=0 release=1 tramp=0

* supplies, ramped from zero when tramp is set
vdda VDDA 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})
vccd VCCD 0 pwl(0 {tramp > 0 ? 0 : vccd} {max(tramp, 1p)} {vccd})

* source, amp differential peak to peak open circuit, from tstart on, held from tstop on
bsourcep SOURCEP 0 v = {polarity*amp/4} * sin(2*pi*{fin}*max(min(time, {tstop}) - {tstart}, 0))
bsourcen SOURCEN 0 v = {-polarity*amp/4} * sin(2*pi*{fin}*max(min(time, {tstop}) - {tstart}, 0))
rsourcep SOURCEP SERIESP 50
rsourcen SOURCEN SERIESN 50
xcinp SERIESP INP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcinn SERIESN INN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* enable and mute through standard cells, mute held from the start until release after enable
ven ENSOURCE 0 pwl(0 0 {ten} 0 {ten+100p} {vccd})
xenbuffer ENSOURCE 0 0 VCCD VCCD EN sky130_fd_sc_hd__buf_2
vmute MUTESOURCE 0 pwl(0 {mute*vccd} {ten+release} {mute*vccd} {ten+release+100p} 0)
xmutebuffer MUTESOURCE 0 0 VCCD VCCD MUTE sky130_fd_sc_hd__buf_2

xdut VDDA 0 INP INN OUTP OUTN EN MUTE BIAS_OK orrmill
