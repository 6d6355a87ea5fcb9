* orrmill measure check: ideal 2.4 GHz input and 1.2 GHz output on the function bench names
vinp inp 0 sin(0.9 0.1 2.4g)
vinn inn 0 sin(0.9 -0.1 2.4g)
voutp outp 0 sin(1.2 0.15 1.2g 0 0 30)
voutn outn 0 sin(1.2 -0.15 1.2g 0 0 30)
vdda vdda 0 1.8
rload vdda mid 150
xload mid 0 divider_load
.subckt divider_load top bottom
r1 top inner 60
r2 inner bottom 60
.ends
.save time v(inp) v(inn) v(outp) v(outn) v(vdda) i(vdda) v(xload.inner)
.control
set num_threads=1
tran 5p 24n 0 5p
write function.raw
set filetype=ascii
write function_ascii.raw
ac lin 4 1e6 1e9
write both_ascii.raw tran1.all ac1.all
set filetype=binary
write both.raw tran1.all ac1.all
.endc
.end
