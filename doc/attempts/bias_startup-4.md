# bias_startup, attempt 4

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Changes tried

Two versions of the bias were built and run in a block probe: the whole circuit with the input static, a 125 um copy of the lag stage's tail gate added on NB_FB, and the bias outputs, tail currents and a res_high_po copy of R_L saved. Neither was kept, so the bias in the cells is that of attempt 3, split into its own files.

| Version | Core | Lines | Start-up |
|---|---|---|---|
| A | units of 10 um at L = 0.5 um, pfet mirror 5 um at L = 1 um | RF pair and input pair replicas above the NB_MIX and NB_IN references, gates at the replica level of VRFCM | wake kicks of attempt 3 |
| B | as A | distribution line and line sources at L = 1 um, same replicas | no kicks on the core, distribution line or tail lines. Three-times copies of each line source and reference, and of the distribution line, are switched in from EN until BIAS_OK |

The core alone, with the mixer's R_L in the same run, moves I R from 0.70, 1.11 and 1.38 of typical (ss_cold, ss_hot, ff_hot) to 0.78, 1.16 and 1.28. At typical and 1.62 V it gives 0.96 of its 1.8 V value, against 0.92 for the first cut.

## Result

Time to 2 mV of the slowest output, BIAS_OK time from EN, and the mixer's I_tail R_L against typical:

| Corner | Attempt 3 | A | A, BIAS_OK | A, I_tail R_L | B | B, I_tail R_L |
|---|---|---|---|---|---|---|
| tt | 23.8 ns, VLOCM | 32.6 ns, VICM | 9.8 ns | 1.00 (1.07 V) | 34.1 ns, VICM | 1.00 (0.98 V) |
| ss_cold | 44.5 ns, VLOCM | 52.3 ns, VLOCM | 30.0 ns | 0.66 | 53.3 ns, VLOCM | 0.74 |
| ss_hot | 31.6 ns, VLOCM | 38.5 ns, VICM | 9.0 ns | 1.08 | not run | |
| ff_hot | 16.7 ns, VLOCM | 26.8 ns, VICM | 4.1 ns | 1.39 | not run | |

In B, BIAS_OK never rose at tt or ss_cold.

## Why it still misses

The line sources and the distribution line still lose current to channel-length modulation as VDDA moves: their sources sit at VDDA and their drains at the line, so the low-supply corners lose current and ff_hot gains it, and I_tail R_L spans 0.66 to 1.39 in A although the core alone spans 0.78 to 1.28. B lengthens those devices and reaches 0.74 at ss_cold, still short of 0.75.

A core in weak inversion has far more gate on NG, and with the kicks of attempt 3 it takes until 30 ns to bring the lines up at ss_cold. The copies switched in by B hang on the distribution line and multiply its own load, so that line is no faster, and the detector's two currents stayed within its 10 % margin of each other, so the window never closed. The reference buffers were not changed, and VLOCM still overshoots by 310 to 330 mV at tt during the precharge. The VLOCM buffer's loop has a phase margin of 34 to 37 degrees with the precharge closed (buffer_stability bench), against 65 to 74 degrees at rest.

## What remains

Line sources whose drain voltage does not follow VDDA (cascoded, or fed from a distribution line with its own matched drain), clamps driven from a low-impedance copy of the line level that does not load the distribution line, and a VLOCM buffer compensated for the coupling capacitors that the precharge adds to its output.
