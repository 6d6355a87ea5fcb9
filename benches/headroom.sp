Orrmill headroom: drain-source voltage above saturation of the core's stack over the last cycles
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/orrmill.sp
.save v(inp) v(inn) v(xdut.divp) v(xdut.divn)
.save v(xdut.xcore.lop) v(xdut.xcore.lon)
.save @m.xdut.xcore.xmixer.xtail.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xtail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xrp.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xrp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xrn.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xrn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xq1.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xq1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xq2.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xq2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xq3.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xq3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmixer.xq4.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xmixer.xq4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xfeedback.xsp.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xfeedback.xsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xfeedback.xsn.msky130_fd_pr__nfet_01v8[vds]
.save @m.xdut.xcore.xfeedback.xsn.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
option klu
tran 2p 60n 0 6p
write headroom.raw
.endc
.end
