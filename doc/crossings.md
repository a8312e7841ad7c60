# Crossings

The design is signed off at three corners, each of which ties a process to one end of the supply, temperature and passive ranges. Here every block's shortest bench runs once at the crossings of those ranges that no corner holds: slow and cold, fast and hot at the low supply, and each process with the opposite spread of the ideal resistors and capacitors. Every run is nominal, with mismatch off, and every figure comes from the schematic. The loop rows come from the model fitted to each crossing's own block runs, as the blocks bench fits it at a corner, and are taken from those fits with the model as it stands when this note is written. The signed-off corners stand beside them for reference, with their figures from the committed fits in tests/cases and the benches outside the characterisation run again, so their CPU time covers those benches alone.

The PFD's reset delay is starved from the pump's bias, whose current rises with temperature and falls as the bias resistor grows. The PFD alone therefore also runs at typical process and 0.7 V at -40 C with the slow passive spread and at 125 C with the fast one, and at fast process, 125 C and 0.735 V with its own passives, which are the fast extreme. Each takes the spread that moves the overlap further the way the temperature does. The typical cases hold the supply at its nominal 0.7 V.

The runs at ss_n40C_0v665 and ss_n40C_0v735 were made again on the circuits of commit 27596b6 (`python3 -m edeclk.crossings --only ss_n40C_0v665 --only ss_n40C_0v735` on 90692d5), and every other run on those of commit be36b7c.

The committed fits of tt_25C_0v70 and ss_125C_0v665 predate these circuits, because the reset overlap they hold differs from the PFD's own run (41.98 against 30.92 ps at tt_25C_0v70 and 59.45 against 35.59 ps at ss_125C_0v665). The corner columns' rows that come from those fits (the legs, filter, ring and loop model) are therefore stale and are shown only as they stand. A fit holds no record of the circuits it came from, so an overlap that agrees does not show that a fit is current.

| Crossing | Process | vdd (V) | Temperature (C) | res_scale | cap_scale | Moved from | Runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_0v665 | ss | 0.665 | -40 | 1.2 | 1.2 | ss_125C_0v665 | every block | 3627 |
| ss_n40C_0v735 | ss | 0.735 | -40 | 1.2 | 1.2 | ss_125C_0v665 | every block | 3070 |
| ff_125C_0v665 | ff | 0.665 | 125 | 0.8 | 0.8 | ff_n40C_0v735 | every block | 564 |
| ss_125C_0v665_fast_passives | ss | 0.665 | 125 | 0.8 | 0.8 | ss_125C_0v665 | every block | 571 |
| ff_n40C_0v735_slow_passives | ff | 0.735 | -40 | 1.2 | 1.2 | ff_n40C_0v735 | every block | 579 |
| tt_n40C_0v70_slow_passives | tt | 0.7 | -40 | 1.2 | 1.2 | tt_25C_0v70 | PFD only | 37 |
| tt_125C_0v70_fast_passives | tt | 0.7 | 125 | 0.8 | 0.8 | tt_25C_0v70 | PFD only | 38 |
| ff_125C_0v735 | ff | 0.735 | 125 | 0.8 | 0.8 | ff_n40C_0v735 | PFD only | 37 |
| tt_25C_0v70 | tt | 0.7 | 25 | 1 | 1 | its own corner | benches outside the characterisation | 128 |
| ss_125C_0v665 | ss | 0.665 | 125 | 1.2 | 1.2 | its own corner | benches outside the characterisation | 133 |
| ff_n40C_0v735 | ff | 0.735 | -40 | 0.8 | 0.8 | its own corner | benches outside the characterisation | 135 |

## Benches

Each block ran these benches at each crossing:

- refbuf: `benches/refbuf_edges.sp` into the PFD and the logic's clock pin.
- pfd: `benches/pfd_transfer.sp` at 0 ps and with fb 10 ps early and 10 ps late.
- cp_bias: `benches/bias_start.sp` from a supply ramp, and `benches/cp_bias_op.sp` at its operating point.
- cp: `benches/cp_legs.sp` for each leg at vdd/2 and at both ends of the control window, and one nominal run of `benches/pump_static.sp` over the pump bench's three levels (0.2 V, vdd/2, vdd - 0.2 V) and its codes 24, 33 and 125.
- lpf: `benches/lpf_preset.sp`.
- vco: `benches/vco_tune.sp` in every band at seven points over the control window, and `benches/vco_startup.sp` in bands 0 and 15 from a supply ramp and from the latched pattern.
- phase_buf: `benches/phases_quad.sp` with mismatch off at 3.2 GHz, in the band that calibration chooses at N = 8, tuned as the phases bench tunes it.
- div: `benches/div_ratio.sp` at N = 8 and 3.2 GHz, and at N = 4 and N = 8 clocked at band 0's frequency at the window top, the fastest the ring can run.
- loop model: the loop model fitted to those runs, for the bandwidth, phase margin and relock rows.

Each run stands apart from the others. A tuning run whose operating point fails is run once more with vctrl and vtrack set ahead of the operating point, and a leg, preset, bias or start-up run whose time step stalls once more with a finer step, so the circuits and decks stay as they are.

The pump bench's 30 mismatch seeds ran at ss_n40C_0v665, ff_125C_0v665, ss_125C_0v665_fast_passives and ff_n40C_0v735_slow_passives, at the pump bench's codes 24, 33 and 125, in separate runs (`python3 -m edeclk.crossings --seeds ss_n40C_0v665`, `python3 -m edeclk.crossings --seeds ff_125C_0v665`, `python3 -m edeclk.crossings --seeds ss_125C_0v665_fast_passives`, `python3 -m edeclk.crossings --seeds ff_n40C_0v735_slow_passives`) that made those crossings' two rows of 30 seeds. The worst cases are seed 11 at 0.3325 V and code 33 at ss_n40C_0v665, seed 7 at 0.2 V and code 24 at ff_125C_0v665, seed 21 at 0.465 V and code 125 at ss_125C_0v665_fast_passives and seed 11 at 0.3675 V and code 33 at ff_n40C_0v735_slow_passives. They were not run at ss_n40C_0v735. The jitter and spur estimates, the quadrature's 30 seeds, the lock and loop benches and the doubled wire loads were not run at the crossings, and at the PFD-only conditions nothing but the PFD ran.

## Results

A check's basis is a row of the specification, the plan's band, start-up and PFD budgets, or the block's own function where no row applies. A figure in bold misses its check. Figures without a limit are shown for the reader and are not judged.

| Block | Check | Limit | Basis | ss_n40C_0v665 | ss_n40C_0v735 | ff_125C_0v665 | ss_125C_0v665_fast_passives | ff_n40C_0v735_slow_passives | tt_25C_0v70 (corner) | ss_125C_0v665 (corner) | ff_n40C_0v735 (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| refbuf | reference rise time, 10 to 90% (ps) | ≤ 20 ps | function | 14.2 | 12.5 | 12 | 18.5 | 8.47 | 12.2 | 18.5 | 8.47 |
| refbuf | reference fall time, 90 to 10% (ps) | ≤ 20 ps | function | 15.9 | 14.3 | 12.9 | 19.1 | 9.74 | 13.3 | 19.1 | 9.74 |
| cp_bias | start-up from a supply ramp (ns) | ≤ 2000 ns | logic's start-up wait | 68.8 | 57.7 | 34.1 | 48.3 | 20.6 | 46.7 | 67.1 | 26.1 |
| cp_bias | unit current after start-up (µA) | ≥ 0.5 µA | function | 0.84 | 0.864 | 1.77 | 1.54 | 0.701 | 1.22 | 1.16 | 1.21 |
| cp | UP current of the 1-unit leg (µA) | shown | shown | 0.839 | 0.863 | 1.76 | 1.53 | 0.7 | 1.23 | 1.45 | 1.21 |
| cp | largest UP to DN mismatch of a leg at vdd/2 (%) | shown | shown | 0.0142 | 0.00638 | 0.0897 | 0.296 | 0.0294 | 0.565 | 15.9 | 0.0926 |
| cp | nominal static phase over the window and codes (ps) | ≤ 25 ps | static_phase row, nominal part | 1.47 | 4.82 | 3.73 | 4.24 | 5.71 | 3.22 | 4.92 | 3.39 |
| cp | UP against DN at the N = 8 code, window bottom (%) | shown | shown | -0.0132 | 0.00549 | -0.288 | -0.814 | 0.0338 | -0.0304 | -0.42 | 0.0167 |
| cp | UP against DN at the N = 8 code, window top (%) | shown | shown | -0.0422 | 0.00269 | -0.656 | -2.14 | 0.0493 | -0.0974 | -0.908 | 0.027 |
| cp | static phase over 30 mismatch seeds (ps) | ≤ 25 ps | static_phase row | 11.7 | not run | 8.06 | 10.2 | 18.9 | not run | not run | not run |
| cp | unit current over 30 seeds, least (µA) | shown | shown | 0.733 | not run | 1.66 | 1.47 | 0.599 | not run | not run | not run |
| cp | filter leakage, pump idle (nA) | shown | shown | -16.2 | -18.8 | -18.6 | -17.1 | -19 | -17.4 | -17.1 | -19.1 |
| lpf | preset settling to 1 mV (ns) | shown | shown | 92.9 | 97.6 | 140 | 151 | 219 | 197 | 257 | 120 |
| lpf | preset level above vdd/2 (mV) | shown | shown | -3.55 | -3.25 | -4.2 | -8.84 | -1.79 | -3.82 | -5.94 | -2.66 |
| lpf | gain step up (mV) | shown | shown | 41.5 | 43 | 61.1 | 56.3 | 34.1 | 51.4 | 58 | 40.6 |
| lpf | gain step down (mV) | shown | shown | -41.7 | -43.9 | -59 | -53.7 | -33.5 | -50.4 | -57.2 | -39.8 |
| vco | ring start-up failures (bands 0 and 15) | none | function | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vco | slowest start to the first ck0 edge (ns) | shown | shown | 2.37 | 1.11 | 1.41 | 1.78 | 1.68 | not rerun | not rerun | not rerun |
| vco | band 0 counts to spare at N = 8 | ≥ 2 | plan | 4 | 13 | 12 | 2 | 27 | 14 | 3 | 26 |
| vco | band 15 counts to spare at N = 4 | ≥ 2 | plan | 23 | 20 | 11 | 19 | 12 | 17 | 23 | 4 |
| vco | band 0 at the preset level (GHz) | shown | shown | 3.67 | 4.56 | 4.41 | 3.49 | 5.92 | 4.6 | 3.51 | 5.89 |
| vco | band 15 at the preset level (GHz) | shown | shown | 0.458 | 0.602 | 1.06 | 0.66 | 1.02 | 0.798 | 0.472 | 1.41 |
| vco | least reach from vdd/2, bands that search can choose (%) | ≥ 18 % | plan | 22 | 23.9 | 27.1 | 29.7 | 37.2 | 34.6 | 29.6 | 36.5 |
| vco | least reach from vdd/2, every band (%) | shown | shown | 22 | 22.3 | 25.9 | 29.7 | 33.3 | 32.6 | 29.6 | 33.2 |
| vco | range, lowest frequency (GHz) | ≤ 1.6 GHz | range_low row | 0.352 | 0.46 | 0.744 | 0.463 | 0.634 | 0.52 | 0.328 | 0.883 |
| vco | range, highest frequency (GHz) | ≥ 3.2 GHz | range_high row | 5.01 | 5.96 | 5.61 | 4.63 | 7.92 | 6.21 | 4.62 | 7.9 |
| vco | least band overlap (%) | ≥ 10 % | band_overlap row | 53.3 | 54.1 | 68.9 | 68.2 | 75.2 | 72.8 | 64 | 78 |
| phase_buf | least ck0 swing, share of vdd | ≥ 0.9 | function | 1.08 | 1.05 | 1.04 | 1.03 | 1.05 | not rerun | not rerun | not rerun |
| phase_buf | nominal quadrature error at 3.2 GHz (ps) | ≤ 6 ps | quadrature row, nominal part | 0.0744 | 0.0347 | 0.0191 | 0.049 | 0.0149 | 0.0184 | 0.0677 | 0.0126 |
| div | ratio 8 at 3.2 GHz | 7.99 to 8.01 | function | 8 | 8 | 8 | 8 | 8 | not rerun | not rerun | not rerun |
| div | count error at N = 4, band 0 window top | ≤ 0.01 | function | 5.2e-06 | 1.22e-05 | 9.52e-06 | 3.01e-05 | 5.55e-06 | 4.2e-06 | 3.38e-05 | 4.95e-08 |
| div | count error at N = 8, band 0 window top | ≤ 0.01 | function | 4.04e-05 | 3.51e-05 | 4.15e-05 | 3.24e-05 | 5.23e-05 | 4.57e-05 | 2.49e-05 | 4.73e-05 |
| loop model | calibration cases that fail | none | function | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop model | least bandwidth (MHz) | ≥ 6.5 MHz | bandwidth_low row | 6.97 | 7.29 | 9.15 | 8.73 | 8.72 | 8.96 | 8.93 | 9.15 |
| loop model | greatest bandwidth (MHz) | ≤ 14 MHz | bandwidth_high row | 10.8 | 9.93 | 10.2 | 9.66 | 10 | 9.78 | 9.73 | 10.3 |
| loop model | least phase margin (deg) | ≥ 55 deg | phase_margin row | 62.7 | 63.7 | 61.7 | 61.3 | 63.7 | 64.6 | 63.8 | 61.8 |
| loop model | relock from N = 6 to N = 8 (µs) | ≤ 3 µs | relock row | 2.8 | 2.64 | 2.62 | 2.62 | 2.96 | 2.65 | 2.8 | 2.59 |
| loop model | relock, open-loop sequence before closing (µs) | shown | shown | 2.32 | 2.32 | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 |
| loop model | ring frequency error at the closing level, N = 8 (%) | shown | shown | 2.92 | -2.21 | 2.62 | 8.96 | 4.24 | -4.62 | -7.25 | -2.93 |
| loop model | slow closed-loop pole at N = 8 (ns) | shown | shown | 92 | 98.9 | 31.5 | 34.3 | 101 | 61.2 | 100 | 31.6 |

Judged checks passed: 23 of 23 at ss_n40C_0v665, 22 of 22 at ss_n40C_0v735, 23 of 23 at ff_125C_0v665, 23 of 23 at ss_125C_0v665_fast_passives, 23 of 23 at ff_n40C_0v735_slow_passives.

These pass within 10% of their limit:

- loop model bw_min_mhz at ss_n40C_0v665 (6.967 against ≥ 6.5 MHz)
- loop model relock_us at ss_n40C_0v665 (2.797 against ≤ 3 µs)
- pfd pfd_overlap_ps at ff_125C_0v665 (26.51 against 25 to 45 ps)
- refbuf ref_rise_ps at ss_125C_0v665_fast_passives (18.54 against ≤ 20 ps)
- refbuf ref_fall_ps at ss_125C_0v665_fast_passives (19.1 against ≤ 20 ps)
- vco band0_spare_counts at ss_125C_0v665_fast_passives (2 against ≥ 2)
- loop model relock_us at ff_n40C_0v735_slow_passives (2.96 against ≤ 3 µs)
- pfd pfd_overlap_ps at ff_n40C_0v735_slow_passives (44.85 against 25 to 45 ps)
- pfd pfd_gain at ff_n40C_0v735_slow_passives (1 against 1 to 1.2)
- pfd pfd_gain at tt_n40C_0v70_slow_passives (1.016 against 1 to 1.2)
- pfd pfd_overlap_ps at ff_125C_0v735 (25.3 against 25 to 45 ps)

## PFD

The PFD's transfer runs at every crossing, at the PFD-only conditions (tt_n40C_0v70_slow_passives, tt_125C_0v70_fast_passives, ff_125C_0v735) and at the corners. The shorter pulse is the time UP and DN are both on, and at zero phase it is the reset overlap that multiplies every UP to DN mismatch. The plan's PFD budget sets these limits at every crossing, and the corners are shown beside them:

- reset overlap at zero phase: 25 to 45 ps
- net UP width per ps of phase over ±10 ps: 1 to 1.2
- least pulse swing, share of vdd: ≥ 90 %
- largest UP to DN rise skew: ≤ 5 ps

| Condition | vdd (V) | Temperature (C) | res_scale | cap_scale | reset overlap at zero phase (ps) | shorter pulse, fb 10 ps early (ps) | shorter pulse, fb 10 ps late (ps) | net UP width, fb 10 ps early (ps) | net UP width, fb 10 ps late (ps) | net UP width per ps of phase over ±10 ps | least pulse swing, share of vdd (%) | largest UP to DN rise skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_0v665 | 0.665 | -40 | 1.2 | 1.2 | 37.05 | 35.9 | 35.9 | -10.48 | 10.48 | 1.05 | 101.9 | 0.02 |
| ss_n40C_0v735 | 0.735 | -40 | 1.2 | 1.2 | 36.69 | 35.79 | 35.79 | -10.31 | 10.31 | 1.03 | 101.7 | 0.03 |
| ff_125C_0v665 | 0.665 | 125 | 0.8 | 0.8 | 26.51 | 25.07 | 25.07 | -11.17 | 11.17 | 1.12 | 100.8 | 0.03 |
| ss_125C_0v665_fast_passives | 0.665 | 125 | 0.8 | 0.8 | 33.26 | 31.22 | 31.22 | -11.38 | 11.38 | 1.14 | 100.7 | 0.04 |
| ff_n40C_0v735_slow_passives | 0.735 | -40 | 1.2 | 1.2 | 44.85 | 44.27 | 44.27 | -10 | 10 | 1 | 101.8 | 0.04 |
| tt_n40C_0v70_slow_passives | 0.7 | -40 | 1.2 | 1.2 | 39.16 | 38.38 | 38.38 | -10.16 | 10.16 | 1.02 | 101.8 | 0.01 |
| tt_125C_0v70_fast_passives | 0.7 | 125 | 0.8 | 0.8 | 27.87 | 26.23 | 26.23 | -11.29 | 11.29 | 1.13 | 100.6 | 0.04 |
| ff_125C_0v735 | 0.735 | 125 | 0.8 | 0.8 | 25.3 | 24.01 | 24.01 | -11.06 | 11.06 | 1.11 | 100.7 | 0.03 |
| tt_25C_0v70 (corner) | 0.7 | 25 | 1 | 1 | 30.92 | 29.76 | 29.76 | -10.66 | 10.66 | 1.07 | 101.5 | 0.03 |
| ss_125C_0v665 (corner) | 0.665 | 125 | 1.2 | 1.2 | 35.59 | 33.61 | 33.61 | -11.15 | 11.15 | 1.11 | 100.9 | 0.05 |
| ff_n40C_0v735 (corner) | 0.735 | -40 | 0.8 | 0.8 | 31.2 | 30.62 | 30.62 | -10.23 | 10.23 | 1.02 | 101.8 | 0.04 |

PFD checks passed: 4 of 4 at ss_n40C_0v665, 4 of 4 at ss_n40C_0v735, 4 of 4 at ff_125C_0v665, 4 of 4 at ss_125C_0v665_fast_passives, 4 of 4 at ff_n40C_0v735_slow_passives, 4 of 4 at tt_n40C_0v70_slow_passives, 4 of 4 at tt_125C_0v70_fast_passives, 4 of 4 at ff_125C_0v735.

## Misses

Every check passes at every crossing.

Generated by `python3 -m edeclk.crossings --out doc/crossings.md --collect`, which `make crossings` runs after every crossing's and corner's runs. Each crossing's runs sit in a folder of its own name under the run folder (--dir, build/crossings by default), with the fitted blocks in fit.json and the figures in result.json.
