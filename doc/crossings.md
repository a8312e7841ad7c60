# Crossings

The design is signed off at three corners, each of which ties a process to one end of the supply, temperature and passive ranges. Here every block's shortest bench runs once at the crossings of those ranges that no corner holds: slow and cold, fast and hot at the low supply, and each process with the opposite spread of the ideal resistors and capacitors. Every run is nominal, with mismatch off, and every figure comes from the schematic. The loop rows come from the model fitted to each crossing's own block runs, as the blocks bench fits it at a corner, and are taken from those fits with the model as it stands when this note is written. The signed-off corners stand beside them for reference, with their figures from the committed fits in tests/cases and the benches outside the characterisation run again, so their CPU time covers those benches alone.

| Crossing | Process | vdd (V) | Temperature (C) | res_scale | cap_scale | Moved from | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss_n40C_0v665 | ss | 0.665 | -40 | 1.2 | 1.2 | ss_125C_0v665 | 886 |
| ss_n40C_0v735 | ss | 0.735 | -40 | 1.2 | 1.2 | ss_125C_0v665 | 894 |
| ff_125C_0v665 | ff | 0.665 | 125 | 0.8 | 0.8 | ff_n40C_0v735 | 883 |
| ss_125C_0v665_fast_passives | ss | 0.665 | 125 | 0.8 | 0.8 | ss_125C_0v665 | 808 |
| ff_n40C_0v735_slow_passives | ff | 0.735 | -40 | 1.2 | 1.2 | ff_n40C_0v735 | 983 |
| tt_25C_0v70 | tt | 0.7 | 25 | 1 | 1 | its own corner | 106 |
| ss_125C_0v665 | ss | 0.665 | 125 | 1.2 | 1.2 | its own corner | 115 |
| ff_n40C_0v735 | ff | 0.735 | -40 | 0.8 | 0.8 | its own corner | 107 |

## Benches

Each block ran these benches at each crossing:

- refbuf: `benches/refbuf_edges.sp` into the PFD and the logic's clock pin.
- pfd: `benches/pfd_transfer.sp` at 0 ps (in the characterisation) and with fb 10 ps early and 10 ps late.
- cp_bias: `benches/bias_start.sp` from a supply ramp, and `benches/cp_bias_op.sp` at its operating point.
- cp: `benches/cp_legs.sp` for each leg at vdd/2, and one nominal run of `benches/pump_static.sp` over the pump bench's three levels (0.2 V, vdd/2, vdd - 0.2 V) and its least, typical and greatest codes, which calibration on this crossing's fit chooses.
- lpf: `benches/lpf_preset.sp`.
- vco: `benches/vco_tune.sp` in every band at seven points over the control window, and `benches/vco_startup.sp` in bands 0 and 15 from a supply ramp and from the latched pattern.
- phase_buf: `benches/phases_quad.sp` with mismatch off at 3.2 GHz, in the band that calibration chooses at N = 8, tuned as the phases bench tunes it.
- div: `benches/div_ratio.sp` at N = 8 and 3.2 GHz, and at N = 4 and N = 8 clocked at band 0's frequency at the window top, the fastest the ring can run.
- loop model: the loop model fitted to those runs, for the bandwidth, phase margin and relock rows.

The pump bench's 30 mismatch seeds ran once more at ss_125C_0v665_fast_passives, at the pump bench's codes 24, 33 and 125, in a later run (`python3 -m edeclk.crossings --seeds ss_125C_0v665_fast_passives`) that made that crossing's two rows of 30 seeds. Its worst case is seed 21 at 0.465 V and code 125. Every other figure comes from the runs named above. Those runs were made on the shared-switch pump and the first PFD reset and were not repeated on the per-leg pump. The jitter and spur estimates and the quadrature's 30 seeds were not run at the crossings.

## Results

A check's basis is a row of the specification, the plan's band and start-up budget, or the block's own function where no row applies. A figure in bold misses its check. Figures without a limit are shown for the reader and are not judged.

| Block | Check | Limit | Basis | ss_n40C_0v665 | ss_n40C_0v735 | ff_125C_0v665 | ss_125C_0v665_fast_passives | ff_n40C_0v735_slow_passives | tt_25C_0v70 (corner) | ss_125C_0v665 (corner) | ff_n40C_0v735 (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| refbuf | reference rise time, 10 to 90% (ps) | ≤ 20 ps | function | 14.2 | 12.5 | 12 | 18.5 | 8.47 | 12.2 | 18.5 | 8.47 |
| refbuf | reference fall time, 90 to 10% (ps) | ≤ 20 ps | function | 15.9 | 14.3 | 12.9 | 19.1 | 9.74 | 13.3 | 19.1 | 9.74 |
| pfd | reset pulse at zero phase (ps) | shown | shown | 50 | 43 | 41.1 | 59.4 | 30.6 | 42 | 59.4 | 30.6 |
| pfd | net UP width per ps of phase over ±10 ps | 0.8 to 1.2 | function | 1.16 | 1.15 | 1.18 | 1.17 | 1.15 | 1.16 | 1.17 | 1.15 |
| cp_bias | start-up from a supply ramp (ns) | ≤ 2000 ns | logic's start-up wait | 71.8 | 60.7 | 34.1 | 48.3 | 20.6 | 46.7 | 67.1 | 26.1 |
| cp_bias | unit current after start-up (µA) | ≥ 0.5 µA | function | 0.828 | 0.847 | 1.77 | 1.54 | 0.701 | 1.22 | 1.16 | 1.21 |
| cp | UP current of the 1-unit leg (µA) | shown | shown | 0.828 | 0.848 | 2.18 | 1.81 | 0.702 | 1.23 | 1.45 | 1.21 |
| cp | largest UP to DN mismatch of a leg at vdd/2 (%) | shown | shown | 0.0583 | 0.0589 | 13 | 11.8 | 0.151 | 0.565 | 15.9 | 0.0926 |
| cp | nominal static phase over the window and codes (ps) | ≤ 25 ps | static_phase row, nominal part | 13.1 | 9.79 | 10.7 | 19.2 | 9.51 | 9.71 | 16 | 6.94 |
| cp | UP against DN at the N = 8 code, window bottom (%) | shown | shown | 0.122 | 0.677 | 6.24 | 2.98 | 2.35 | 1.6 | 5.3 | 1.02 |
| cp | UP against DN at the N = 8 code, window top (%) | shown | shown | -1.01 | -0.974 | -10.9 | -18.2 | -0.15 | -4.38 | -12.1 | -0.941 |
| cp | static phase over 30 mismatch seeds (ps) | ≤ 25 ps | static_phase row | not run | not run | not run | 8.83 | not run | not run | not run | not run |
| cp | unit current over 30 seeds, least (µA) | shown | shown | not run | not run | not run | 1.46 | not run | not run | not run | not run |
| cp | filter leakage, pump idle (nA) | shown | shown | -5.76 | -6.53 | -7.7 | -7.03 | -7.06 | -6.51 | -6.75 | -7.29 |
| lpf | preset settling to 1 mV (ns) | shown | shown | 239 | 236 | 140 | 150 | 219 | 197 | 257 | 120 |
| lpf | preset level above vdd/2 (mV) | shown | shown | -3.55 | -3.25 | -4.2 | -8.84 | -1.79 | -3.82 | -5.94 | -2.66 |
| lpf | gain step up (mV) | shown | shown | 41.2 | 42 | 60 | 54 | 34.2 | 51.4 | 58 | 40.6 |
| lpf | gain step down (mV) | shown | shown | -40.4 | -41.2 | -59 | -53.7 | -33.5 | -50.4 | -57.2 | -39.8 |
| vco | ring start-up failures (bands 0 and 15) | none | function | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| vco | slowest start to the first ck0 edge (ns) | shown | shown | 2.17 | 1.04 | 1.38 | 1.74 | 1.65 | not rerun | not rerun | not rerun |
| vco | band 0 counts to spare at N = 8 | ≥ 2 | plan | 7 | 14 | 12 | 2 | 27 | 14 | 3 | 26 |
| vco | band 15 counts to spare at N = 4 | ≥ 2 | plan | 23 | 20 | 11 | 19 | 12 | 17 | 23 | 4 |
| vco | band 0 at the preset level (GHz) | shown | shown | 3.91 | 4.7 | 4.41 | 3.48 | 5.9 | 4.6 | 3.51 | 5.89 |
| vco | band 15 at the preset level (GHz) | shown | shown | 0.487 | 0.621 | 1.06 | 0.66 | 1.02 | 0.798 | 0.472 | 1.41 |
| vco | least reach from vdd/2, bands that search can choose (%) | ≥ 27 % | plan | 34.4 | 37.4 | 27.1 | 29.6 | 37.2 | 34.6 | 29.6 | 36.5 |
| vco | least reach from vdd/2, every band (%) | shown | shown | 32.4 | 35.1 | 25.8 | 29.6 | 33.3 | 32.6 | 29.6 | 33.2 |
| vco | range, lowest frequency (GHz) | ≤ 1.6 GHz | range_low row | 0.32 | 0.388 | 0.744 | 0.463 | 0.635 | 0.52 | 0.328 | 0.883 |
| vco | range, highest frequency (GHz) | ≥ 3.2 GHz | range_high row | 5.71 | 6.61 | 5.6 | 4.62 | 7.91 | 6.21 | 4.62 | 7.9 |
| vco | least band overlap (%) | ≥ 10 % | band_overlap row | 69.9 | 72.4 | 68.9 | 68.2 | 75.2 | 72.8 | 64 | 78 |
| phase_buf | least ck0 swing, share of vdd | ≥ 0.9 | function | 1.06 | 1.04 | 1.03 | 1.02 | 1.04 | not rerun | not rerun | not rerun |
| phase_buf | nominal quadrature error at 3.2 GHz (ps) | ≤ 6 ps | quadrature row, nominal part | 0.038 | 0.0494 | 0.0281 | 0.0498 | 0.0245 | 0.0269 | 0.0731 | 0.0192 |
| div | ratio 8 at 3.2 GHz | 7.99 to 8.01 | function | 8 | 8 | 8 | 8 | 8 | not rerun | not rerun | not rerun |
| div | count error at N = 4, band 0 window top | ≤ 0.01 | function | 3.92e-05 | 6.46e-06 | 1.84e-05 | 2.39e-05 | 6.54e-06 | 4.2e-06 | 3.38e-05 | 4.95e-08 |
| div | count error at N = 8, band 0 window top | ≤ 0.01 | function | 3.57e-05 | 5.26e-05 | 2.49e-05 | 4.46e-05 | 1.86e-05 | 4.57e-05 | 2.49e-05 | 4.73e-05 |
| loop model | calibration cases that fail | none | function | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop model | least bandwidth (MHz) | ≥ 6.5 MHz | bandwidth_low row | 8.49 | 8.71 | 9.38 | 8.78 | 8.75 | 8.96 | 8.93 | 9.15 |
| loop model | greatest bandwidth (MHz) | ≤ 14 MHz | bandwidth_high row | 10.2 | 9.68 | 10.4 | 9.72 | 9.97 | 9.78 | 9.73 | 10.3 |
| loop model | least phase margin (deg) | ≥ 55 deg | phase_margin row | 63.3 | 63.9 | 61.9 | 61.3 | 63.7 | 64.6 | 63.8 | 61.8 |
| loop model | relock from N = 6 to N = 8 (µs) | ≤ 3 µs | relock row | 2.87 | 2.79 | 2.6 | 2.61 | 2.87 | 2.59 | 2.72 | 2.51 |
| loop model | relock, open-loop sequence before closing (µs) | shown | shown | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 | 2.44 |
| loop model | ring frequency error at the closing level, N = 8 (%) | shown | shown | 6.59 | -3.8 | 2.55 | 8.78 | 4.23 | -4.62 | -7.25 | -2.93 |
| loop model | slow closed-loop pole at N = 8 (ns) | shown | shown | 102 | 100 | 30.3 | 33.9 | 101 | 61.2 | 100 | 31.6 |

Judged checks passed: 23 of 23 at ss_n40C_0v665, 23 of 23 at ss_n40C_0v735, 23 of 23 at ff_125C_0v665, 24 of 24 at ss_125C_0v665_fast_passives, 23 of 23 at ff_n40C_0v735_slow_passives.

These pass within 10% of their limit:

- loop model relock_us at ss_n40C_0v665 (2.868 against ≤ 3 µs)
- loop model relock_us at ss_n40C_0v735 (2.792 against ≤ 3 µs)
- pfd pfd_gain at ff_125C_0v665 (1.175 against 0.8 to 1.2)
- vco least_reach_searchable_pct at ff_125C_0v665 (27.11 against ≥ 27 %)
- refbuf ref_rise_ps at ss_125C_0v665_fast_passives (18.54 against ≤ 20 ps)
- refbuf ref_fall_ps at ss_125C_0v665_fast_passives (19.1 against ≤ 20 ps)
- pfd pfd_gain at ss_125C_0v665_fast_passives (1.173 against 0.8 to 1.2)
- vco band0_spare_counts at ss_125C_0v665_fast_passives (2 against ≥ 2)
- vco least_reach_searchable_pct at ss_125C_0v665_fast_passives (29.62 against ≥ 27 %)
- loop model relock_us at ff_n40C_0v735_slow_passives (2.868 against ≤ 3 µs)

## Misses

Every check passes at every crossing.

Generated by `python3 -m edeclk.crossings --out doc/crossings.md --collect`, which `make crossings` runs after every crossing's and corner's runs. Each crossing's runs sit in a folder of its own name under the run folder (--dir, build/crossings by default), with the fitted blocks in fit.json and the figures in result.json.
