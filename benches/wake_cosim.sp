Orrmill wake with the sequencer: the 40 MHz reference, EN and BIAS_OK into the co-simulated RTL, its MUTE to the macro
.include $ROOT/benches/wake_cosim_fixture.sp
.include $ROOT/cells/orrmill.sp

* READY comes four reference periods after the first reference edge when BIAS_OK rises
* within the period after it; the record ends 22 output cycles later, as the measure needs
.csparam record={ten + reference_delay + 100n + 44/fin + 2n}
.save v(en) v(mute) v(ready) v(bias_ok) v(inp) v(inn) v(outp) v(outn)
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
write wake_cosim.raw
.endc
.end
