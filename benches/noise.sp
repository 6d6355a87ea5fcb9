Orrmill noise: the divided output at 2.4 GHz for its slopes, then output and RF noise at the balanced point with the input static
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
* reference for noise, connected to nothing else
vreference REFERENCE 0 dc 0 ac 1
rreference REFERENCE 0 1k
.save v(inp) v(inn) v(outp) v(outn) v(xdut.rfp) v(xdut.rfn) v(vccd)
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write noise_transient.raw
let supply = v(vccd)[0]

* the same circuit enabled and at rest: no input, enable high from the start
alterparam amp=0
reset
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
option noklu
save all
op
print v(en) v(outp) v(outn) v(xdut.divp) v(xdut.divn)
noise v(outp,outn) vreference dec 20 1e6 2e10
setplot noise1
write noise_output.raw onoise_spectrum
op
noise v(xdut.rfp,xdut.rfn) vreference dec 20 1e6 2e10
setplot noise3
write noise_rf.raw onoise_spectrum
.endc
.end
