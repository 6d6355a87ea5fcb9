Orrmill function: whole divider at 2.4 GHz and 400 mVpp from enable, muted until READY by the co-simulated wake sequencer
.include $ROOT/benches/wake_cosim_fixture.sp
.include $ROOT/cells/orrmill.sp

* READY comes four reference periods after the first reference edge when BIAS_OK rises
* within the period after it; the last 20 output cycles, which the measure takes, follow it
.csparam record={ten + reference_delay + 100n + 44/fin + 2n}
.save v(inp) v(inn) v(outp) v(outn) v(vdda) i(vdda)
.control
set num_threads=1
option klu

* The RTL has no timescale, and Icarus would take 1 s as the time unit that the shim steps
* by, so the command file sets 1 ns / 1 ps. A failed compile stops the run.
shell echo +timescale+1ns/1ps | iverilog -g2012 -c /dev/stdin -o wake_sequencer.vvp $ROOT/rtl/wake_sequencer.sv
if $shellstatus > 0
  quit 1
end

tran 2p $&record 0 6p
write function.raw
.endc
.end
