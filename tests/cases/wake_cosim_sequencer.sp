Wake sequencer through the bench's bridges, driven by ideal sources
.param vccd=1.8 ten=5n reference_delay=2n disable=1200n

* reference with its clear edge, BIAS_OK within the first period, enable held for 47 reference
* periods, past the sequencer's 5-bit count, then off
vreference CLK CLEAR pulse(0 {vccd} {ten+reference_delay} 100p 100p 12.4n 25n)
vclear CLEAR 0 pwl(0 0 1n 0 1.1n {vccd} 2n {vccd} 2.1n 0)
ven EN 0 pwl(0 0 {ten} 0 {ten+100p} {vccd} {disable} {vccd} {disable+100p} 0)
vbias BIAS_OK 0 pwl(0 0 20n 0 20.1n {vccd})
.include ../../benches/wake_cosim_sequencer.sp

.control
tran 10p 1220n
write wake_cosim_sequencer.raw v(clk) v(en) v(bias_ok) v(mutesource) v(ready)
.endc
.end
