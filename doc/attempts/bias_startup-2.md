# bias_startup, attempt 2

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Changes tried

Each was simulated in the block bench at the four corners, with NB_IN loaded by the two-stage input buffer's 300 um of tail gate.

| Change | Result |
|---|---|
| Wider NB_IN reference (12 um) | NB_IN faster at tt, ss_cold and ss_hot, slower at ff_hot; references unchanged |
| Twice the current in the level shifts | 17.5 ns (VICM) and 18.0 ns (VLOCM) at tt, 23.2 ns at ss_hot, still 31 to 35 ns at ss_cold and 26.3 ns at ff_hot |
| A pfet sink at each output (copy of the sense device) | too weak against the pass device; VLOCM still moves 250 to 390 mV after the kick |
| A capacitor-coupled nfet sink | holds the outputs at 0.27 to 0.36 V at ss_cold and stretches start-up to about 98 ns |
| Core closer to weak inversion (20 um units at L = 0.5 um) | I R_s follows temperature better (0.78, 1.16, 1.28 of typical) but the NB lines take 29 to 40 ns, since the wake kicks were sized for the smaller core |

None beat attempt 1 at all four corners, so the cell was left as it was.

## What remains

A class-AB output stage whose sink does not depend on a node that moves with the corner (the sense node moves from 0.39 to 0.88 V over the corners), and a kick gated on the references being within a few mV from both sides.
