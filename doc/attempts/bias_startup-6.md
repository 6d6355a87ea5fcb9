# bias_startup, attempt 6

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Change

This attempt repaired the bias's scaling over the corners (`doc/failures.rst`, tail current follows VDDA), and kept the start-up of attempt 3 as close to its old times as the larger gates allowed. It was kept.

| Part | Attempt 3 | Attempt 6 |
|---|---|---|
| Core nfets (xm1, xm2, copies into PD) | 5 um at L = 0.25 um | 5 um at L = 0.5 um |
| Core pfet mirror (xm3, xm4) | 2.5 um at L = 0.5 um | 2.5 um at L = 1 um |
| PD diode and copies into it | 10 um, two units, 38 uA | 20 um, four units, 69 uA |
| pfet sources on PD | L = 0.5 um | L = 1 um |
| Line references | plain diodes | diodes with a cascode four times as wide, gated by the line |
| NB_FB reference | 5.2 um | 10.4 um, ratio to its 250 um of tail gates halved |
| Wake capacitors on NG, PG, PD | 5.5, 3 and 9.5 um | 7.5, 4.5 and 13 um |
| Precharge switches | L = 0.15 um | L = 0.6 um (buffer margin) |

The wake capacitors were sized in three steps from a probe of the `startup` bench's own deck with NG, PG, PD and the replica nodes saved: scaled with the node capacitances first (PD overshot to 0.79 V against 0.96 V and recovered in 20 ns), then PD's current doubled and its capacitor cut back.

## Result

`startup` bench on the drawn core, full run of `signoff/orrmill.toml` before the commit that carries this change. The slowest outputs are from the probe above, made before the precharge switches were lengthened; ss_hot was not probed.

| Corner | Attempt 3 | Attempt 6 | Slowest output in the probe |
|---|---|---|---|
| tt | 21.1 ns | 22.7 ns | VLOCM 22.7 ns (NB lines 13 to 15 ns) |
| ss_cold | 38.0 ns | 41.1 ns | VLOCM 41.3 ns, VRFCM 40.9 ns, VICM 40.1 ns (NB lines 23 to 30 ns) |
| ss_hot | 27.9 ns | 32.7 ns | |
| ff_hot | 14.7 ns | 16.2 ns | VICM 16.2 ns (NB lines 8 to 12 ns) |

The mixer's I_tail R_L now stays within 0.81 to 1.25 of tt over the corners, against 0.60 to 1.44, and every other row is met at every corner, wake among them (33.4 ns at ss_cold, 35.0 ns before).

## Why it still misses

At tt the NB lines settle by 15 ns and the last output is VLOCM, which the precharge after BIAS_OK (9 ns) disturbs. At ss_cold BIAS_OK comes only at about 21 ns, because VLOCM's replica (LOG) and the VLOCM buffer come up late: VLOCM is pulled below ground at 4 to 10 ns while the follower sinks start and the LO coupling capacitors carry their step through R_lo. VICM and VRFCM then wander by up to 30 mV between 20 and 40 ns, and the replica nodes CMG and LOG move with them; which of the two leads was not found.

## What remains

A start of the VLOCM buffer and its replica that does not wait for the core, for example a replica level taken from a resistive divider of VDDA during the window before BIAS_OK, and a precharge that begins before the follower sinks turn on, so that the coupling capacitors do not pull VLOCM below ground.
