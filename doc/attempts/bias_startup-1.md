# bias_startup, attempt 1

Limit: every bias output within 2 mV of its final value at most 20 ns after EN rises, at every corner.

## Design

Constant-gm core with a pfet mirror, tail lines from diode-connected references, and three reference buffers built as flipped followers with a resistive level shift (`bias_buffer`). Each line and buffer takes most of its charge from the enable edge through a small MIM capacitor (the wake kicks), because the mirrors alone cannot charge the tail gates in time within the current budget.

## Result

Block bench (bias alone with its loads, EN step):

| Corner | NB lines | VICM, VRFCM | VLOCM |
|---|---|---|---|
| tt | 8.7 ns | 23.5 ns | 19.2 ns |
| ss_cold | 19.5 ns | 32.7 ns | 33.4 ns |
| ss_hot | 7.8 ns | 29.9 ns | 26.3 ns |
| ff_hot | 7.5 ns | 24.7 ns | 22.0 ns |

Whole circuit, `startup` bench, input static: 45.6 ns at tt, 28.6 ns at ff_hot, 53.4 ns at ss_hot, 53.9 ns at ss_cold (full run of `signoff/orrmill.toml` on the schematic). VLOCM rises about 140 mV above its final value once the precharge ends, decays with a time constant near 8 ns and undershoots before it settles.

## Why it misses

The buffers source strongly through their pfet pass device but sink only the 20 uA of their sense branch. After the precharge has charged the divider's coupling capacitors, the pass gate turns off too slowly and the output overshoots, and the weak sink then sets the recovery.
