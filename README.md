# edeclk

edeclk is an integer-N clock PLL for a DDR5 PHY on the ASAP7 predictive FinFET kit. It multiplies a 400 MHz reference by N = 4 to 8 and delivers 1.6 to 3.2 GHz in eight phases 45° apart, from a 0.7 V ± 5% supply over -40 to 125 °C. The ring's gain spreads several times over corners and bands, so the pump current is trimmed after every band search. A 7-bit binary-weighted charge pump, with gate-enabled legs of repeated unit sources, each steered by its own transmission gates to the control node or to a dump node held at its voltage, is set to a constant divided by the measured gain count. The gain step that the count measures is made by a mirror of the pump's own unit current through the preset divider, so the trimmed bandwidth depends only on ratios.

```
 ref ─► refbuf ─┬───────────► pfd ─up/dn─► cp ───► lpf ──vctrl──────┬─► vco (4 stages, 4-bit band bank, track input)
                │              ▲            ▲ code[6:0] ▲ preset    │       │ band[3:0]     │ p0..p7
                │              │               track_en ─► track ◄──┘       │               │
                │              └── fb ◄── div ◄── divbuf ◄──────────────────┤               │
                │                  │    ratio[2:0], restart                 │        phase_buf x8 ─► ck0..ck7
                └─► logic (reference clock): sequencer, band search, gain count, pump trim, lock, APB
                    drives band, code, ratio, pfd_en, preset, gain_up, gain_dn, restart and track_en
```

## Results

<!-- generated rows by python3 -m edeclk.datasheet from a whole signoff run's bench logs -->
From clean-clone CI run on a7b2161.

| Row | Limit | Unit | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 | Least margin | Source |
|---|---|---|---|---|---|---|---|
| power | at most 20 | mW | 1.384 |  |  | 18.62 | whole transistor deck from preset, schematic |
| lock_typical | at most 25 | ps | 5.574 |  |  | 19.43 | whole transistor deck from preset, schematic |
| lock_corners | at most 25 | ps | 5.574 | 3.232 | 1.415 | 19.43 | whole transistor deck from preset, schematic at tt_25C_0v70 and ff_n40C_0v735, settling run, behavioural ring and divider at ss_125C_0v665 |
| model_agreement | at most 20 | % | 2.326 | 3.721 | 3.982 | 16.02 | model against the whole transistor deck from preset, schematic at tt_25C_0v70 and ff_n40C_0v735, model against the whole deck started in lock, schematic at ss_125C_0v665 |
| static_phase | at most 25 | ps | 9.479 | 9.944 | 10.76 | 14.24 | transistors, schematic |
| quadrature | at most 6 | ps | 3.599 | 3.904 | 3.361 | 2.096 | transistors, schematic |
| range_low | at most 1.6 | GHz | 0.6145 | 0.3809 | 1.072 | 0.5284 | transistors, schematic |
| range_high | at least 3.2 | GHz | 5.681 | 4.265 | 7.264 | 1.065 | transistors, schematic |
| band_overlap | at least 10 | % | 52.19 | 37.09 | 60.48 | 27.09 | transistors, schematic |
| bandwidth_low | at least 6.5 | MHz | 7.873 | 8.782 | 8.445 | 1.373 | model from this corner's block runs |
| bandwidth_high | at most 14 | MHz | 10.67 | 11.23 | 10.19 | 2.77 | model from this corner's block runs |
| phase_margin | at least 55 | deg | 64.19 | 62.05 | 61.05 | 6.051 | model |
| relock | at most 3 | us | 2.645 | 2.825 | 2.505 | 0.175 | model with the logic's sequence |
| jitter | at most 4 | ps | 1.299 | 2.169 | 1.066 | 1.831 | model estimate |
| ref_spur | at most -35 (stretch) | dBc | -98.47 | -100.7 | -95.55 | 60.55 | model |
| logic_bench | at most 0 |  | 0 |  |  | 0 | RTL |
| logic_unreachable | at least 1 |  | 1 |  |  | 0 | RTL around the model |
| logic_reset | at most 0 |  | 0 |  |  | 0 | RTL |
| flow_routing | at most 0 |  | 0 |  |  | 0 | routed layout |
| flow_setup | at least 0 | ns | 0.0515 |  |  | 0.0515 | extracted layout |
| flow_hold | at least 0 | ns | 0.0228 |  |  | 0.0228 | extracted layout |
| locked_flag | at most 3 | us | 2.652 | 2.652 | 2.652 | 0.3475 | model with the logic's sequence |
| drift_unlocked | at most 0 |  | 0 | 0 | 0 | 0 | model with ring runs on the schematic |
| drift_bandwidth_low | at least 6.5 | MHz | 7.499 | 11.2 | 5.92 | -0.58 (unmet) | model with ring runs on the schematic |
| drift_bandwidth_high | at most 14 | MHz | 10.78 | 13.67 | 8.598 | 0.329 | model with ring runs on the schematic |
| drift_phase_margin | at least 55 | deg | 64.13 | 58.87 | 56.5 | 1.496 | model with ring runs on the schematic |
<!-- end of generated rows -->

That run (`bash .ci/run` with CI=true and an empty HOME in a clean clone of a7b2161, 18:53 to 19:28 UTC on 2026-12-25, nothing else on the machine) ended SIGNOFF OPEN in 2091 s of wall time: unit tests 16 s, spec phase 1507 s and faults phase 566 s. In the spec phase 24 of the specification's 25 items passed at every corner, and drift_bandwidth_low, on `signoff/pending` after three recorded attempts and marked out of reach in the locked limits, read 5.92 MHz at ff against 6.5. signoff printed an error under that row, because it reads each of the row's out_of_reach records in the locked limits as the name of a file and finds none (Open items). Each of the four faults was caught, and both circuit faults failed their rows at every corner: cp_leg32_half_fins read 4.95 to 6.10 MHz on bandwidth_low and stage_pullup_unit_count (each ring stage's outn pull-up drawn with 16 fins for 64) 18.35 to 21.41 ps on quadrature. At tt the lock rows, power and model agreement come from one run of the whole transistor deck from preset (1204 s of CPU, 171 closed cycles, track_en raised on cycle 130), at ff from the same kind of run, and at ss from the two-run route, as their Source cells say.

The clean-clone CI run on f94771b, before the blocks bench ran on four workers under signoff, took 2458 s (unit tests 13 s, spec phase 1502 s, faults phase 941 s) and printed the same figures at every corner. Its faults phase showed that the quadrature fault of then, bank6_bits_crossed, failed its row at tt alone (8.08 ps), because the phases bench runs band 0 at ss, where no band line is on (`doc/failures.md`, Quadrature fault).

Figures marked model come from `edeclk/model.py` fitted to that corner's block runs on the transistor schematic. The others come from the transistor schematic itself, since nothing analog is drawn on this kit, and the flow rows from the routed logic with its extracted parasitics. `doc/datasheet.md` gives the same rows from the same run with the doubled-wire margins, the eight phases, jitter by source, the drift a calibrated loop holds, power and the logic's layout.

## First run

On a machine with the tools below, these two commands do all the set-up (they install `requirements.txt` first):

```
make lock    # the whole transistor deck locking at ratio 8 from preset at tt, about 35 minutes
make test    # the unit tests and the whole sign-off, as CI runs them
```

`make lock` runs the loop bench at tt outside signoff: the characterisation that calibration needs, the preset deck, and one lock run of the whole transistor deck that closes as the logic closes it and carries on past the edge on which the logic raises locked. It writes `doc/lock_transient.png`. For a first look in seconds, `make model` calibrates and locks the model on the committed fits at the three corners and plots the same panels, labelled as the model.

## Design

Every block is a hand-written SPICE subcircuit in `circuits/`, assembled in `circuits/edeclk.sp`. The calibration and lock logic is SystemVerilog in `rtl/` (`doc/logic.md`). The Python model of the loop, its calibration and its relock is `edeclk/model.py`, fitted at each corner to the block runs that the `blocks` bench makes. The blocks bench also estimates jitter and the reference spur from the ring's impulse sensitivity and device noise (`doc/noise.md`). The pump and its bias are described with their 30-seed DC figures in `doc/pump.md`. The logic goes through the kit's stock OpenROAD flow (`flow/`, `doc/flow.md`). The datasheet is `doc/datasheet.md`.

### Static phase error and its design target

The static phase error is designed to 15 ps at the worst corner and seed with single wire loads, which leaves 10 ps of the specification's 25 ps for doubled wires, the crossings and the relock tail. The doubled-wire study (`doc/wire_study.md`) and the crossings (`doc/crossings.md`) give the pump bench's figures away from the corners. Each leg has its own switches at one fin per weight, the replica is a weight-64 leg at the same density, and the PFD's reset overlap sets how much of every UP-DN mismatch reaches the filter (`doc/pump.md`).

### Tracking path

The logic raises track_en on the reference edge on which STATUS.locked rises, and the tracking path (`circuits/track.sp`) holds vctrl near vdd/2 while the supply and temperature drift, so the band and pump code that calibration chose keep the loop inside its bandwidth window. A symmetrical OTA compares vctrl with vdd/2 from its own divider and integrates its output current onto an 18 pF capacitor (node vtrack). vtrack drives a second starving device in each ring stage, 20 slvt fins beside the control device's 16. While track_en is low a reset divider holds vtrack near vdd/2 (0.8 mV below it at tt, 3.4 mV below at ss and 0.9 mV above at ff), and the ring's tuning bench lets that reset set vtrack, so the ring is fitted as the IP runs it. The split between the two inputs is that vctrl covers the band residual that calibration leaves (half the widest band step and a count) and vtrack covers the drift.

The tracking loop's unity-gain frequency is f_t = gm · K_track / (2π · C · KVCO). Once locked the model's loop gain becomes KVCO · (1 + ω_t/s) / s in place of KVCO / s, a pole at zero and a zero at ω_t. track_en falls on a ratio write, a recalibration request, a missed lock window, with enable low and in FAILED, and the reset then brings vtrack from either end of its usable range to within 2 mV of its reset level in 148, 221 and 91 ns at tt, ss and ff (`benches/track_reset.sp`). The logic waits 96 reference cycles after a write before the band search, which with the search's settling gives 256 ns from track_en's fall to the first count, and the blocks bench fails when the reset takes longer.

When tracking starts, the OTA integrates the band residual onto vtrack, and the main loop follows that ramp with a standing pump offset until it ends. The model's relock and locked flag therefore run the plant with track_en rising at the logic's edge, with the OTA's measured transconductance and output limit. The blocks bench prints the greatest standing offset over ratios 4 to 8 as track_onset_offset_ps, 7.69, 6.74 and 6.83 ps at tt, ss and ff (model, blocks bench of the clean-clone CI run on 31c040b), which with the pump bench's worst seed stays under 18 ps at every corner (`doc/pump.md` gives the same sum on the filter before its gain-step branch).

The blocks bench measures the path at its corner (`edeclk/track.py`):

- gm at vdd/2 from a DC sweep of vctrl, sourcing and sinking apart, and the net current onto the capacitor at vdd/2 with the vctrl offset that balances it, at the corner and again at 125 °C;
- C from the integration slope after the reset, with vctrl 30 mV either side of vdd/2;
- K_track and KVCO from ring runs 25 mV either side of the ratio-8 lock point, in the band that calibration chooses there;
- the usable vtrack range, where the OTA's output current has fallen to half of its mid-range value, and the reach in frequency from the reset level to each end with vctrl at vdd/2;
- at every far end of supply and temperature that the drift study moves the corner to, the DC run again and the ring at the OTA's balance with vtrack at each usable end.

The drift margin is how far the corner's own frequency at vdd/2 lies inside the moved ring's range over the usable vtrack, worst over the moves. The hold margin asks the same of 3.2 GHz, at the corner too, so it adds the band residual and says whether vctrl can still be held at vdd/2. The bench fails when f_t lies outside 5 to 20 kHz, when the least fc of the bandwidth rows is less than 300 times f_t, when the doublet moves the phase margin by 0.5° or more in any case of the bandwidth rows, when its slow tail holds 1% or more of a phase step, or when the drift margin is negative. The hold margin is printed and gates nothing.

| Figure | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 |
|---|---|---|---|
| gm at vdd/2, sourcing / sinking (nS) | 802 / 788 | 593 / 577 | 1067 / 1056 |
| C from the integration slope (pF) | 18.04 | 21.66 | 14.44 |
| band at ratio 8, K_track / KVCO at its lock point (GHz/V) | 2, 7.15 / 6.07 | 0, 8.62 / 5.50 | 4, 8.81 / 6.41 |
| f_t (kHz) | 8.26 | 6.74 | 16.09 |
| least fc of the bandwidth rows over f_t | 953 | 1269 | 534 |
| usable vtrack (V) | 0.048 to 0.633 | 0.102 to 0.583 | 0.036 to 0.687 |
| reach from the reset level, up / down (%) | 46.5 / 30.4 | 38.2 / 28.6 | 43.8 / 30.4 |
| drift margin, worst move (%) | 19.2 | 7.5 | 2.1 |
| hold margin, worst case (%) | 15.2 | −2.2 | 8.4 |
| reset level from vdd/2 (mV) | −0.7 | −3.4 | +0.9 |
| net current onto C at vdd/2, at the corner / at 125 °C (nA) | −2.17 / 4.91 | 5.42 / 5.42 | −2.75 / 3.61 |
| vctrl offset that balances it, at the corner / at 125 °C (mV) | 2.7 / −6.4 | −9.4 / −9.4 | 2.6 / −3.6 |
| reset from a usable end to within 1 mV (ns) | 166 | 248 | 102 |
| power while tracking / in reset (µW) | 1.03 / 109 | 0.86 / 79 | 1.31 / 153 |
| phase margin taken by the doublet, worst case (deg, model) | 0.060 | 0.045 | 0.107 |
| slow tail of a phase step (%, model) | 0.00046 | 0.00040 | 0.00107 |
| jitter from the tracking path (ps, model estimate) | 0.055 | 0.075 | 0.077 |

The figures come from the blocks bench of the clean-clone CI run on 1ddeee1, on the schematic unless marked model. A positive current sources onto C. The runs at 125 °C keep each corner's own process and supply.

At ss a loop cooled to −40 °C at 0.735 V rails vtrack low, because band 0 already runs 10.5% fast of 3.2 GHz at vdd/2 there, and vctrl then settles about 13 mV below vdd/2 (`doc/failures.md`). The drift rows judge what that offset does to the loop. Not run here: the OTA's offset over mismatch seeds, K_track in bands other than the one chosen at ratio 8 (the model scales it with KVCO). The tracking path acting in a transistor lock run is run at tt only, where the whole deck's lock run from preset carries on past the edge on which the logic raises locked, with track_en rising there (`The benches`).

## The benches

| Bench | What it runs | Rows |
|---|---|---|
| `blocks` (`edeclk/blocks.py`) | all 16 bands at seven points over the window, the pump legs, the filter's preset and gain step, PFD and divider delays, ring and bias start-up, the tracking path's DC, reset and ring runs at the corner and at the far ends of supply and temperature (`edeclk/track.py`), then the model, the noise estimate from charge kicks into the locked ring and .noise of ring, pump, edges and tracking path (`edeclk/noise.py`), and the drift cases with the tracking path on (`edeclk/drift.py`) | range, overlap, bandwidth, phase margin, relock, locked flag, jitter, ref_spur, drift |
| `loop` (`edeclk/lock.py`, `edeclk/loop.py`) | the same characterisation of pump, filter, PFD and divider, with the ring tuned only in the bands that band search asks for, then the whole transistor deck locking at ratio 8 from preset for the model's whole plan and at tt on past the logic's locked edge (at ss and ff the two-run route where the plan is too long), and the model on the same start | lock, model agreement, power |
| `pump` (`edeclk/pump.py`) | reference buffers, PFD, bias, pump and filter with the preset network off, over 30 seeds, at 0.2 V, vdd/2 and vdd − 0.2 V and at codes 24, 33 and 125 (the least and greatest code that calibration may choose, and the typical code) | static phase |
| `phases` (`edeclk/phases.py`) | ring, eight phase buffers into their spine stages, divider buffer and dummies at 3.2 GHz over 30 seeds, with the band found by a binary search of the nominal ring's own runs at vdd/2 and vctrl tuned on the nominal ring | quadrature |
| `logic` (`edeclk/logic_bench.py`) | yosys synthesis with a latch count, the Icarus reset test and the cocotb bench around the model | logic rows |
| `flow` (`edeclk/flow.py`) | the kit's stock OpenROAD flow on the logic by `flow/run.sh`, then the routed layout timed with its parasitics at the slow and fast Liberty corners, one at a time, with a 5% derate | flow rows |

The `blocks` bench computes bandwidth and phase margin at every ratio 4 to 8 and every band that band search can choose there, after trim, with both gain counts one off either way. Relock is the model's time from the write of ratio 8 while locked at ratio 6 until the phase error stays within 25 ps, through the logic's sequence as built, and locked_us the time from the same write until STATUS.locked rises after 8 exact count windows. Both count the write's three cycles before the sequencer restarts. The model holds the lock point 15 ps off, the static phase design target below, on whichever side gives the longer relock.

The `blocks` bench also runs the drift cases on the fit it makes. It calibrates at ratios 4 and 8 and moves the supply and temperature to every other end of their ranges, one at a time and together (eight conditions at tt, three at ss and ff). At each condition it reads the tracking path's offset and usable vtrack range from `benches/track_dc.sp` and the held code's UP and DN currents from the pump's operating point at vdd/2 (`benches/cp_held.sp`), repeated from the levels of the side that converged when the other finds no operating point. A search over vtrack on the ring (`benches/vco_tune.sp`) finds the level that holds the locked frequency with vctrl at vdd/2 plus the offset, and KVCO is read 20 mV either side of that point. Where no usable vtrack reaches the frequency, vtrack stays at the end of its range and vctrl moves inside the control window, and a case that neither can hold counts as unlocked. The model gives fc and phase margin from that KVCO and current, and the bench prints drift_unlocked, drift_bw_min_mhz, drift_bw_max_mhz and drift_pm_min_deg, with drift_cpu_s.

Most of the `blocks` bench's CPU goes to ring runs on `benches/vco_tune.sp`. At tt the 112 tuning points took 371 s, the drift cases 313 s (112 runs, with their pump and DC runs) and the tracking path's ring runs 57 s, against 258 s for the other block runs and 105 s for the noise runs (`python3 -m edeclk.blocks --corner tt_25C_0v70 --workers 1` on 3321820, schematic, with every ngspice run timed). The preset run now limits its step to 1 ns instead of 100 ps, because its readings are 1% settling times. A 3 ns limit on the leg runs was tried too, since their readings are averages of settled currents. That took the leg and preset runs from 166 to 42 s of CPU at tt and from 139 to 46 s at ss. Every leg current stayed within 0.005% and every preset settling time within 0.25 ns. Run side by side at tt, the whole bench took 1032 s of CPU on f58a4a7 against 1147 s on 3321820 (10% less), which is far short of the third that CI needs. The 3 ns leg limit then stalled every leg at ff on the bias start node, so that each ran again at 100 ps and the ff legs cost about 140 s each (fits made on 8e460f1), and the leg runs went back to 1 ns. Every other figure it printed was unchanged to six digits except preset_tau_ns and preset_cycles (0.011% longer), jitter_ring_ps (0.001% less) and spur_nominal_dbc (0.001 dB lower).

A ring run that timed its periods from 1 ns after its first edge and paused first at 2.5 ns cut the whole bench by 30% at tt and 18% at ss (771 against 1108 s and 868 against 1056 s, side by side). It moved tuning points by up to 0.08% in band 0 at tt, which is the spread of a two-period reading on the 4 ps step grid, since ck0 and p0 of one run already differ by up to 0.06%. Through the slope of the fit this moved bw_min_mhz from 7.873 to 7.779 MHz at tt and the ratio-8 code at ss from 39 to 38, so the deck keeps its 2 ns window and its first pause at 4 ns.

On 7d41e5a the bench spent its CPU at tt as below (`python3 -m edeclk.blocks --corner tt_25C_0v70` with every ngspice run and model child timed, schematic and model, 1059 s in all).

| Runs | Count | CPU (s) |
|---|---|---|
| tuning table, `benches/vco_tune.sp` | 112 | 351 |
| drift cases, `benches/vco_tune.sp` and `benches/cp_held.sp` | 104 | 275 |
| model onset at ratios 4 to 8 | 5 | 101 |
| pump legs, `benches/cp_legs.sp` | 7 | 87 |
| ISF, `benches/vco_isf.sp` | 1 | 72 |
| tracking path's ring runs, at the corner and its four far ends | 15 | 46 |
| PFD, `benches/pfd_transfer.sp` | 3 | 41 |
| ring start-up, divider, preset, bias and the other noise runs | 12 | 69 |
| model relock and locked flag | 2 | 12 |
| tracking path's DC, step and reset runs, and the DC run at each drift condition | 11 | 5 |

The model's plant asks the fitted tuning curves for one frequency and KVCO at a time, over a million times in an onset run, and scipy's call cost about ten times the cubic it evaluates. The plant now sums the same PCHIP coefficients itself, in scipy's order, and interpolates the pump's leg levels as numpy does, so every double is the same. On the committed tt fit the seven model runs took 22.0 s of CPU against 95.6 s, run one after the other on each tree. Run side by side on one worker each, the whole bench took 990 against 1064 s at tt, 836 against 926 s at ss and 857 against 901 s at ff (4667fa0 against 7d41e5a), 5 to 10% less, and every other figure it printed was the same to six digits at the three corners. With the cp_leg32_half_fins fault the bench on 4667fa0 printed bw_min_mhz 4.949, 5.066 and 6.098 MHz at tt, ss and ff and exited 0, as before. The ring runs are now two thirds of the bench, and a third less CPU is not reached without changing what the tuning and drift runs read.

The `blocks` bench puts every run into one pool of workers (`--workers`, two by default and four under signoff). With four the bench at tt printed the same 112 figures as the clean-clone CI run on f94771b in 378 s of wall time against 755 s (`signoff sim` on a copy of f04a42d, schematic, beside a pump study). The runs that others wait for go first: the fixed block runs, the tracking path's DC, step and reset runs and its DC run at each drift condition. The noise runs and the tracking path's ring runs start as soon as calibration at ratio 8 has the bands it searches, with the ISF run, the longest, ahead of the rest of the table. Once the fit is whole, the model's relock, locked flag and onset at each of the five ratios run in child processes of their own, each taking one worker, and the drift cases fill the tail. A drift case is made on the part of the table that its calibration needs, which gives the same band, code and lock point as the whole fit, and it keeps its ring and pump runs by their levels, so its row on the whole fit finds every run already made. The DC run at each far end of supply and temperature serves both the tracking path's drift margin and the drift cases, which each made their own before. No run is shorter and none is left out, and the stalled leg run is still repeated with the finer step. drift_cpu_s is now the CPU of the drift cases' own runs, their DC runs included, and blocks_cpu_s counts the model's child processes too.

The old bench ran the block and noise runs, then the model's figures in its own process while both workers stood idle, then the drift cases. At tt the model's figures took 459 s of wall time, and at the end of the drift cases one worker ran alone for another 31 s. Every printed figure other than the CPU and wall times was the same to six digits at tt and ss. The two benches ran one after the other, each at tt and ss at once, on a machine shared with other runs (a load of 10 to 15 on its 8 cores, which doubled a tuning run's CPU time against an idle machine), with `python3 -m edeclk.blocks --corner CORNER --workers 2` and every ngspice run timed, schematic.

| Blocks bench, wall time (s) | tt_25C_0v70 | ss_125C_0v665 |
|---|---|---|
| on 633acba, block and noise runs | 1121 | 1164 |
| on 633acba, model figures with both workers idle | 459 | 475 |
| on 633acba, drift cases | 485 | 272 |
| on 633acba, whole bench | 2065 | 1910 |
| on 2480ffc, whole bench in one pool | 1499 | 1412 |
| on 2480ffc, time with a worker idle | 24 | 52 |
| ngspice CPU on 633acba / on 2480ffc | 1918 / 1810 | 1740 / 1569 |
| model runs in the pool on 2480ffc, worker-seconds | 426 | 493 |

At ff the bench on 2480ffc took 916 s and printed the figures of the clean-clone CI run on 31c040b. With the weight-32 pump leg at half its weight (the cp_leg32_half_fins fault applied to a copy of 2480ffc), the same bench printed bw_min_mhz = 4.949, 5.066 and 6.098 MHz at tt, ss and ff in 1259, 1111 and 901 s, so bandwidth_low still fails at every corner.

The bench now takes about half its CPU time in wall time. On an idle machine the ngspice runs take about 1100 s of CPU at tt (the timed run on 3321820 above), and the model's long runs took 337 s in one process at ss on the shared machine, so the bench should need 11 to 12 minutes a corner with two workers. Under 8 minutes would need shorter runs too, such as the leg runs' 3 µs of settling before their first reading. That was not tried, because it changes a deck that the fits are stamped with.

The `loop` bench takes its band, pump code and closing level from the model's calibration, so the two benches agree. The closing level is whichever of the preset level and the preset level plus or minus the gain step counts nearest the target. The lock run (`benches/loop_lock.sp`) closes the loop as the logic closes it. The logic's sequence starts from the state the gain measurement leaves, settled by `benches/loop_preset.sp` with the pump code 0 and preset at the upper gain level. The logic's pins change 100 ps after a reference edge: the trimmed code and the closing level are applied 32 reference cycles before restart falls, pfd_en rises one cycle before it, and restart and preset fall together, with the gain level a cycle later, so the first edge the PFD compares is the one on which the divider restarts and fb's start phase is the divider's restart as built (about 0.8 to 0.9 ns late). The bench prints how far vbn, vbpr and vdump still are at closing from a preset run that held the code (unsettled_vbn_mv and the like). The run lasts the model's plan from the measured closing state: the cycles until the model's response stays within 12.5 ps, stretched by a fifth, plus the 20-cycle lock window, taken as the longest over the ring's phase when restart falls, which moves fb's first edge by a ring cycle and the plan at tt from 59 to 77 cycles. The bench prints planned_cycles, start_plan_cycles (the plan from the run's own measured start) and closed_cycles, and fails if the run is shorter than either plan or the model does not settle within 2000 cycles. Phase error is read at the PFD inputs, pairing fb and reference edges in order as the PFD does, the start frequency from ck0 while preset holds, and power from the IP's own supply while locked, with the spine stages and the logic's pin load on a separate bench supply.

At tt the lock run is always the whole transistor deck from preset. At ss and ff a plan longer than the closed cycles that the whole deck runs in 27 minutes of CPU takes the specification's two-run route, and at tt a run longer than that fails. The counts are 186, 163 and 131 closed cycles at tt, ss and ff after the 34 cycles before closing, from the CPU per cycle of the clean-clone CI run on 1ddeee1 (8.95, 9.96 and 8.26 s with the 4 ps limit) scaled by the CPU of the step limit that each corner runs with against the 4 ps limit (0.82 at tt, measured beside it, ss takes as many time steps a cycle with the new limit, 413 against 426, and ff's 3 ps took 1.18 times the Newton iterations a cycle of 4 ps in one ff run on 7d41e5a). At ff the new limit stalls on node ref at the first reference edge and the 4 ps limit 0.8 ns after closing, so the ff run starts at 3 ps and runs once (Design failures, Loop bench at ss and ff). The tt run of 171 closed cycles takes about 1510 of its 1620 s. A run whose time step stalls is repeated with each finer limit in turn, 4 ps and then 3 ps, and the bench prints the limit it started with as lock_step_limit_ps and how many repeats it needed as lock_fine_step. The settling run (`benches/settle_lock.sp`, `edeclk/settle.py`) keeps reference buffer, PFD, bias, pump and filter as transistors and replaces the ring and divider with a phase integrator on the corner's fitted tuning curve and a counter with the fitted divider delay, and runs the whole plan from the same start in the logic's order, from the lock run's own preset states. lock_error_ps and the start figures come from it. Its own comparison with the model is printed apart as settle_step_error_pct, because its ring and divider are the model's fits. Beside it, the whole transistor deck (`benches/lock_hold.sp`) starts in the model's lock (vctrl and lock point of the model run from the same closing state, printed as model_locked_vctrl_v and model_lock_point_ps beside the settling run's own) with a planted phase step of 250 ps and runs until the model's response to that step has settled to 12.5 ps, stretched by a fifth. step_error_pct compares it with the model's response to the same step, and the run must show exactly 8 ring cycles in every fb period and the step pulled back (the locked_ figures). power_mw comes from its last 20 cycles. Both runs take the lock run's step limit, a fiftieth of a ring period (6.25 ps at ss), with the same finer repeats, and solve with KLU (settle_step_limit_ps, settle_fine_step, locked_step_limit_ps and locked_fine_step). The bench prints which run each figure comes from, and `edeclk/datasheet.py` builds each lock row's Source cell at each corner from those lines. In the clean-clone CI run on 31c040b, ss took this route with 203 planned cycles and read 3.32 ps of lock error from the settling run (1491 s of CPU) and 3.21% of step error from the step run (1346 s).

At tt the lock run carries on past the reference edge on which the logic raises locked. That edge comes from the model's lock detector on the model's planned response, and it must be the same at every restart lag. The bench checks that the detector on the run's own fb edges gives the same edge (track_logic_edge_cycle). track_en rises 100 ps after the edge, and the run lasts at least 41 closed cycles past it. The bench prints the edge (track_edge_cycle), vtrack's move from the first whole cycle after the release to the end (track_vtrack_move_mv, after the reset switch's own kick, track_release_step_mv), whether every cycle's mean vtrack stepped the way vctrl's offset from vdd/2 asks, whether every fb period after the edge held exactly 8 ring cycles (track_counts_exact) and the greatest phase error after the edge (track_error_max_ps), and fails if vtrack moves the wrong way, a count is not exact, that error exceeds 25 ps or power was read before track_en rose. step_error_pct compares only the cycles before the edge. lock_error_ps and power_mw come from the last 20 cycles, with track_en high and the gain-step mirrors off, and the same run splits power by block through a 0 V sense source in each block's supply lead of a copy of the top level (power_ring_mw and the like), because ngspice probes the terminal currents of top-level instances only. The bench also prints the CPU time and time steps a reference cycle before closing and after it (loop_preset_cpu_per_cycle_s, loop_closed_cpu_per_cycle_s and the like).

At tt the whole deck from preset read 5.53 ps of lock error, 2.23% of step error over the 130 cycles before the edge, and 1.384 mW, of which the ring drew 0.683, the pump and filter 0.619, the phase buffers 0.054, the PFD 0.016, the divider 0.010, the tracking path 0.001 and the reference buffer 0.0003 mW. It started 868 ps late with the ring 3.27% fast and ran 171 closed cycles against a plan of 164 (163 from its own start). track_en rose on closed edge 130, the edge that the logic's detector also finds on the run's own fb, with vctrl 30.0 mV above vdd/2. vtrack then rose 0.105 mV over 38 cycles, rising in every one, after the reset switch's kick of −0.052 mV, every count stayed exact and the phase error stayed within 9.94 ps (the run of try (a) below, main of `edeclk/lock.py --corner tt_25C_0v70 --preset-cycles 32` on the code of 1bd1d9f with its fit and plan shared, schematic, 2811 s of CPU on a loaded machine). `doc/lock_transient.png` is that run.

The settling run with behavioural ring and divider, from the same closing state and started four preset cycles before closing on 1bd1d9f, read 9.08 ps over its 164 cycles with track_en low (1234 s of CPU, schematic around the behavioural ring and divider), 3.55 ps more than the whole deck. Over the same cycles 144 to 164 the whole deck's error averaged −5.50 ps and spread 0.2 ps, against −7.97 ps and 1.5 ps in the settling run, while both held vctrl at 0.3800 and 0.3798 V. The 2.5 ps between the two lock points is a static offset between the behavioural fb, a source with 20 ps edges, and the transistor divider, divbuf and logic-pin load at the PFD's input, likely where the PFD switches on each edge against the vdd/2 crossing that the error is read at (the model's own lock point is 0.01 ps). The rest is the settling run's slower tail, whose error averaged −16.5 ps against −14.3 ps over cycles 110 to 130. Its start was 831 ps against the deck's 868 ps, from the same closing vctrl of 0.3975 V.

The lock run was made cheaper rather than shorter, and the step limit is what was kept. Each try ran beside the run before it at tt on the same fit, plan and machine, which other jobs loaded to about 11 on 8 cores, so its CPU per cycle is about twice that of the CI runs and only the ratios carry over. The first two ran the main of `edeclk/lock.py` on the code of 1bd1d9f with `--preset-cycles 32`, the first also with `--step-limit-ps 4`, and shared one fit and plan. The third is `python3 -m edeclk.lock --corner tt_25C_0v70` on 1bd1d9f. The 4 ps run was stopped after its preset part to free a core. All are on the schematic.

| Run | Step limit (ps) | Cycles before closing | CPU a cycle before closing (s) | CPU a closed cycle (s) | Time steps a cycle, before / closed | lock_error_ps |
|---|---|---|---|---|---|---|
| the 4 ps limit | 4 | 34.08 | 20.6 | stopped before its end | 637 / not read | not read |
| (a) a fiftieth of a ring period | 6.05 | 34.08 | 16.9 | 16.0 | 427 / 426 | 5.53 |
| (a) and (b) four preset cycles | 6.05 | 6.08 | 15.7 | 28.1, stalled after 109 closed cycles | 430 / 426 | not read |

- (a) The step limit is a fiftieth of a ring period at the calibrated band's frequency, or at the start frequency where that is higher (3.307 GHz at tt, so 6.05 ps). Neither run stalled, so neither took the 3 ps repeat. The time steps fell by a third, but each took 5.1 Newton iterations against 4.2 with the 4 ps limit, so the CPU fell by 18%. Its closed part took 16.0 s a cycle, and the whole run of 34 + 171 cycles 2811 s, which scales to about 1220 s on the CI machine.
- (b) The whole deck's preset part costs as much a cycle as its closed part, while the preset deck runs the same 32 cycles without the ring in seconds, so the lock run was started from the preset deck's state four cycles before closing, plus two for the ring, which saves 28 of 205 cycles. Its start was the same apart from the ring's phase at restart, which the plan covers: closing vctrl 0.39750 against 0.39741 V, start 820 against 868 ps, 3.32% against 3.27% fast, and from cycle 80 on its error stayed within 0.6 ps on average of the run with the whole preset. But its closed part took 10.2 Newton iterations a step against 5.1, 28.1 s a cycle, and it stalled on node ref 109 closed cycles after closing (doc/failures.md). It was not kept, and `--preset-cycles` runs it for comparison.
- (c) Timing restart so that fb's first edge lands on the compared reference edge was studied in the model only, on the committed fits, from the model's own closing state over the 17 restart lags and with the lock point 15 ps either side for relock and the locked flag, without the tracking onset. It was not adopted. With restart as built (fb 0.69 to 1.09 ns late) the plans are 164, 203 and 104 closed cycles at tt, ss and ff, relock 2.645, 2.740 and 2.505 µs and the locked flag 2.652 µs at every corner. With fb on the edge (±0.16 ns over the ring's phase) the plans are 155, 218 and 100, relock 2.625, 2.772 and 2.495 µs, and with restart on the reference's falling edge (fb 0.17 to 0.56 ns early) 149, 223 and 96, and 2.612, 2.783 and 2.487 µs. The locked flag does not move, because its windows open on the first fb edge whatever its phase. The plans are set by the ring's frequency error at closing (3.3% fast at tt), not by the start phase, so ss runs longer, and a start within 160 ps would no longer meet the lock_typical row's start of at least 250 ps off.

At ss and ff the loop bench paid for runs that the route did not need. At ff the lock run stalled at the fiftieth and then at 4 ps after the whole preset, and ran through only at 3 ps. At ss the two runs of the two-run route held a 4 ps limit that the lock run no longer used, the settling run ran the lock run's two preset decks again, and the plan that sent ss to the route made 16 model runs of 2000 cycles more than the decision needed. Now ff starts at 3 ps, both runs at ss take the lock run's limit and solve with KLU, and the preset states and the route decision are shared. Each bench ran as `signoff sim signoff/edeclk.toml loop --corner NAME` on 7d41e5a and then on a8d8d4c, whose ss route is that of the branch's later commits (at ff on a8d8d4c as `python3 -m edeclk.lock --corner ff_n40C_0v735 --workers 1`, whose header and cells are the same). The runs followed one another on a machine that other jobs kept at a load of 6 to 9 on 8 cores, so the Newton iterations, which the load does not move, are given too. Each ngspice run's CPU comes from a timing wrapper around ngspice, except the ff characterisation on 7d41e5a, which comes from its run folders' file times, and the bench's from its own process, all on the schematic.

| CPU (s) | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| characterisation, 47 runs at ss and 42 at ff | 249 | 268 | about 245 | 247 |
| preset decks and ring run | 71 (6 runs) | 37 (4 runs) | 27 | 28 |
| the bench's own process (model runs, analysis) | 94 | 50 | about 47 | 37 |
| settling run | 865 | 524 | | |
| its Newton iterations | 406,837 | 276,617 | | |
| run started in lock | 778 | 481 | | |
| its Newton iterations | 241,644 | 170,057 | | |
| lock run stalled at the fiftieth, at 0.31 ns | | | 13.5 | |
| lock run stalled at 4 ps, at 86.0 ns | | | 419 | |
| lock run at 3 ps | | | 1626 | 1432 |
| its Newton iterations | | | 485,850 | 485,850 |
| whole bench | 2057 | 1362 | 2214 | 1745 |

The stalled and 3 ps lock runs at ff on 7d41e5a are timed by ngspice's own clock, which read 8% above the bench's CPU for the three together (loop_cpu_s 1895 s). Every figure at ff is the same as before except lock_step_limit_ps (3 against 5.898) and lock_fine_step (0 against 2), since the run is the 3 ps repeat of before. At ss the figures of the preset decks, the plan and the calibration are the same to the digit, and those of the two runs moved as below. The step limit moved the free-running ring's frequency in the run started in lock by 549 ppm, which the correction counts as drift over 80 cycles, so locked_correction_ps moved by 107 ps while the end offset stayed within 2.3 ps of before. step_error_pct rose by half a point and lock_error_ps fell by 0.09 ps, both far inside their limits of 20% and 25 ps.

| Figure at ss | before | after |
|---|---|---|
| lock_error_ps | 3.317 | 3.232 |
| start_error_ps | 845.8 | 846 |
| settle_step_error_pct | 1.793 | 1.731 |
| settle_lock_point_ps | -2.471 | -2.334 |
| step_error_pct | 3.205 | 3.721 |
| locked_free_freq_error_ppm | 200 | 748.6 |
| locked_start_offset_ps | -247.7 | -247.4 |
| locked_end_offset_ps | 3.616 | 1.384 |
| locked_correction_ps | 291.3 | 398.4 |
| locked_vctrl_step_mv | -2.278 | -2.314 |
| power_mw | 1.096 | 1.096 |
| unsettled_vbpr_mv | 0.86 | 0.859 |

Run side by side, the first 94 reference cycles of the ss settling run (60 after closing, the deck and start of the runs above) took 203 s of CPU on a8d8d4c against 327 s on 7d41e5a, with 109,735 Newton iterations against 161,256, and the run started in lock, to 31.5 cycles after its step, took 226 s against 348 s, with 80,695 Newton iterations against 114,556. Of the two changes, the step limit moved these figures. The run started in lock on a8d8d4c, repeated with Sparse in place of KLU, took 39,203 time points against 39,204 and 0.3% fewer Newton iterations, and its phase error stayed within 0.14 ps of the KLU run's at every closed edge, with the same end offset to 0.001 ps and the same power. Its free-running ring read 672 ppm against 749 ppm, so the step limit made most of the move in locked_free_freq_error_ppm. At tt the lock run from preset now solves with KLU too. The whole tt deck on KLU, from the start state of the loop bench at tt on 7d41e5a, read lock_error_ps 5.574 against 5.531, step_error_pct 2.326 against 2.229, the same power and tracking onset, and a start error of 996 against 868 ps, because the ring's phase at restart follows the solver's rounding (Design failures, Loop bench at ss and ff). The loop bench at ff on de6d3dd, with KLU in the lock run, read lock_error_ps 1.415 against 1.422, step_error_pct 3.982 against 4.068 and start_error_ps 837.1 against 801.9, with every other figure as on a8d8d4c, in 1748 s of CPU (lock run 1414 s, run after the others). Side by side, the first 44 reference cycles of the ff deck at 3 ps took 443 s on KLU against 451 s on Sparse, with the same time points and 2.5% more Newton iterations from KLU's own start, so KLU saves about a tenth at tt and 2% at ff.

The `pump` bench runs each of a seed's nine blocks (three levels, three codes) as its own transient from an operating point. A block starts from its DC state with the clocks low, the PFD enabled with both flip-flops cleared and the filter held at the level through 1 Ω, which is the state in which hundreds of reference cycles of settling ended before, because the replica's bias settles with a time constant of up to 50 cycles at ss. Every node starts near the nominal point of the same block, from which ngspice finds a seed's point in a few Newton iterations. The nominal points come from runs without mismatch, each found from the block's point with the PFD in reset and the nodes that clearing moves set to their cleared levels, since gmin stepping put the enabled PFD's reset loop at mid-rail. A start with UP or DN high, the PFD's reset asserted, or vbn or vbp more than 0.1 V from the nominal point fails the bench. The run holds that state for 100 ns with steps of up to 5 ns and prints the largest move of the bias, replica and dump nodes over it as settle_drift_mv, which shows a start that is not a steady state of the transient. Both clocks come from one source waveform through a reference buffer each, so fb reaches the PFD pins a buffer skew of about 1 ps from the reference. They rise once, on the measured edge, 1.2 ns after the hold is released, and stay high. A block whose time step stalls runs again with 1 ns steps, and the bench prints how many did as fine_step_runs. The net charge into the filter over the measured cycle is C1·Δv(zero) + C2·Δv(vctrl), and the UP and DN currents are the drain currents of the enabled legs' sources just before the next edge, read while the switches steer them to the dump node at the filter's voltage. A net DN charge is cancelled by lagging fb further at the UP current and a net UP charge by leading it at the DN current, so the static phase error is the skew less the charge over that current. The skew is the median over the seed's nine blocks. The last block at each level (the least code) runs on for an idle window of 8 cycles that reads the leakage into the filter. Each seed draws its own threshold offsets through its own `.option seed`, which takes the place of the corner header's, because ngspice keeps the first seed option it reads.

The bench measured three cycles a block before (fb 0, +30 and −30 ps behind the reference, and the zero of the net charge between them). Four seeds at each corner ran side by side with both benches (`python3 -m edeclk.pump --corner NAME --seeds 4`, schematic). The one-cycle bench used 57% of the CPU (250 against 441 s at ss, 289 against 498 s at tt, 315 against 563 s at ff), and its worst case moved from 9.28 to 9.34 ps at tt, 9.13 to 9.45 ps at ss and 10.53 to 10.43 ps at ff. Every case at codes 24 and 33 read within 0.33 ps of the three-cycle bench. At code 125 a cycle with fb 30 ps off delivered up to 15% more charge per ps than the DC current at ss, so those cases read up to 0.89 ps larger now. With fb 0 and ±6 ps the first two seeds give a worst case of 7.95, 8.49 and 8.01 ps at tt, ss and ff, 1.0 to 2.4 ps below both benches, because near zero phase the net charge per cycle rises about 30% faster per ps than the DC current, and slower further out. The bench therefore reads the worst cases large, and is kept because it needs no guess of where the zero lies. The bench also ran a warm-up cycle before each measured one and settled with steps of up to 1 ns. Without the warm-up and with 5 ns steps, seeds 1 to 4 read every case within 0.17 ps of the clean-clone CI run on 1ddeee1 at each corner (worst case 9.055 to 9.062 ps at tt, 8.341 to 8.344 ps at ss, 10.058 to 10.137 ps at ff), and at tt the four seeds took 162 s of CPU against 302 s for the old bench run beside them (`python3 -m edeclk.pump`'s seed runs, schematic).

Until this change each seed ran its nine blocks in one transient, and each block first settled with the PFD in reset for 240, 160 or 60 reference cycles from the state the block before left. On seed 1 at tt that run took 19,106 Newton iterations over 5,488 accepted time points. 31% of the points fell in the settling and 68% in the measured cycles with the enable, the clocks' fall and the block changes around them (ngspice's `rusage` on the seed's deck at 633acba, schematic). At ff the settling stalled on the reference buffer's inner node with 5 ns steps in 2 of the first 4 seeds (17 of 30 in the clean-clone CI run on 31c040b), and each such seed ran again with 1 ns steps, whose settling took half of the repeat's time points. A block now takes about 1,100 Newton iterations for both its operating point and its run, and 70% of its time points fall in the 300 ps after the measured edge, where the charge tolerance and the breakpoints hold the step short. That edge now sets the bench's CPU. Without the breakpoints a block took 7% fewer iterations and its static phase moved by 0.02 ps, so they were kept.

Both benches ran over the same 30 seeds with one worker each (`python3 -m edeclk.pump --corner NAME --workers 1` on 633acba and on 4db61b8, schematic) on a machine shared with other runs, so their CPU times are only roughly comparable. The former bench ran seeds 21 to 30 at ss, and seeds 5 to 30 at ff, through its own seed runs from the nominal state of its first run at that corner (the CPU of the ff seeds 5 to 30, 2449 s, is scaled to 30 seeds, and the clean-clone CI run on 31c040b took 2958 s there). Its figures at ff, gathered from those runs, give the 10.75 ps of the clean-clone CI run on 31c040b.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_phase_error_ps | 9.448 | 9.478 | 9.944 | 9.945 | 10.75 | 10.76 |
| worst_seed | 11 | 11 | 5 | 5 | 11 | 11 |
| least_code_phase_ps | -9.008 | -9.05 | -9.944 | -9.945 | -10.11 | -10.14 |
| least_code_worst_seed | 2 | 2 | 5 | 5 | 2 | 2 |
| unit_current_min_ua | 1.127 | 1.127 | 1.233 | 1.233 | 1.077 | 1.077 |
| unit_current_max_ua | 1.408 | 1.408 | 1.412 | 1.412 | 1.448 | 1.448 |
| low_bias_phase_ps | 3.807 | 3.825 | 6.799 | 6.771 | -3.651 | -3.708 |
| filter_leak_na | -18.13 | -18.13 | -20.94 | -20.95 | -20.12 | -20.12 |
| leak_phase_least_code_ps | 1.802 | 1.802 | 2.007 | 2.007 | 2.111 | 2.11 |
| settle_drift_mv | 0.03009 | 0.0175 | 0.4108 | 0.01162 | 0.01312 | 0.024 |
| seeds repeated with 1 ns steps | 1 | 0 | 0 | 0 | 17 | 0 |
| CPU (s) | 2184 | 1218 | 1841 | 973 | 2826 | 1369 |

Every case agrees within 0.11 ps of the former bench (0.070 ps at tt, 0.102 ps at ss and 0.107 ps at ff, 0.014 to 0.019 ps on average), inside the 0.17 ps that the former bench's 5 ns steps were held to, and every UP and DN current within 0.18%. At ss the former bench's settling still drifted by up to 0.41 mV over its last 100 ns, and seed 1 at 0.465 V and code 125 read its UP current 0.18% below the operating point's and its static phase 0.10 ps smaller. No block stalled, so fine_step_runs is 0 at every corner. The CPU fell to 56% at tt, 53% at ss and about 48% at ff of the former bench's, short of the third that was aimed at, because the measured edge that every block still runs costs about half of the former bench's iterations. Two of seed 1's blocks at tt took 1,067 and 1,113, about 9,800 for the seed against 19,106.

The `phases` bench measures the four quarter-cycle spacings of ck0, ck2, ck4 and ck6 on rising edges at the spine stage inputs, averaged over ten cycles, against a quarter of each seed's own mean period, with 200 time steps a cycle. It also prints the largest error of all eight 45° steps and the quarter-cycle error on falling edges, which carries the buffers' duty-cycle spread.

The `logic` bench's cases are listed in `doc/logic.md`. Each prints its failed checks by name, and a failing case stays in as a listed miss.

## Open items

`signoff/pending` lists what is not met, and CI prints it:

- drift_bandwidth_low. A loop calibrated at ff and -40 °C and heated to 125 °C at 0.665 V keeps lock with the tracking path on, but its bandwidth falls to 6.01 MHz, because the ring's control device runs in weak inversion and its gain per unit of current falls as 1/T while the pump's unit current rises 1.58 times at most. Three designs were tried, and the kept one (a 2 kΩ degeneration in the bias mirror) also brought drift_bandwidth_high inside its limit (13.36 MHz at ss). Holding the low row needs a pump unit current taken from a replica of the control device, or a tracking input that scales the ring's current rather than adding to it.
- The gain step's ratio to the pump. With the filter's own gain-step branch, the gain step over the pump's current a weight spreads 2.03% sigma at tt and 2.68% at ff over 30 seeds, with worst seeds over 4% off, against the bandwidth budget's ±3% share (`doc/pump.md`, gain step and Results over seeds, from `make pump-dc` on 4cc95b2, schematic, every ff seed run through with the stall repeat). A second attempt with four times the fins at four times the length in the branch and a larger unit copy narrowed it to 1.64 / 1.24 / 2.13% sigma at tt / ss / ff but moved vbn by about 2 mV at closing and was taken back. About half of the spread is the pump's own UP to DN match at code 125, so the third attempt needs both a larger copy kept off vbn and a tighter UP match.
- The late-start lock run. The loop bench's comparison option that starts the lock run four preset cycles before closing stalled at tt 109 closed cycles after closing with a fiftieth of a ring period, and its 4 ps repeat has not been run. The lock run itself keeps the whole preset and runs through.
- The out_of_reach records of drift_bandwidth_low. signoff reads each record in the locked limits as the name of a file, which its help does not say, and the lock gives them as sentences, so the clean-clone CI run on f94771b printed "there is no file first attempt, ..." under the row. The row stays open on `signoff/pending`, and a release cannot count it as out of reach until the records name files. The locked limits are not the project's to change.

A loop calibrated at ss and cooled to −40 °C at 0.735 V rails the tracking path low, and vctrl then settles a few millivolts below vdd/2. The drift rows judge the loop there and hold.

The release run (`signoff run signoff/edeclk.toml --release`, outside CI, in a clean clone with an empty HOME) on d89831c, 2026-12-25 18:02 to 18:49 UTC, after the clean-clone CI run on f94771b, ended SIGNOFF FAIL, held by drift_bandwidth_low alone. The row read 5.92 MHz at ff against 6.5 and is out of reach in the locked limits, but signoff could not count it so, because it found no file by the name of each out_of_reach record (Open items). The other 24 items of the specification passed at every corner, and the four faults were caught (bank6_left_out, the quadrature fault of that commit, at tt and ff). It took 2822 s, spec phase 2170 s and faults 652 s, while a pump study and the phases bench under trial faults shared the machine, so its time is not comparable with CI's. The pending list then also held gain-step-ratio, pump-dc-ff-stalls and out-of-reach-records, which a release may not carry, and the quadrature fault has changed since.

## Studies outside CI

| Command | Note | Source |
|---|---|---|
| `make phases-table` | `doc/phases.md`, `doc/phases_spacing.png`: the eight phases into the spine load at every ratio and corner | schematic |
| `make crossings` | `doc/crossings.md`: every block's shortest bench at ss and -40 °C, ff at 125 °C and 0.665 V, and each process with the opposite passive spread, each block's runs apart from the others' | schematic, loop rows from the model |
| `make wire-study` | `doc/wire_study.md`: every corner bench with the wire loads doubled | schematic and model |
| `make drift` | `doc/drift.md`: the blocks bench's drift cases on the committed fits at the three corners, and a ring run at ss with the tracking block driving vtrack | model with ring, pump and tracking path runs on the schematic |
| `python3 -m edeclk.wire_study --pump`, `python3 -m edeclk.crossings --seeds NAME`, `python3 -m edeclk.crossings --only NAME` then `--rows NAME` | the pump bench alone with the wire loads doubled, its 30 seeds at one crossing, or one crossing's runs again, each rewriting only its own rows of the note | schematic |
| `make pump-dc` | `doc/pump.md`: the pump's DC currents and bias over 30 seeds | schematic |
| `make leakage` | the pump bench at ff moved to 125 °C, for the filter's leakage (11.6 nA, 0.50 ps) | schematic |
| `make noise-plot` | `doc/phase_noise.png`, the jitter estimate by source at tt | model estimate |
| `make tuning-plot` | `doc/tuning_curves.png`, every band's tuning curve at three corners from the committed fits, with vtrack at the tracking path's reset level and a footer that names the fits' run | schematic |
| `make flow-layout` | `doc/logic_layout.png`, the routed logic | routed layout |
| `make lock` | `doc/lock_transient.png`, the loop bench at tt, whole transistor deck from preset | schematic against the model |
| `make model` | `build/model/lock_model_<corner>.png`, the model calibrated and locked on the committed fits at each corner, in about 10 s | model |

## Tools

The project needs `signoff`, the project's sign-off command, which judges every row of `signoff/edeclk.limits.toml` from the benches' figures. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, KLayout's Python module for the layout picture, and Python 3.11 with the packages in `requirements.txt` (cocotb among them), which the make targets install.

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests and `signoff run signoff/edeclk.toml` whole |
| `make lock` | Runs the loop bench at the typical corner outside signoff, one lock run of the whole transistor deck from preset, and writes `doc/lock_transient.png` (about 35 minutes) |
| `make model` | Calibrates and locks the model on the committed fits at the three corners and plots the phase error and vctrl, in seconds, for a first look |
| `make logic` | Runs the logic bench (synthesis, reset test and cocotb bench) outside signoff |
| `make fits` | Characterises the blocks at the three corners and writes the fits in `tests/cases/`, each stamped with a hash of `circuits/` and the decks it was made from; the logic bench, `make model`, `make drift` and the studies refuse a fit whose stamp no longer matches, naming this command |
| `make phases-table`, `make crossings`, `make wire-study`, `make drift`, `make pump-dc`, `make leakage`, `make noise-plot`, `make tuning-plot`, `make flow-layout` | The studies above |
| `make limits` | Copies the locked limits into `signoff/` |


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
