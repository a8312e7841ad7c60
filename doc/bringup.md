# Loop bring-up

We closed the loop on behavioural blocks first and then replaced one group of blocks at a time with its transistor subcircuit, keeping a lock transient at each step. The behavioural blocks are in `benches/behav/` and have the same ports as the transistor ones. The ring and divider models there are also the ones a fallback settling run would use.

Every step runs `benches/loop_lock.sp` at tt_25C_0v70 and ratio 8, with band 2 and pump code 37. The behavioural ring is fitted to the transistor ring's tuning bench in band 2 (3.177 GHz at vdd/2, 4.2 GHz/V). Each run starts from the operating point with preset on and runs 85 reference cycles after the loop closes. `make bringup` reruns steps 0 to 3, and `edeclk/bringup.py` holds the block groups.

| Step | Blocks on transistors | Start error (ps) | Largest error over the last 20 cycles (ps) |
|---|---|---|---|
| 0 | none | -340 | 34.5 |
| 1 | refbuf, pfd | -354 | 27.8 |
| 2 | refbuf, pfd, cp_bias, cp, lpf | -281 | 43.7 |
| 3 | refbuf, pfd, cp_bias, cp, lpf, div, divbuf | +377 | 17.5 |

The behavioural divider freezes its count while restart is high instead of clearing it, so its first fb edge comes about two ring periods earlier than the transistor divider's. In steps 0 to 2 the loop therefore starts with fb leading by about 340 ps, against the ring's slow start, and the error decays more slowly than in step 3 and in the whole transistor run, where fb starts lagging. The whole transistor deck is the `loop` bench itself, and its figures are in the README.
