# bias_startup, attempt 5

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Change tried

The bias was rebuilt without any wake capacitor. It was not kept, so the cells still hold the bias of attempt 3.

| Part | Version tried |
|---|---|
| Core | units of 10 um at L = 0.5 um (0.8 uA/um at tt), eight in xm2, pfet mirror 2.5 um at L = 1 um |
| Start-up | a kick device on PG, series-switched by EN, whose gate sits high in power-down and is pulled low by four NG units once the core runs |
| Distribution | every pfet source on PD, PD itself included, is a self-cascode of two 0.5 um halves with both gates on PD |
| Line references | NB_MIX held at the mixer tail's drain by an RF device under a VRFCM replica, NB_IN by a first-pair device under the VICM replica, NB_FB and NB_OUT plain diodes |
| Clamps | from EN until BIAS_OK, nfet followers on a shared replica of the line level (8 uA) drive NB_IN, NB_MIX, NB_FB, NB_OUT and the sink line, and a pfet follower on a replica of PD pulls PD down |
| VRFCM | its own replica: an RF device at 25 uA/um above 0.36 V of res_high_po drop |
| VLOCM | a res_high_po divider from VDDA (33 and 132 kOhm) less the shift current through it |
| Buffers | the wake capacitor on the pass gate removed, sink units at 0.42 um |

The plain pfets on PD (the buffers' shift sources, the detector source and the PD replica) had to move to L = 1 um once PD became a self-cascode, because PD sits about 0.12 V lower and the buffers otherwise lost their pass gate.

## Result

Block probe: the whole circuit with the input static, values 74 ns after EN.

| Corner | NB_IN line | NB_MIX line | NB_FB line | NB_OUT line | I_tail R_L against tt | VICM | VRFCM | VDDA - VLOCM |
|---|---|---|---|---|---|---|---|---|
| tt | 2.95 mA | 2.30 mA | 2.30 mA | 1.07 mA | 1.00 (1.04 V) | 1.046 V | 1.221 V | 0.446 V |
| ss_cold | 1.96 mA | 1.52 mA | 1.56 mA | 0.70 mA | 0.73 | 1.000 V | 1.148 V | 0.394 V |
| ss_hot | 2.72 mA | 2.18 mA | 2.04 mA | 0.97 mA | 1.11 | 1.032 V | 1.205 V | 0.435 V |
| ff_hot | 4.36 mA | 3.43 mA | 3.33 mA | 1.58 mA | 1.33 | 1.143 V | 1.324 V | 0.505 V |
| tt, 1.62 V | 2.69 mA | 2.10 mA | 2.06 mA | 0.96 mA | 0.91 | 1.005 V | 1.164 V | 0.409 V |
| tt, 1.98 V | 3.19 mA | 2.50 mA | 2.53 mA | 1.18 mA | 1.08 | 1.087 V | 1.270 V | 0.486 V |

The core was not trimmed, so the tails run about 15 % above their targets. With the RF pair balanced the mixer tail sits 135 mV above its saturation voltage at ss_cold (26 mV before), but only 77 mV at ss_hot, where the RF pair leaves saturation by 100 mV.

`startup` bench, time to 2 mV of the slowest output:

| Corner | Attempt 3 | Attempt 5 | Slowest output |
|---|---|---|---|
| tt | 23.7 ns | 38.8 ns | VRFCM (NB lines 32 to 34 ns) |
| ss_cold | 44.6 ns | 40.0 ns | VRFCM (NB lines 35 to 36 ns) |

ss_hot, ff_hot and tt at 1.62 and 1.98 V were not run. In the block probe at tt, with the start-up sense at two units, BIAS_OK rose 12 ns after EN. bias_startup_ramp read 0.23 mV (tt) and 0.45 mV (ss_cold), and bias_stability -9.4 dB at tt. With the mixer, feedback and output_buffer cells of that run, the `function` bench at tt divided by four with this bias (ratio 4.011, 19.3 mW) and with the bias of attempt 3 alike (ratio 4.000, 16.4 mW), so that run does not judge the new levels.

## Why it still misses

The core's start-up kick brings NG up in 4 to 6 ns but overshoots it by 60 to 80 mV, which in weak inversion is several times the final current. The core then returns to its operating point with a time constant of 5 to 7 ns (NG is 4 mV high 18 ns after EN at tt), and a 2 mV NB band asks for NG within about 0.3 mV. PD, the line replicas and the line clamps all follow NG, so every output ends within a few ns of the others at 32 to 40 ns. A weaker kick (0.42 um at L = 1 um) cut the overshoot to 16 mV at tt, but the core alone then brought NG up only after 8 ns at tt and 10 ns at ss_cold.

The distribution no longer moves with VDDA (the upper half of every pfet source sits 0.15 V below VDDA at 1.62, 1.8 and 1.98 V), yet I_tail R_L still spans 0.91 to 1.08 between 1.62 and 1.98 V at tt. What remains lies in the core: xm2 and the NG copy into PD have their drains at PG and PD, which follow VDDA. A core alone with ideal cascodes on xm2 and xm4 read 0.998 and 1.002.

## What remains

A start-up that releases on the core current rather than on NG in weak inversion, for example a kick that stops when a copy of the PD current crosses a fraction of a replica current, so that NG approaches from below without overshoot. Cascodes on xm2 and on the NG copies, with a gate bias that settles as fast as NG. A trim of R_s to 8 uA/um at tt, and a check of the divided state at tt with VRFCM raised by 0.2 V and VLOCM from the divider before the bias is taken into the cells.
