# edeclk

edeclk is an integer-N clock PLL for a DDR5 PHY on the ASAP7 predictive FinFET kit. It multiplies a 400 MHz reference by N = 4 to 8 and delivers 1.6 to 3.2 GHz in eight phases 45° apart, from a 0.7 V ± 5% supply over -40 to 125 °C. The ring's gain spreads several times over corners and bands, so the pump current is trimmed after every band search. A 7-bit binary-weighted charge pump, with gate-enabled legs of repeated unit sources, each steered by its own transmission gates to the control node or to a dump node held at its voltage, is set to a constant divided by the measured gain count. The gain step that the count measures is made by a mirror of the pump's own unit current through the preset divider, so the trimmed bandwidth depends only on ratios.

```
 ref ─► refbuf ─┬───────────► pfd ─up/dn─► cp ───► lpf ──vctrl──► vco (4 stages, 4-bit band bank)
                │              ▲            ▲ code[6:0] ▲ preset      │ band[3:0]     │ p0..p7
                │              └── fb ◄── div ◄── divbuf ◄────────────┤               │
                │                  │    ratio[2:0], restart           │        phase_buf x8 ─► ck0..ck7
                └─► logic (reference clock): sequencer, band search, gain count, pump trim, lock, APB
```

Every block is a hand-written SPICE subcircuit in `circuits/`, assembled in `circuits/edeclk.sp`. The calibration and lock logic is SystemVerilog in `rtl/` (`doc/logic.md`). The Python model of the loop, its calibration and its relock is `edeclk/model.py`, fitted at each corner to the block runs that the `blocks` bench makes. The blocks bench also estimates jitter and the reference spur from the ring's impulse sensitivity and device noise (`doc/noise.md`). The pump and its bias are described with their 30-seed DC figures in `doc/pump.md`. The logic goes through the kit's stock OpenROAD flow (`flow/`, `doc/flow.md`). The datasheet is `doc/datasheet.md`.

## Results

`doc/datasheet.md` gives every row of `signoff/edeclk.limits.toml` at every corner with its limit, margin and source, from the clean-clone CI run it names, together with the doubled-wire margins, the eight phases, jitter by source, the drift a calibrated loop holds, power and the logic's layout. Figures marked model come from `edeclk/model.py` fitted to that corner's block runs on the transistor schematic. The others come from the transistor schematic itself, since nothing analog is drawn on this kit, and the flow rows from the routed logic with its extracted parasitics.

In the clean-clone CI run on commit da370eb (`.ci/run` with an empty HOME) every one of the 20 specification rows passed at every corner, with the per-leg pump and the bias-starved PFD reset. The five rows of edeclk's own beyond the specification (the locked flag and the four drift rows) are not built yet and stand in `signoff/pending`, so the verdict was SIGNOFF OPEN. The least margins are relock (2.82 µs at ss against 3), the quadrature (4.25 ps at ss against 6) and the flow's hold slack (+21.1 ps). Jitter is 1.47 / 2.34 / 1.14 ps at tt / ss / ff (model estimate), model agreement 2.4 / 7.1 / 2.2%, lock error 2.17 / 5.44 / 5.87 ps, and the IP draws 1.35 mW at tt in lock at 3.2 GHz, with the logic's 0.49 mW from the flow's report on top. Its spec phase took 2637 s and its fault phase 944 s. The fault phase failed: the planted half-size leg took bandwidth_low to 4.88 MHz at tt and 5.67 MHz at ff, but at ff the blocks bench then stopped in the pump's noise bench, whose operating point did not converge, so the row gave no figure there. The noise bench now tries two more starting levels for that operating point (commit 4e5138f), and the faulted blocks bench at ff then prints 5.67 MHz with unchanged figures on the unfaulted design. A clean-clone CI run on 2f4888f, which carries that change, ended SIGNOFF OPEN with the same figures and its fault phase passed 4 of 4.

The clean-clone CI run on 6b575b0 ran every lock for its whole plan. tt and ff ran on the whole transistor deck (158 and 85 closed cycles as planned, lock error 2.109 and 5.729 ps, 1701 and 1071 s of CPU). ss took the two-run route: the settling run with behavioural ring and divider ran its 259 planned cycles to a lock error of 4.41 ps in 1044 s of CPU, and ten reference cycles of the whole transistor deck started in lock counted 8 ring cycles in every fb period and pulled back a 20 ps fb offset, in 249 s. Every other row met its limit, but that run ended SIGNOFF FAIL. Its flow bench, at low priority beside the pump bench, had not finished after its 30 minutes, so the three flow rows gave no figure (spec phase 3385 s), and the planted flow fault could then catch nothing (fault phase 3 of 4 in 732 s). The flow now runs at normal priority. Run alone that way it took 9 min 38 s of wall time with 0 route violations and +43.8 ps setup and +21.1 ps hold slack (`python3 -m edeclk.flow`, routed layout), as the clean-clone run on 6e6032c below also shows. `doc/datasheet.md` still holds the tables of the run on da370eb.

The clean-clone CI run on 6e6032c ended SIGNOFF OPEN, with only the five unbuilt rows open, and its fault phase passed 4 of 4 in 617 s. Its spec phase took 3435 s and the whole run 4079 s. The flow bench, now at normal priority, finished with 0 route violations, +43.8 ps setup and +21.1 ps hold slack and 0.488 mW. The pump bench settles 240 reference cycles at a new level and 160 when a code turns legs on, and gave 9.56 / 10.05 / 11.02 ps at tt / ss / ff (worst seeds 11, 7 and 11). Lock error was 2.109 / 4.412 / 5.729 ps over 158 / 259 / 85 closed cycles (ss by the two-run route), model agreement 3.1 / 3.9 / 2.5%, jitter 1.47 / 2.34 / 1.14 ps, quadrature 3.69 / 4.25 / 3.27 ps and power 1.35 mW at tt. The blocks bench now also prints period, cycle-to-cycle and accumulated N-UI jitter at 3.2 GHz from the same phase-noise estimate (period 0.19 / 0.33 / 0.14 ps, cycle-to-cycle 0.26 / 0.46 / 0.20 ps, 30 UI 0.91 / 1.45 / 0.71 ps at tt / ss / ff, model estimates from simulated sensitivities and device noise, UI being half the clock period).

### Static phase error and its design target

The static phase error is designed to 15 ps at the worst corner and seed with single wire loads, which leaves 10 ps of the specification's 25 ps for doubled wires, the crossings and the relock tail. With the wire loads doubled the pump bench gives 11.4 / 11.8 / 13.2 ps (`python3 -m edeclk.wire_study --pump`, `doc/wire_study.md`), and at ss, 125 °C and 0.665 V with the fast passive spread 8.83 ps over 30 seeds (`python3 -m edeclk.crossings --seeds ss_125C_0v665_fast_passives`, `doc/crossings.md`), both schematic. The shared-switch pump gave 30.1 and 26.7 ps there. The pump bench (30 seeds, codes 24, 33 and 125, three levels, schematic) gave 9.54 ps at tt, 9.96 ps at ss and 11.03 ps at ff in the run above, so the target holds with 4.0 ps to spare at ff. The shared-switch pump before it gave 17.1 / 24.0 / 14.7 ps. Each leg now has its own switches at one fin per weight, the replica is a weight-64 leg at the same density, and the PFD's reset overlap is 30.9 / 35.6 / 31.2 ps at tt / ss / ff (it was 59.5 ps at ss). Over 30 seeds the UP-DN mismatch is within 13% at codes 24, 33 and 125 at both window ends and mid-window at every corner (worst -12.7% at ff, `doc/pump.md`, every seed; one seed at ff at the window top ran with a 200 ps largest step after the 1 ns step stalled).

The release run (`signoff run signoff/edeclk.toml --release`) was not made on this revision, because the locked flag and drift rows are still open and the release bars allow nothing open.

### Open items

`signoff/pending` lists what is not met or not built:

- The locked flag and the four drift rows, and the drift of a calibrated loop (`doc/drift.md`), which the tracking path is to hold.
- The preset's time constant is fitted with ln 100.
- CI aims at 30 minutes and took 68 minutes in the last clean-clone run. The pump bench is the longest job, at 3100 to 4000 s of CPU a corner, almost all of it in the cycles where the PFD runs, and a converged reference shows that no looser time step holds its answer.

### Studies outside CI

| Command | Note | Source |
|---|---|---|
| `make phases-table` | `doc/phases.md`, `doc/phases_spacing.png`: the eight phases into the spine load at every ratio and corner | schematic |
| `make crossings` | `doc/crossings.md`: every block's shortest bench at ss and -40 °C, ff at 125 °C and 0.665 V, and each process with the opposite passive spread | schematic, loop rows from the model |
| `make wire-study` | `doc/wire_study.md`: every corner bench with the wire loads doubled | schematic and model |
| `make drift` | `doc/drift.md`: the codes calibration chose, held while supply and temperature move | model with ring runs on the schematic |
| `python3 -m edeclk.wire_study --pump`, `python3 -m edeclk.crossings --seeds NAME` | the pump bench alone with the wire loads doubled, or its 30 seeds at one crossing, each rewriting only its own rows of the note | schematic |
| `make pump-dc` | `doc/pump.md`: the pump's DC currents and bias over 30 seeds | schematic |
| `make leakage` | the pump bench at ff moved to 125 °C, for the filter's leakage (11.6 nA, 0.50 ps) | schematic |
| `make noise-plot` | `doc/phase_noise.png`, the jitter estimate by source at tt | model estimate |
| `make tuning-plot` | `doc/tuning_curves.png`, every band's tuning curve at three corners from the fits | schematic |
| `make flow-layout` | `doc/logic_layout.png`, the routed logic | routed layout |
| `make lock` | `doc/lock_transient.png`, the loop bench at tt | schematic against the model |
| `make model` | `build/model/lock_model_<corner>.png`, the model calibrated and locked on the committed fits at each corner, in about 10 s | model |

## Tools

The project needs `signoff`, the project's sign-off command, which judges every row of `signoff/edeclk.limits.toml` from the benches' figures. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, KLayout's Python module for the layout picture, and Python 3.11 with the packages in `requirements.txt` (cocotb among them), which the make targets install.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests and `signoff run signoff/edeclk.toml` whole |
| `make lock` | Runs the loop bench at the typical corner outside signoff and writes `doc/lock_transient.png` (about 25 minutes) |
| `make model` | Calibrates and locks the model on the committed fits at the three corners and plots the phase error and vctrl, in seconds, for a first look |
| `make logic` | Runs the logic bench (synthesis, reset test and cocotb bench) outside signoff |
| `make fits` | Characterises the blocks at the three corners and writes the fits in `tests/cases/` that the logic bench uses |
| `make phases-table`, `make crossings`, `make wire-study`, `make drift`, `make pump-dc`, `make leakage`, `make noise-plot`, `make tuning-plot`, `make flow-layout` | The studies above |
| `make limits` | Copies the locked limits into `signoff/` |


## The benches

| Bench | What it runs | Rows |
|---|---|---|
| `blocks` (`edeclk/blocks.py`) | all 16 bands at seven points over the window, the pump legs, the filter's preset and gain step, PFD and divider delays, ring and bias start-up, then the model, and the noise estimate from charge kicks into the locked ring and .noise of ring, pump and edges (`edeclk/noise.py`) | range, overlap, bandwidth, phase margin, relock, jitter, ref_spur |
| `loop` (`edeclk/loop.py`) | the same characterisation of pump, filter, PFD and divider, with the ring tuned only in the bands that band search asks for, then the whole transistor deck locking at ratio 8 for the model's whole plan (or the two-run route where the plan is too long), and the model on the same start | lock, model agreement, power |
| `pump` (`edeclk/pump.py`) | reference buffers, PFD, bias, pump and filter with the preset network off, over 30 seeds, at 0.2 V, vdd/2 and vdd − 0.2 V and at codes 24, 33 and 125 (the least and greatest code that calibration may choose, and the typical code) | static phase |
| `phases` (`edeclk/phases.py`) | ring, eight phase buffers into their spine stages, divider buffer and dummies at 3.2 GHz over 30 seeds, with the band found by a binary search of the nominal ring's own runs at vdd/2 and vctrl tuned on the nominal ring | quadrature |
| `logic` (`edeclk/logic_bench.py`) | yosys synthesis with a latch count, the Icarus reset test and the cocotb bench around the model | logic rows |
| `flow` (`edeclk/flow.py`) | the kit's stock OpenROAD flow on the logic by `flow/run.sh`, then the routed layout timed with its parasitics at the slow and fast Liberty corners, one at a time, with a 5% derate | flow rows |

The `blocks` bench computes bandwidth and phase margin at every ratio 4 to 8 and every band that band search can choose there, after trim, with both gain counts one off either way. Relock is the model's time from the write of ratio 8 while locked at ratio 6 until the phase error stays within 25 ps, through the logic's sequence as built. The model holds the lock point 15 ps off, the static phase design target below, on whichever side gives the longer relock.

The `loop` bench takes its band, pump code and closing level from the model's calibration, so the two benches agree. The closing level is whichever of the preset level and the preset level plus or minus the gain step counts nearest the target. `benches/loop_preset.sp` first settles bias, pump and filter alone from a supply ramp. The lock run (`benches/loop_lock.sp`) then finds its operating point with those nodes held at that state, with preset, restart and the PFD reset held and gain_up or gain_dn raised for the chosen level, and preset holds for 30 ns while the ring settles. The bench fails if bias, pump and filter move by more than 0.5 mV from their preset state by the end of preset (printed as hold_drift_mv). The start frequency is read over the last 20 ns of preset. The divider is released so that its first edge lags the reference by about 450 ps, and the loop closes. The run lasts the model's plan: the cycles until the model's response to that start stays within 12.5 ps, stretched by a fifth, plus the 20-cycle lock window. The bench prints planned_cycles and closed_cycles and fails if they differ, or if the model does not settle within 2000 cycles. Phase error is read at the PFD inputs, pairing fb and reference edges in order as the PFD does, the start frequency from ck0 while preset holds, and power from the IP's own supply while locked, with the spine stages and the logic's pin load on a separate bench supply.

A plan longer than the closed cycles that the whole deck runs in 27 minutes of CPU at that corner (194, 211 and 163 at tt, ss and ff, measured at 7.8, 7.2 and 9.1 s a reference cycle) takes the specification's two-run route. The settling run (`benches/settle_lock.sp`, `edeclk/settle.py`) keeps reference buffer, PFD, bias, pump and filter as transistors and replaces the ring and divider with a phase integrator on the corner's fitted tuning curve and a counter with the fitted divider delay, and runs the whole plan from the same preset start. lock_error_ps, step_error_pct and the start figures come from it. Then ten reference cycles of the whole transistor deck (`benches/lock_hold.sp`) start in lock at the settling run's vctrl with fb 20 ps off its lock point, and must show exactly 8 ring cycles in every fb period and the offset pulled back (the locked_ figures); power_mw comes from that run. The bench prints which run each figure comes from. At present only ss takes this route (plan of 259 cycles).

The `pump` bench runs one transient a seed. Each of its nine blocks (three levels, three codes) first settles with the PFD in reset and the filter held at the level, for 240 reference cycles at a new level, 160 when the code turns legs on and 60 when it only turns legs off, because the replica's bias settles with a time constant of up to 50 cycles at ss. The bench prints the largest move of the bias, replica and dump nodes over the last 100 ns of any settling as settle_drift_mv. Both clocks come from one source waveform through a reference buffer each, so fb reaches the PFD pins a buffer skew of about 1 ps from the reference. The PFD then runs one warm-up cycle and one measured cycle. The net charge into the filter over the measured cycle is C1·Δv(zero) + C2·Δv(vctrl), and the UP and DN currents are the drain currents of the enabled legs' sources just before the next edge, read while the switches steer them to the dump node at the filter's voltage. A net DN charge is cancelled by lagging fb further at the UP current and a net UP charge by leading it at the DN current, so the static phase error is the skew less the charge over that current. Each level also has an idle window that reads the leakage into the filter. Each seed draws its own threshold offsets through its own `.option seed`, which takes the place of the corner header's, because ngspice keeps the first seed option it reads.

The bench measured three cycles a block before (fb 0, +30 and −30 ps behind the reference, and the zero of the net charge between them). Four seeds at each corner ran side by side with both benches (`python3 -m edeclk.pump --corner NAME --seeds 4`, schematic). The one-cycle bench used 57% of the CPU (250 against 441 s at ss, 289 against 498 s at tt, 315 against 563 s at ff), and its worst case moved from 9.28 to 9.34 ps at tt, 9.13 to 9.45 ps at ss and 10.53 to 10.43 ps at ff. Every case at codes 24 and 33 read within 0.33 ps of the three-cycle bench. At code 125 a cycle with fb 30 ps off delivered up to 15% more charge per ps than the DC current at ss, so those cases read up to 0.89 ps larger now. With fb 0 and ±6 ps the first two seeds give a worst case of 7.95, 8.49 and 8.01 ps at tt, ss and ff, 1.0 to 2.4 ps below both benches, because near zero phase the net charge per cycle rises about 30% faster per ps than the DC current, and slower further out. The bench therefore reads the worst cases large, and is kept because it needs no guess of where the zero lies.

The `phases` bench measures the four quarter-cycle spacings of ck0, ck2, ck4 and ck6 on rising edges at the spine stage inputs, averaged over ten cycles, against a quarter of each seed's own mean period, with 200 time steps a cycle. It also prints the largest error of all eight 45° steps and the quarter-cycle error on falling edges, which carries the buffers' duty-cycle spread.

The `logic` bench's cases are listed in `doc/logic.md`. Each prints its failed checks by name, and a failing case stays in as a listed miss.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Block subcircuits and the top level |
| `benches/` | ngspice decks and the clock-spine bench load |
| `rtl/` | The calibration and lock logic, one module a file |
| `flow/` | The OpenROAD flow's configuration, constraints, run script and layout picture script |
| `edeclk/` | The run folder helper, the measurements, the model and the benches' scripts |
| `tests/` | Unit tests, the logic's cocotb bench and reset test in `tests/logic/`, fits and other inputs in `tests/cases/`, and fault patches in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures, the logic, the pump, the noise estimate, the doubled-wire study, the drift study, the phases table, the crossings, the logic's flow, the datasheet, the first loop's bring-up, and the plots |
