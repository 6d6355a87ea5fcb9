* drive with the wake sequencer co-simulated: MUTE comes from the RTL, not from a source
.param fin=2.4e9 amp=0.4 polarity=1 tstart=0 tstop=1 ten=5n tramp=0 clock_delay=0
.param reference_delay={clock_delay}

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

* enable through a standard cell
ven ENSOURCE 0 pwl(0 0 {ten} 0 {ten+100p} {vccd})
xenbuffer ENSOURCE 0 0 VCCD VCCD EN sky130_fd_sc_hd__buf_2

* 40 MHz reference, its first rising edge after enable delayed by clock_delay
vreference REFERENCE CLEAR pulse(0 {vccd} {ten+reference_delay} 100p 100p 12.4n 25n)
xreferencebuffer REFERENCE 0 0 VCCD VCCD CLK sky130_fd_sc_hd__buf_2

* One reference edge at 1 ns, with EN low, clears the sequencer as the running reference
* does long before enable. Without it Icarus starts the flops unknown: MUTE stays low until
* the synchroniser has flushed, and when BIAS_OK is up before the first edge after enable
* the count stays unknown and MUTE and READY never move.
vclear CLEAR 0 pwl(0 0 1n 0 1.1n {vccd} 2n {vccd} 2.1n 0)

* sequencer, its MUTE through a standard cell
.include $ROOT/benches/wake_cosim_sequencer.sp
xmutebuffer MUTESOURCE 0 0 VCCD VCCD MUTE sky130_fd_sc_hd__buf_2

xdut VDDA 0 INP INN OUTP OUTN EN MUTE BIAS_OK orrmill

* flip-flop loads
xloadp OUTP 0 0 0 VCCD VCCD QP sky130_fd_sc_hd__dfxtp_1
xloadn OUTN 0 0 0 VCCD VCCD QN sky130_fd_sc_hd__dfxtp_1
