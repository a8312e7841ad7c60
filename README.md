# edeclk

edeclk is an integer-N clock PLL for a DDR5 PHY on the ASAP7 predictive FinFET kit. It multiplies a 400 MHz reference by N = 4 to 8 and delivers 1.6 to 3.2 GHz in eight phases 45° apart, from a 0.7 V ± 5% supply over -40 to 125 °C. The ring's gain spreads several times over corners and bands, so the pump current is trimmed after every band search. A 7-bit binary-weighted charge pump, with gate-enabled legs of repeated unit sources and transmission-gate steering to the control node or to a dump node held at its voltage, is set to a constant divided by the measured gain count. The gain step that the count measures is made by a mirror of the pump's own unit current through the preset divider, so the trimmed bandwidth depends only on ratios.

```
 ref ─► refbuf ─┬───────────► pfd ─up/dn─► cp ───► lpf ──vctrl──► vco (4 stages, 4-bit band bank)
                │              ▲            ▲ code[6:0] ▲ preset      │ band[3:0]     │ p0..p7
                │              └── fb ◄── div ◄── divbuf ◄────────────┤               │
                │                  │    ratio[2:0], restart           │        phase_buf x8 ─► ck0..ck7
                └─► logic (reference clock): sequencer, band search, gain count, pump trim, lock, APB
```

Every block is a hand-written SPICE subcircuit in `circuits/`, assembled in `circuits/edeclk.sp`. The calibration and lock logic is SystemVerilog in `rtl/` (`doc/logic.md`). The Python model of the loop, its calibration and its relock is `edeclk/model.py`, fitted at each corner to the block runs that the `blocks` bench makes. The blocks bench also estimates jitter and the reference spur from the ring's impulse sensitivity and device noise (`doc/noise.md`). The pump and its bias are described with their 30-seed DC figures in `doc/pump.md`. The logic's flow is not built yet, and `signoff/pending` lists it with every figure not yet met.

## Results

The table gives every row of `signoff/edeclk.limits.toml` at the three corners. Figures marked model come from `edeclk/model.py` fitted to that corner's block runs on the transistor schematic. The others come from the transistor schematic itself, since nothing is drawn on this kit. Every figure comes from one clean-clone run of `.ci/run` (`signoff run signoff/edeclk.toml`, benches `blocks`, `loop`, `pump`, `phases` and `logic`) on this revision. Its verdict was SIGNOFF OPEN, with every failed row listed in `signoff/pending`, all three planted faults caught, and it took 3029 s of wall time, over the 30 minutes that CI aims at and under 60. The pump bench, at about half an hour of CPU a corner, is now its largest share.

| Row | Source | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 | Limit |
|---|---|---|---|---|---|
| range_low, slowest band's bottom (GHz) | schematic | 0.520 | 0.328 | 0.883 | at most 1.6 |
| range_high, fastest band's top (GHz) | schematic | 6.21 | 4.62 | 7.90 | at least 3.2 |
| band_overlap, least overlap of neighbours (%) | schematic | 72.8 | 64.0 | 78.0 | at least 10 |
| bandwidth_low (MHz) | model | 8.96 | 8.93 | 9.15 | at least 6.5 |
| bandwidth_high (MHz) | model | 9.78 | 9.73 | 10.27 | at most 14 |
| phase_margin (deg) | model | 64.6 | 63.8 | 61.8 | at least 55 |
| relock, ratio 6 to 8 (µs) | model | 2.29 | 2.42 | 2.21 | at most 3 |
| jitter (ps rms) | model estimate from simulated sensitivities and device noise | 1.47 | 2.33 | 1.11 | at most 4 |
| ref_spur (dBc), stretch | model estimate, 13% UP-DN mismatch | -93.2 | -90.3 | -95.0 | below -35 |
| static_phase, 30 seeds (ps) | schematic | 17.1 | 24.0 | 14.7 | at most 25 |
| quadrature, 30 seeds (ps) | schematic | 2.97 | 3.33 | 2.76 | at most 6 |
| power, locked at 3.2 GHz (mW) | schematic | 1.27 | 0.88 | 1.77 | at most 20, at tt |
| lock_typical and lock_corners, last 20 cycles (ps) | schematic | 7.09 | 9.31 | 12.3 | at most 25 |
| model_agreement, step error (%) | model against schematic | 48.7 | not printed | 55.3 | at most 20 |
| logic_bench, failed checks | RTL around the model | 0 | | | 0 |
| logic_unreachable | RTL around the model | 1 | | | 1 |
| logic_reset, unknown outputs | RTL | 0 | | | 0 |
| flow_routing, flow_setup, flow_hold | routed logic | not built | | | |

model_agreement is unmet at every corner and stays in `signoff/pending` with its figures. At ss it missed after three recorded attempts before this revision (26.7%), because the loop closes from the lower gain level 7% slow, so the response is mostly a frequency step. Since the pump's bias core was replaced to hold its unit current over mismatch, tt and ff miss as well (they were 1.9% and 1.8%). The filter's zero node rises about 1.45 times faster in the first closed cycles than the fitted DC pump current allows, so the transistor loop turns the start error round sooner than the model. At ss the model's own response from the lock run's start loses an fb edge (the ring starts 9.0% slow), so no figure is printed there. Two tt runs with one block swapped back put most of it on the bias core (44.7% with the first dump follower and the new core, 10.8% with the new follower and the first core). The cause is not found yet, and the lock rows still hold.

The static phase error is largest at the least code in use with vctrl at the window top, where both pump amplifiers lose headroom. The pump bench run once at ff moved to 125 °C (`make leakage`, schematic, 30 seeds) read at most 11.6 nA of leakage into the filter, worth 0.50 ps at the least code, and a static phase error of at most 14.96 ps.

The lock run's own figures follow. The run starts at the band, code and closing level that the model's calibration chooses from the corner's block runs.

| Lock run | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 |
|---|---|---|---|
| band, gain count difference, pump code | 2, 74, 33 | 0, 86, 28 | 5, 59, 42 |
| closing level (-1, 0 or +1 gain steps from the preset level) | 0 | -1 | 0 |
| ring frequency at the closing level, from 3.2 GHz (%) | -4.57 | -8.98 | -2.85 |
| closed reference cycles | 158 | 240 | 85 |
| start phase error (ps) | 508 | 478 | 423 |
| CPU time of the lock run (s) | 861 | 1162 | 502 |

Every lock run stays under 30 minutes of CPU, so the whole transistor deck serves at every corner and the two-run fallback is not needed. The blocks bench also prints the model's slowest closed-loop pole, which sets the decay after a phase step. It is 61 ns at tt, 100 ns at ss and 32 ns at ff, where the two slow poles form a complex pair. The ring starts from a supply ramp and from the latched 0,1,0,1 pattern in bands 0 and 15 at every corner, and the bias starts from a supply ramp in 47, 67 and 26 ns at tt, ss and ff.

The model agreement figure (`step_error_pct`) compares the model with the transistors on the same start. The model's closed loop starts from the lock run's vctrl, zero-node voltage and phase error at the first reference edge after closure, at the same band and code. At each reference edge both give the phase error at the PFD, and `step_error_pct` is the largest difference between the two, as a percentage of the start phase error.

### Drift after lock

A calibrated loop keeps its band and code while the supply and temperature move. `make drift` holds the codes that calibration chose at ss and ff, reruns the ring on the schematic in that band at the other ends of the supply and temperature ranges, and lets the model find the control voltage and loop response there (`doc/drift.md`). Every ss case holds lock inside the window. A loop calibrated at ff at ratio 4 or 8 cannot hold lock once the die reaches 125 °C at 0.665 V, so vctrl rails, the lock detector reports loss of lock and calibration runs again. Heated to 125 °C at 0.735 V it holds, but the held code then gives 4.7 MHz and 52.5° at ratio 8. The transistor check point at ss (ratio 8, moved to -40 °C and 0.735 V) ran at 3.1915 GHz at the model's predicted 0.2319 V, 0.26% from the target.

### Doubled wire loads

Nothing analog is drawn on this kit, so `make wire-study` reruns the corner benches with every estimated wire load doubled (`doc/wire_study.md`). In this revision's study the pump, phases and blocks benches ran at 2x at every corner, against the single-load figures of the CI run above. Quadrature, jitter and the dynamics rows barely move. The static phase error rises by 3.8 ps at tt and 6.2 ps at ss, where it reaches 30.1 ps against 25, so the pump's headroom at the window top is a finding for the layout. The loop bench was not rerun at 2x, and the blocks bench at ff stopped in its leg bench at 2x before that bench's supply ramp was slowed. Both are listed in `signoff/pending`.

The lock transient at tt, transistors against the model, is in `doc/lock_transient.png`, and `doc/bringup.md` records how the first loop was brought up.

![Lock transient at tt](doc/lock_transient.png)

## Tools

The project needs `signoff`, the project's sign-off command, which judges every row of `signoff/edeclk.limits.toml` from the benches' figures. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog and Yosys with read_slang, and Python 3.11 with the packages in `requirements.txt` (cocotb among them), which the make targets install.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests and `signoff run signoff/edeclk.toml` whole |
| `make lock` | Runs the loop bench at the typical corner outside signoff and writes `doc/lock_transient.png` |
| `make logic` | Runs the logic bench (synthesis, reset test and cocotb bench) outside signoff |
| `make fits` | Characterises the blocks at the three corners and writes the fits in `tests/cases/` that the logic bench uses |
| `make drift` | Runs the drift study and writes `doc/drift.md` |
| `make pump-dc` | Runs the pump's DC bench over 30 seeds at every corner and writes `doc/pump.md` |
| `make leakage` | Runs the pump bench at ff moved to 125 °C, for the filter's leakage |
| `make noise-plot` | Writes `doc/phase_noise.png`, the jitter estimate by source at tt on the committed fit |
| `make wire-study` | Reruns every corner bench at every corner with the wire loads doubled and writes `doc/wire_study.md` |
| `make limits` | Copies the locked limits into `signoff/` |

## The benches

| Bench | What it runs | Rows |
|---|---|---|
| `blocks` (`edeclk/blocks.py`) | all 16 bands at seven points over the window, the pump legs, the filter's preset and gain step, PFD and divider delays, ring and bias start-up, then the model, and the noise estimate from charge kicks into the locked ring and .noise of ring, pump and edges (`edeclk/noise.py`) | range, overlap, bandwidth, phase margin, relock, jitter, ref_spur |
| `loop` (`edeclk/loop.py`) | the same characterisation of pump, filter, PFD and divider, with the ring tuned only in the bands that band search asks for, then the whole transistor deck locking at ratio 8, and the model on the same start | lock, model agreement, power |
| `pump` (`edeclk/pump.py`) | reference buffers, PFD, bias, pump and filter with the preset network off, over 30 seeds, at 0.2 V, vdd/2 and vdd − 0.2 V and at the least, typical and greatest code that calibration chooses on the corner's committed fit | static phase |
| `phases` (`edeclk/phases.py`) | ring, eight phase buffers into their spine stages, divider buffer and dummies at 3.2 GHz over 30 seeds, with the band from the committed fit and vctrl tuned on the nominal ring | quadrature |
| `logic` (`edeclk/logic_bench.py`) | yosys synthesis with a latch count, the Icarus reset test and the cocotb bench around the model | logic rows |

The `blocks` bench computes bandwidth and phase margin at every ratio 4 to 8 and every band that band search can choose there, after trim, with both gain counts one off either way. Relock is the model's time from the write of ratio 8 while locked at ratio 6 until the phase error stays within 25 ps, through the logic's sequence as built.

The `loop` bench takes its band, pump code and closing level from the model's calibration, so the two benches agree. The closing level is whichever of the preset level and the preset level plus or minus the gain step counts nearest the target. ngspice finds no operating point for the whole deck, so `benches/loop_preset.sp` first settles bias, pump and filter alone from a supply ramp. The lock run (`benches/loop_lock.sp`) then starts under uic from that state, with preset, restart and the PFD reset held and gain_up or gain_dn raised for the chosen level. The divider is released so that its first edge lags the reference by about 450 ps, and the loop closes. The run lasts until the model's response to that start stays within 12.5 ps, stretched by a fifth, plus the 20-cycle lock window, and at most 240 cycles. Phase error is read at the PFD inputs, the start frequency from ck0 while preset holds, and power from the IP's own supply while locked, with the spine stages and the logic's pin load on a separate bench supply.

The `pump` bench runs one transient a seed. Each of its nine blocks (three levels, three codes) first settles with the PFD in reset and the filter held at the level, then runs one reference cycle each with fb 0, +30 and −30 ps behind the reference. The net charge into the filter over a cycle is C1·Δv(zero) + C2·Δv(vctrl), and the static phase error is the offset at the PFD pins at which it crosses zero. Each level also has an idle window that reads the leakage into the filter. Each seed draws its own threshold offsets through its own `.option seed`, which takes the place of the corner header's, because ngspice keeps the first seed option it reads.

The `phases` bench measures the four quarter-cycle spacings of ck0, ck2, ck4 and ck6 on rising edges at the spine stage inputs, averaged over ten cycles, against a quarter of each seed's own mean period, with 200 time steps a cycle. It also prints the largest error of all eight 45° steps and the quarter-cycle error on falling edges, which carries the buffers' duty-cycle spread.

The `logic` bench's cases are listed in `doc/logic.md`. Each prints its failed checks by name, and a failing case stays in as a listed miss.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Block subcircuits and the top level |
| `benches/` | ngspice decks, the clock-spine bench load, and the behavioural bring-up blocks in `benches/behav/` |
| `rtl/` | The calibration and lock logic, one module a file |
| `edeclk/` | The run folder helper, the measurements, the model and the benches' scripts |
| `tests/` | Unit tests, the logic's cocotb bench and reset test in `tests/logic/`, fits and other inputs in `tests/cases/`, and fault patches in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures, the logic, the pump, the noise estimate, the doubled-wire study, the drift study, the bring-up steps, the lock transient and the phase noise plot |
