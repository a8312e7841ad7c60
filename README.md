# edeclk

edeclk is an integer-N clock PLL for a DDR5 PHY on the ASAP7 predictive FinFET kit. It multiplies a 400 MHz reference by N = 4 to 8 and delivers 1.6 to 3.2 GHz in eight phases 45° apart, from a 0.7 V ± 5% supply over -40 to 125 °C. The ring's gain spreads several times over corners and bands, so the pump current is trimmed after every band search. A 7-bit binary-weighted charge pump, with gate-enabled legs of repeated unit sources and transmission-gate steering to the control node or to a dump node held at its voltage, is set to a constant divided by the measured gain count. The gain step that the count measures is made by a mirror of the pump's own unit current through the preset divider, so the trimmed bandwidth depends only on ratios.

```
 ref ─► refbuf ─┬───────────► pfd ─up/dn─► cp ───► lpf ──vctrl──► vco (4 stages, 4-bit band bank)
                │              ▲            ▲ code[6:0] ▲ preset      │ band[3:0]     │ p0..p7
                │              └── fb ◄── div ◄── divbuf ◄────────────┤               │
                │                  │    ratio[2:0], restart           │        phase_buf x8 ─► ck0..ck7
                └─► logic (reference clock): sequencer, band search, gain count, pump trim, lock, APB
```

Every block is a hand-written SPICE subcircuit in `circuits/`, assembled in `circuits/edeclk.sp`. The logic, the Python loop model and the sign-off benches other than `loop` are not built yet; `signoff/pending` lists them.

## Results

Every figure below comes from the transistor schematic (no layout exists), from one clean-clone run of `.ci/run` (`signoff run signoff/edeclk.toml`, bench `loop`) on this machine. The rows that are not built yet, and the figures not yet met, are listed in `signoff/pending`, which CI prints.

| Figure | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 | Limit |
|---|---|---|---|---|
| Lock error over the last 20 reference cycles (ps) | 20.9 | 396.2 | 2.3 | 25 |
| Start phase error at loop closure (ps) | 436 | 570 | 527 | at least 250 |
| Ring frequency at vdd/2 before closure, from 3.2 GHz (%) | -1.04 | +13.37 | +2.95 | |
| Band chosen by the search | 2 | 0 | 5 | |
| Gain count difference and pump code | 69, 36 | 70, 35 | 68, 36 | code 24 to 125 |
| Filter preset settling to 1 mV from 0.1 V off (ns) | 120 | 181 | 71 | |
| Supply power of the IP while locked (mW) | 0.56 | 0.34 | 0.83 | 20, at tt |
| CPU time of the lock run (s) | 2842 | 2696 | 3039 | |

lock_typical is met at tt with 20.9 ps against 25 ps. In that run the power row failed only because signoff took 0.56 mW for a misplaced unit prefix, so the loop bench now declares `power_mw` as printed and its time limit was raised from 60 to 100 minutes. Those two settings and the documents are all that changed after that run, and the full run was not repeated here. The lock run at ss does not settle, because the nearest band leaves the ring more than 13% fast at vdd/2, beyond the 11% the band plan allows. The whole run of `.ci/run` took 58 minutes of wall time with the three corners in parallel. Each lock run is far over the 30 minutes a corner that the plan allows before the two-run fallback takes over, because ngspice needed a 4 ps step limit on this deck, and that fallback is not built yet.

The lock transient at tt is in `doc/lock_transient.png`, and `doc/bringup.md` gives the bring-up steps.

![Lock transient at tt](doc/lock_transient.png)

## Tools

The project needs `signoff`, the project's sign-off command, which judges every row of `signoff/edeclk.limits.toml` from the benches' figures. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT/asap7`, and Python 3.11 with the packages in `requirements.txt`, which both make targets install.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at the typical corner outside signoff, prints its figures and writes `doc/lock_transient.png` |
| `make test` | Runs the measurement tests and `signoff run signoff/edeclk.toml` whole |
| `make bringup` | Reruns the behavioural bring-up, one block group at a time (`edeclk/bringup.py`) |
| `make limits` | Copies the locked limits into `signoff/` |

## The loop bench

The `loop` bench (`edeclk/loop.py`) runs at each corner on the netlist that signoff hands it. It measures the ring in the bands around 3.2 GHz (`benches/vco_tune.sp`), chooses the band by a binary search with the neighbour check, reads the gain step of the preset network (`benches/lpf_preset.sp`), counts both steps over 256 reference cycles as the logic will, and sets the pump code to 2450 divided by the count difference. It then runs the whole transistor deck (`benches/loop_lock.sp`) at ratio 8. The run starts from the operating point with preset, restart and the PFD reset held, so the filter sits at the preset level near vdd/2. It then releases the divider so that its first edge lags the reference by about 450 ps, closes the loop and runs 100 reference cycles, with trap and a 4 ps step limit. Phase error is read at the PFD inputs, and power from the IP's own supply while locked, with the spine stages and the logic's pin load on a separate bench supply.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Block subcircuits and the top level |
| `benches/` | ngspice decks, the clock-spine bench load, and the behavioural bring-up blocks in `benches/behav/` |
| `edeclk/` | The run folder helper, the measurements and the loop bench |
| `tests/` | Tests of the measurements and of the loop bench's search and trim |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures, the bring-up steps and the lock transient |
