# bias_startup, attempt 3

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Change

Each reference buffer got a sink against overshoot: a one-unit copy of its sense device, at the same current density, feeds a diode whose mirror (ratio 20) pulls the output down. At rest the copy sees the same source-gate voltage as the sense device, so the sink draws a small quiescent current at every corner, and it turns hard on as soon as the output rises above its value. The NB_IN and NB_MIX references were widened to 12 um and 10 um for the two-stage input buffer and the 2 mA mixer tail.

A mirror ratio of 40 was also tried, and was slower at every corner.

## Result

Whole circuit, `startup` bench, input static, time to 2 mV of the slowest output:

| Corner | Attempt 1 | Attempt 3 | Slowest output |
|---|---|---|---|
| tt | 45.6 ns | 23.7 ns | VLOCM |
| ss_cold | 53.9 ns | 44.8 ns | VLOCM (NB lines 27 ns) |
| ss_hot | 53.4 ns | 31.5 ns | VLOCM |
| ff_hot | 28.6 ns | 16.6 ns | VLOCM |

The LO common mode of the running divider now settles within 10 mV 20.8 ns after EN at tt (39.5 ns before), and the rows that were met at tt stay met.

## Why it still misses

VLOCM still rises about 150 mV during the precharge and undershoots by about 50 mV after it, because the precharge connects the coupling nodes while the follower outputs are still moving. At ss_cold the constant-gm core itself brings the NB lines up only after 27 ns.
