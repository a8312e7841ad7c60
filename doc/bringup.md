# Loop bring-up

We closed the loop on behavioural blocks first and then replaced one group of blocks at a time with its transistor subcircuit, keeping a lock transient at each step. The behavioural blocks had the same ports as the transistor ones.

Every step runs `benches/loop_lock.sp` at tt_25C_0v70 and ratio 8, with band 2 and pump code 37. The behavioural ring is fitted to the transistor ring's tuning bench in band 2 (3.177 GHz at vdd/2, 4.2 GHz/V). Each run starts from the operating point with preset on and runs 85 reference cycles after the loop closes.

| Step | Blocks on transistors | Start error (ps) | Largest error over the last 20 cycles (ps) |
|---|---|---|---|
| 0 | none | -340 | 34.5 |
| 1 | refbuf, pfd | -354 | 27.8 |
| 2 | refbuf, pfd, cp_bias, cp, lpf | -281 | 43.7 |
| 3 | refbuf, pfd, cp_bias, cp, lpf, div, divbuf | +377 | 17.5 |

The behavioural divider freezes its count while restart is high instead of clearing it, so its first fb edge comes about two ring periods earlier than the transistor divider's. In steps 0 to 2 the loop therefore starts with fb leading by about 340 ps, against the ring's slow start, and the error decays more slowly than in step 3 and in the whole transistor run, where fb starts lagging. The whole transistor deck is the `loop` bench itself, and its figures are in the README.

The bring-up script, its behavioural blocks and the `bringup` make target were removed once the whole transistor loop locked at every corner in CI. They drove the first loop's deck, which has since gained the settled preset state of the bias, pump and filter and the gain level, and they are kept in the repository's history only.
