# Measurement code

The package reads the ngspice raw files that a bench writes into its run folder and prints the bench's figures as `name = number` lines on stdout. Signoff runs it after each simulation from the project root:

    python3 -m measure BENCH [--dir DIR]

DIR defaults to `$SIGNOFF_DIR`. Without either the command exits with code 2. A figure that cannot be measured is never printed. Its reason goes to stderr, the figures that were found are still printed, and the command exits with code 1.

## Raw files

Binary and ASCII raw files are read, real or complex, with any number of plots. Vector names are matched without regard to case. A truncated or garbled file, an unknown flag, a NaN or a missing vector raises `RawError`, and no partial data is returned.

## Edges and cycles

An edge is a zero crossing of the differential signal v(p) - v(n), with a hysteresis of 25% of the settled half swing and at least 10 mV. The settled swing is taken over the last 20% of the record. A rising edge is placed at the last upward zero crossing before the signal reaches the upper threshold, and it counts only after the signal has been below the lower one. Output cycles run from one rising output edge to the next. A cycle is divided when it lies within 2% of two input periods.

## Benches

| Bench | Raw files | Vectors | Figures |
|---|---|---|---|
| function | function.raw | time, v(inp), v(inn), v(outp), v(outn), v(vdda), i(vdda) | ratio, swing_mv, power_mw |
| divide | divide.raw | time, v(inp), v(inn), v(outp), v(outn) | ratio, swing_mv |
| swing | swing_150.raw, swing_400.raw, swing_1200.raw | as divide | ratio_150, ratio_400, ratio_1200, swing_150_mv, swing_400_mv, swing_1200_mv, spread_db |
| static | static.raw | as divide | residual_mv |
| wake | wake_0.raw to wake_7.raw, one for each phase of enable against the input | time, v(en), v(inp), v(inn), v(xdut.divp), v(xdut.divn), and if saved v(bias_ok), v(xdut.kick), v(xdut.xcore.lop), v(xdut.xcore.lon) | settle_ns, lock_ns, and bias_ready_ns, kick_ns, locm_ns when their vectors are saved, each the largest over the phases; settle_phaseN_ns for each phase |
| powerdown | powerdown.raw | time, i(vdda) | current_ua |
| startup | startup.raw, ramp.raw | time, v(en), and every bias output as a voltage vector | time_ns, ramp_offset_mv |
| regeneration | regeneration.raw | time, v(inp), v(inn), v(lop), v(lon), v(retp), v(retn) | gain |
| stability | stability.raw | two AC plots, v(a) and v(b) in the first, i(va) and i(vb) in the second | loop_gain_db |

`ratio` is the mean output period over the mean input period across the last 20 output cycles. When any of those cycles is not divided, the cycle furthest from a ratio of 2 is reported instead. An output whose mean period is within 2% of one input period or shorter is feedthrough, and no ratio is printed for it. `swing_mv` is the mean per-cycle peak-to-peak value of the differential output over the same cycles, and `spread_db` compares the largest and smallest of the three swings. It is printed only when all three amplitudes divide. `power_mw` is the time-weighted mean of v(vdda) times -i(vdda) over the last 20 output cycles, because ngspice gives a delivering source a negative current.

For `residual_mv` the stop of the input is the peak that ends its last half cycle. At least 20 consecutive divided cycles must come before it, and the output peak-to-peak value is then taken from 50 to 80 ns after it. The record must reach that far.

Wake times are counted from EN rising through half its final value. `settle_ns` ends at the start of the first output cycle from which every later cycle is divided and within 1 dB of the mean swing of the last 20 cycles. At least 20 such cycles must close the record. `lock_ns` ends at the first divided cycle, `bias_ready_ns` where BIAS_OK rises through half its final value and `kick_ns` where KICK rises through half its maximum. `locm_ns` ends where the LO common mode, averaged over one output period to remove the loop's own ripple, enters and then stays within 10 mV of its mean over the last 20% of the record. With several phases a figure is printed only when every phase gave it, and then as the largest value.

`gain` is the open-loop regeneration gain: the output-frequency component of the returned LO signal (retp, retn) over that of the test tone on the LO gates (lop, lon), both taken over the last 10 output periods.

In `startup.raw` the bias outputs are the saved voltage vectors other than v(en) and v(vdda). `time_ns` is the latest time at which an output enters, and then stays within, 2 mV of its value at the end of the record. An output that never leaves that band gives no figure, because a bias that did not start looks the same. `ramp_offset_mv` is the largest difference between the final values in ramp.raw and startup.raw, with the outputs matched by name.

## Stability injection

The deck breaks the loop at one point between node a, which drives the forward path, and node b, where the loop returns. The first AC plot comes from a voltage source inserted so that v(a) = v(b) + v_injected, which gives Tv = -v(b)/v(a). The second comes from a current injected into the joined node, with zero-volt sources `vb` from b to that node and `va` from it to a, which gives Ti = -i(vb)/i(va). The return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), and `loop_gain_db` is the largest value of 20 log10 |T| over frequency. `tests/cases/loop.sp` is a working example.

## Tests

    python3 -m pytest tests

The tests write synthetic raw files with known answers and run ngspice on the small decks in `tests/cases/`. A missing ngspice fails those tests.
