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
| wake | wake_N.raw, N the phase of enable against the input in eighths of an input period, one file a run | time, v(en), v(inp), v(inn), v(xdut.divp), v(xdut.divn), and if saved v(bias_ok), v(xdut.kick), v(xdut.xcore.lop), v(xdut.xcore.lon) | settle_ns, lock_ns, and bias_ready_ns, kick_ns, locm_ns when their vectors are saved, each the largest over the phases; settle_phaseN_ns for each phase |
| mute | mute.raw | time, v(en), v(mute), v(bias_ok), v(inp), v(inn), v(outp), v(outn) | muted_swing_mv, muted_level_mv, first_cycle_ratio, first_cycle_swing_mv, first_cycle_error_db |
| wake_cosim (`python3 -m measure.wake_cosim`) | wake_cosim.raw | time, v(en), v(mute), v(ready), v(bias_ok), v(inp), v(inn), v(outp), v(outn) | ready_ns, first_cycle_release, first_pulse_release_ps, first_cycle_ready, cycles_failed |
| noise | noise_transient.raw, noise_output.raw, noise_rf.raw | time, v(inp), v(inn), v(outp), v(outn), v(xdut.rfp), v(xdut.rfn); onoise_spectrum of each noise run | output_slope_v_per_ns, rf_slope_v_per_ns, output_noise_uv, rf_noise_uv, output_jitter_fs, rf_jitter_fs, phase_noise_estimate_dbc_hz |
| flipflop | flipflop.raw | time, v(inp), v(inn), v(qp), v(qn), v(vccd) | ratio_p, ratio_n, ratio |
| powerdown | powerdown.raw | time, i(vdda) | current_ua |
| startup | startup.raw, ramp.raw | time, v(en), and every bias output as a voltage vector | time_ns, ramp_offset_mv |
| regeneration | regeneration.raw | time, v(inp), v(inn), v(rfp), v(rfn), v(lop), v(lon), v(divp), v(divn), v(retp), v(retn) | gain, lag_fout_deg, lag_3fout_deg, mixer_lag_deg, mixer_delay_ps |
| headroom | headroom.raw | time, v(inp), v(inn), v(xdut.xcore.lop), v(xdut.xcore.lon), and vds and vdsat of the tail, RF pair, quad and follower sinks | headroom_tail_mv, headroom_rf_mv, headroom_quad_mv, headroom_sink_mv, headroom_quad_crossing_mv, headroom_quad_crest_mv |
| harmonic | harmonic.raw | time, v(inp), v(inn), v(outp), v(outn), v(xdut.divp), v(xdut.divn) | ratio, third_db |
| stability | stability.raw | two AC plots, v(a) and v(b) in the first, i(va) and i(vb) in the second | loop_gain_db |

`ratio` is the mean output period over the mean input period across the last 20 output cycles. When any of those cycles is not divided, the cycle furthest from a ratio of 2 is reported instead. An output whose mean period is within 2% of one input period or shorter is feedthrough, and no ratio is printed for it. `swing_mv` is the mean per-cycle peak-to-peak value of the differential output over the same cycles, and `spread_db` compares the largest and smallest of the three swings. It is printed only when all three amplitudes divide. `power_mw` is the time-weighted mean of v(vdda) times -i(vdda) over the last 20 output cycles, because ngspice gives a delivering source a negative current.

For `residual_mv` the stop of the input is the peak that ends its last half cycle. At least 20 consecutive divided cycles must come before it, and the output peak-to-peak value is then taken from 50 to 80 ns after it. The record must reach that far.

Wake times are counted from EN rising through half its final value. `settle_ns` ends at the start of the first output cycle from which every later cycle is divided and within 1 dB of the mean swing of the last 20 cycles. At least 20 such cycles must close the record. `lock_ns` ends at the first divided cycle, `bias_ready_ns` where BIAS_OK rises through half its final value and `kick_ns` where KICK rises through half its maximum. `locm_ns` ends where the LO common mode, averaged over one output period to remove the loop's own ripple, enters and then stays within 10 mV of its mean over the last 20% of the record. With several phases a figure is printed only when every phase gave it, and then as the largest value. Signoff runs one phase a transient, so a run folder normally holds a single file. The phase is read from the file's name, and a file that cannot be read or carries no number loses only its own phase.

`third_db` is the amplitude of DIV's differential tone at three times the output frequency against its tone at the output frequency, each taken over the end of the record (30 and 10 periods of the tone), in dB. It is printed only when DIV carries at least 1 mV at the output frequency.

In `mute.raw` the release is where MUTE falls through half its starting level after EN. The hold runs from BIAS_OK rising through half its final value to where MUTE last falls through 90% of its level before the release, because the output starts to follow DIV before MUTE is half way down. `muted_swing_mv` is the peak-to-peak value of the differential output over the hold, and `muted_level_mv` its least value. `muted_swing_mv` is printed only when OUTP stays above OUTN by more than the edge hysteresis throughout the hold. The first output cycle runs from the first rising output edge after the release to the next. `first_cycle_ratio` is its length in input periods, and `first_cycle_error_db` compares its peak-to-peak value (`first_cycle_swing_mv`) with the mean of the last 20 cycles. Those 20 cycles must come after the first one and must all be divided.

In `wake_cosim.raw` READY's time is where it rises through half its level, counted from EN, and the release is where MUTE falls through half its level; a release at or after READY is a failure. `first_cycle_release` and `first_cycle_ready` are the first output cycles after the release and after READY, measured as `first_cycle_ratio` is, and `first_pulse_release_ps` is the time from the first rising output edge after the release to the next falling one. `cycles_failed` counts the output cycles after READY that lie outside 1.98 to 2.02 input periods or whose swing is more than 1 dB from the mean of the last 20; a record with fewer than 20 cycles after READY gives no figure.

The `noise` bench's figures are an estimate. The slopes are the mean magnitudes of the slope of OUTP - OUTN and of the RF gates' differential voltage at their zero crossings over the last 20 output cycles, which must be divided. Each noise density from the `.noise` runs, made with the input static and EN high, is integrated over its frequencies by the trapezoid rule, and divided by its slope to give an RMS timing error of each edge. `phase_noise_estimate_dbc_hz` treats both errors as independent and white, sampled at two edges an output cycle: L = (2 pi f_out)^2 (sigma_out^2 + sigma_rf^2) / (2 f_out).

`ratio_p` and `ratio_n` are the ratios of QP and QN, with edges taken on v(q) - v(vccd)/2. They follow the `ratio` rule with four input periods in place of two: the mean over the last 20 Q cycles, or the cycle furthest from 4 when any is more than 2% from it. `ratio` is the one of the two that lies further from 4. A Q that does not toggle gives no figure.

`gain` is the open-loop regeneration gain: the output-frequency component of the returned LO signal (retp, retn) over that of the test tone on the LO gates (lop, lon), both taken over the last 10 output periods.

The phases of the regeneration bench are taken over the same span and given in degrees from 0 to 360. `lag_fout_deg` and `lag_3fout_deg` are the phase of DIV (divp - divn) less that of the returned LO, at f_out and at 3 f_out. For the mixer, the RF at its gates (rfp - rfn) at 2 f_out has the phase alpha and the test tone the phase theta, and DIV at f_out then has the phase alpha - theta - psi. `mixer_lag_deg` is psi, and `mixer_delay_ps` is psi as a time at f_out. An inverting mixer reads 180 degrees more than its delay. The RF is taken at the gates and not at the input pins, because the input buffer's phase would otherwise be counted in psi. A component below 1 mV gives no phase.

The headroom of a device is vds - vdsat over the last four input periods. `headroom_tail_mv`, `headroom_rf_mv`, `headroom_quad_mv` and `headroom_sink_mv` are the least values over each group's devices. For the quad, `headroom_quad_crossing_mv` is the least value at the instants where the LO (xdut.xcore.lop - xdut.xcore.lon) crosses zero, found as edges, and `headroom_quad_crest_mv` the least value where |LO| is largest between two crossings.

In `startup.raw` the bias outputs are the saved voltage vectors other than v(en) and v(vdda). `time_ns` is the latest time at which an output enters, and then stays within, 2 mV of its value at the end of the record. An output that never leaves that band gives no figure, because a bias that did not start looks the same. `ramp_offset_mv` is the largest difference between the final values in ramp.raw and startup.raw, with the outputs matched by name.

## Stability injection

The deck breaks the loop at one point between node a, which drives the forward path, and node b, where the loop returns. The first AC plot comes from a voltage source inserted so that v(a) = v(b) + v_injected, which gives Tv = -v(b)/v(a). The second comes from a current injected into the joined node, with zero-volt sources `vb` from b to that node and `va` from it to a, which gives Ti = -i(vb)/i(va). The return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), and `loop_gain_db` is the largest value of 20 log10 |T| over frequency. `tests/cases/loop.sp` is a working example.

## Tests

    python3 -m pytest tests

The tests write synthetic raw files with known answers and run ngspice on the small decks in `tests/cases/`. A missing ngspice fails those tests.
