* run at ss, 1.62 V, -40 C, res high, cap high
.temp -40
.param vdd=1.62
.param vccd=1.62
.param clock_delay=DELAY
.include cells.spice
.param fin=2.4e9 amp=0.4 polarity=1 tstart=0 tstop=1 ten=5n tramp=0 clock_delay=0
.param reference_delay={clock_delay}
.csparam record={ten + reference_delay + 100n + 44/fin + 2n}
.control
tran 2p $&record 0 6p
write wake_cosim.raw
.endc
.param vdd=1.62
.param vccd=1.62
.param clock_delay=DELAY
.end
