# Drift after lock

A calibrated loop keeps its band and pump code while the supply and temperature drift. With the loop locked, track_en is high and the tracking path integrates vctrl against vdd/2 onto vtrack, which drives a second starving device in every ring stage. The tracking path therefore holds vctrl at vdd/2 plus its own offset, and vtrack takes up the drift of the ring.

We calibrate the model on each corner's committed fit at ratios 4 and 8 and move the supply to 0.665 V and 0.735 V and the temperature to -40 C and 125 C, one at a time and together, which gives every condition other than the corner's own. At each condition:

- The tracking path's offset and usable vtrack range come from benches/track_dc.sp at that condition. An end of the range is where the output's current at 30 mV of drive falls to half its value at vdd/2.
- The ring (benches/vco_tune.sp) runs in the held band with vctrl at the held level, and a secant search over vtrack finds the locked frequency within 0.1%. Where no vtrack inside the usable range reaches it, vtrack rails at that end and the search moves vctrl inside the control window (0.2 V to vdd - 0.2 V). A case that neither can hold is unlocked.
- KVCO is the slope between two ring runs 20 mV either side of the lock point's vctrl.
- The held code's UP and DN currents come from the pump's operating point at vdd/2 (benches/cp_held.sp). When one side finds no operating point, the run is repeated with its nodes set to the levels of the side that did.
- The unity-gain frequency and phase margin come from the model with that KVCO, the mean of UP and DN, and the corner's filter, PFD gain and delays. The tracking path's own pole and zero are not in this model.

The blocks bench runs the same cases on the fit that it has just made and prints drift_unlocked, drift_bw_min_mhz, drift_bw_max_mhz and drift_pm_min_deg.

## Results

| Calibrated at | N | Band | Code | Moved to | vtrack before (V) | vtrack after (V) | Usable vtrack (V) | In reach | vctrl after (V) | KVCO before, after (GHz/V) | UP, DN before (uA) | UP, DN after (uA) | fc before, after (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 7 | 48 | -40 C, 0.700 V | 0.350 | 0.343 | 0.035 to 0.653 | yes | 0.352 | 3.19, 3.97 | 58.3, 58.3 | 46.9, 46.9 | 9.96, 9.94 | 64.6 |
| tt_25C_0v70 | 8 | 2 | 50 | -40 C, 0.700 V | 0.350 | 0.353 | 0.035 to 0.653 | yes | 0.352 | 6.17, 7.42 | 60.7, 60.7 | 48.8, 48.8 | 10.05, 9.70 | 64.6 |
| tt_25C_0v70 | 4 | 7 | 48 | 125 C, 0.700 V | 0.350 | 0.372 | 0.097 to 0.615 | yes | 0.343 | 3.19, 2.24 | 58.3, 58.3 | 71.4, 71.4 | 9.96, 8.64 | 64.8 |
| tt_25C_0v70 | 8 | 2 | 50 | 125 C, 0.700 V | 0.350 | 0.403 | 0.097 to 0.615 | yes | 0.343 | 6.17, 3.93 | 60.7, 60.7 | 74.4, 74.4 | 10.05, 7.94 | 64.8 |
| tt_25C_0v70 | 4 | 7 | 48 | 25 C, 0.665 V | 0.350 | 0.380 | 0.046 to 0.601 | yes | 0.335 | 3.19, 2.82 | 58.3, 58.3 | 57.2, 57.2 | 9.96, 8.70 | 64.8 |
| tt_25C_0v70 | 8 | 2 | 50 | 25 C, 0.665 V | 0.350 | 0.393 | 0.046 to 0.601 | yes | 0.335 | 6.17, 5.28 | 60.7, 60.7 | 59.6, 59.6 | 10.05, 8.50 | 64.9 |
| tt_25C_0v70 | 4 | 7 | 48 | 25 C, 0.735 V | 0.350 | 0.331 | 0.048 to 0.667 | yes | 0.370 | 3.19, 3.40 | 58.3, 58.3 | 59.0, 59.0 | 9.96, 10.67 | 64.2 |
| tt_25C_0v70 | 8 | 2 | 50 | 25 C, 0.735 V | 0.350 | 0.351 | 0.048 to 0.667 | yes | 0.370 | 6.17, 6.19 | 60.7, 60.7 | 61.5, 61.5 | 10.05, 10.16 | 64.5 |
| tt_25C_0v70 | 4 | 7 | 48 | -40 C, 0.665 V | 0.350 | 0.366 | 0.034 to 0.619 | yes | 0.334 | 3.19, 3.60 | 58.3, 58.3 | 46.3, 46.3 | 9.96, 8.98 | 64.8 |
| tt_25C_0v70 | 8 | 2 | 50 | -40 C, 0.665 V | 0.350 | 0.373 | 0.034 to 0.619 | yes | 0.334 | 6.17, 6.87 | 60.7, 60.7 | 48.2, 48.2 | 10.05, 8.92 | 64.8 |
| tt_25C_0v70 | 4 | 7 | 48 | -40 C, 0.735 V | 0.350 | 0.318 | 0.036 to 0.686 | yes | 0.370 | 3.19, 4.27 | 58.3, 58.3 | 47.4, 47.4 | 9.96, 10.75 | 64.2 |
| tt_25C_0v70 | 8 | 2 | 50 | -40 C, 0.735 V | 0.350 | 0.332 | 0.036 to 0.686 | yes | 0.370 | 6.17, 7.83 | 60.7, 60.7 | 49.3, 49.3 | 10.05, 10.31 | 64.4 |
| tt_25C_0v70 | 4 | 7 | 48 | 125 C, 0.665 V | 0.350 | 0.402 | 0.098 to 0.584 | yes | 0.324 | 3.19, 1.96 | 58.3, 58.3 | 67.3, 67.4 | 9.96, 7.24 | 64.6 |
| tt_25C_0v70 | 8 | 2 | 50 | 125 C, 0.665 V | 0.350 | 0.430 | 0.098 to 0.584 | yes | 0.324 | 6.17, 3.48 | 60.7, 60.7 | 70.1, 70.2 | 10.05, 6.72 | 64.2 |
| tt_25C_0v70 | 4 | 7 | 48 | 125 C, 0.735 V | 0.350 | 0.345 | 0.097 to 0.646 | yes | 0.362 | 3.19, 2.46 | 58.3, 58.3 | 74.6, 74.6 | 9.96, 9.82 | 64.6 |
| tt_25C_0v70 | 8 | 2 | 50 | 125 C, 0.735 V | 0.350 | 0.379 | 0.097 to 0.646 | yes | 0.362 | 6.17, 4.28 | 60.7, 60.7 | 77.7, 77.7 | 10.05, 8.96 | 64.8 |
| ss_125C_0v665 | 4 | 3 | 42 | -40 C, 0.665 V | 0.333 | 0.311 | 0.034 to 0.619 | yes | 0.334 | 2.90, 5.36 | 48.5, 48.5 | 34.7, 34.7 | 8.99, 12.01 | 61.1 |
| ss_125C_0v665 | 8 | 0 | 44 | -40 C, 0.665 V | 0.333 | 0.286 | 0.034 to 0.619 | yes | 0.334 | 5.44, 11.25 | 50.8, 50.8 | 36.4, 36.4 | 8.76, 13.09 | 59.7 |
| ss_125C_0v665 | 4 | 3 | 42 | 125 C, 0.735 V | 0.333 | 0.244 | 0.102 to 0.648 | yes | 0.360 | 2.90, 3.93 | 48.5, 48.5 | 54.5, 54.5 | 8.99, 13.64 | 58.9 |
| ss_125C_0v665 | 8 | 0 | 44 | 125 C, 0.735 V | 0.333 | 0.238 | 0.102 to 0.648 | yes | 0.360 | 5.44, 7.61 | 50.8, 50.8 | 57.1, 57.1 | 8.76, 13.81 | 58.7 |
| ss_125C_0v665 | 4 | 3 | 42 | -40 C, 0.735 V | 0.333 | 0.234 | 0.037 to 0.685 | yes | 0.370 | 2.90, 6.16 | 48.5, 48.5 | 35.5, 35.5 | 8.99, 13.90 | 58.6 |
| ss_125C_0v665 | 8 | 0 | 44 | -40 C, 0.735 V | 0.333 | 0.037 | 0.037 to 0.685 | no, vctrl moves | 0.364 | 5.44, 12.34 | 50.8, 50.8 | 37.2, 37.2 | 8.76, 14.51 | 57.7 |
| ff_n40C_0v735 | 4 | 12 | 60 | 125 C, 0.735 V | 0.367 | 0.430 | 0.091 to 0.643 | yes | 0.364 | 3.19, 1.65 | 72.3, 72.3 | 115.8, 115.8 | 9.79, 8.27 | 61.0 |
| ff_n40C_0v735 | 8 | 4 | 58 | 125 C, 0.735 V | 0.367 | 0.406 | 0.091 to 0.643 | yes | 0.364 | 6.61, 3.60 | 69.9, 69.8 | 112.0, 112.0 | 9.76, 8.69 | 61.4 |
| ff_n40C_0v735 | 4 | 12 | 60 | -40 C, 0.665 V | 0.367 | 0.411 | 0.034 to 0.620 | yes | 0.335 | 3.19, 2.66 | 72.3, 72.3 | 70.6, 70.6 | 9.79, 8.15 | 60.8 |
| ff_n40C_0v735 | 8 | 4 | 58 | -40 C, 0.665 V | 0.367 | 0.382 | 0.034 to 0.620 | yes | 0.335 | 6.61, 6.10 | 69.9, 69.8 | 68.3, 68.3 | 9.76, 8.94 | 61.6 |
| ff_n40C_0v735 | 4 | 12 | 60 | 125 C, 0.665 V | 0.367 | 0.527 | 0.092 to 0.581 | yes | 0.327 | 3.19, 1.16 | 72.3, 72.3 | 105.5, 105.6 | 9.79, 5.67 | 55.9 |
| ff_n40C_0v735 | 8 | 4 | 58 | 125 C, 0.665 V | 0.367 | 0.470 | 0.092 to 0.581 | yes | 0.327 | 6.61, 2.83 | 69.9, 69.8 | 102.0, 102.1 | 9.76, 6.49 | 58.1 |

| Calibrated at | Cases | Unlocked | Least fc (MHz) | Greatest fc (MHz) | Least phase margin (deg) | CPU (s) |
|---|---|---|---|---|---|---|
| tt_25C_0v70 | 16 | 0 | 6.72 | 10.75 | 64.19 | 338 |
| ss_125C_0v665 | 6 | 0 | 12.01 | 14.51 | 57.75 | 129 |
| ff_n40C_0v735 | 6 | 0 | 5.67 | 8.94 | 55.91 | 146 |

Before is the loop as calibration leaves it at the corner, with vtrack at its reset level of vdd/2, vctrl at the calibrated lock point and the pump at the corner's vdd/2 (model on the fit). After is the moved loop with the tracking path settled, and KVCO after is the slope at its lock point.

## Ring and tracking path together

At ss_125C_0v665 and ratio 8, moved to -40 C and 0.735 V, benches/drift_track.sp runs the ring in band 0 with the tracking path's own block driving vtrack, track_en high, its capacitor started at the predicted 0.0366 V and vctrl held at the predicted 0.3641 V. The ring gives 3.2009 GHz against 3.2 GHz (+0.03%, limit ±1%), and vtrack moves 0.14 uV over the two timed periods. At this point no usable vtrack holds vctrl at its level, so vtrack sits at the end of its range and vctrl takes up the rest of the drift.

Generated by `make drift` (python3 -m edeclk.blocks --drift doc/drift.md) on de6656f from the fits in tests/cases. The table comes from the model with ring, pump and tracking path runs on the schematic, and the check point from the schematic alone.
