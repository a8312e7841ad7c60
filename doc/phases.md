# Phases into the clock spine

Each of ck0 to ck7 drives one clock-spine stage, an inverter of 8 n-fins and 8 p-fins with 40 fF of spine wire. The bench holds the ring and its bank, the eight phase buffers, divbuf and its seven dummies, and the divider at the ratio, whose fb drives a copy of the PFD's input inverter and the logic's pin. The runs are nominal, with no mismatch. The band is the one the logic's band search picks on the corner's committed fit, and vctrl comes from a bench source, tuned by a secant of at most 4 runs with a 1.5625 ps step limit to within 0.5% of N x 400 MHz. The figures come from one more run at that vctrl with a 0.5 ps step limit. Every figure is from the schematic.

## Frequency, spacing and edges

| Corner | N | Target GHz | f GHz | Error % | Band | vctrl V | Runs | Duty worst % | Step worst ps | Step worst deg | Position worst ps | Position worst deg | Falling step worst ps | Rise ps | Fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 1.6 | 1.5999 | +0.00 | 7 | 0.3495 | 1 | 59.68 | -0.05 | -0.03 | +0.03 | +0.02 | -0.05 | 3.6 | 4.8 |
| tt_25C_0v70 | 5 | 2.0 | 2.0002 | +0.01 | 5 | 0.3519 | 1 | 60.08 | -0.06 | -0.04 | +0.03 | +0.02 | -0.06 | 3.4 | 4.4 |
| tt_25C_0v70 | 6 | 2.4 | 2.4017 | +0.07 | 3 | 0.3231 | 1 | 61.40 | -0.07 | -0.06 | -0.04 | -0.03 | -0.07 | 3.2 | 4.3 |
| tt_25C_0v70 | 7 | 2.8 | 2.8026 | +0.09 | 2 | 0.3196 | 1 | 61.98 | -0.07 | -0.07 | -0.04 | -0.04 | -0.07 | 3.1 | 4.1 |
| tt_25C_0v70 | 8 | 3.2 | 3.2030 | +0.09 | 2 | 0.3621 | 1 | 61.05 | -0.06 | -0.07 | -0.03 | -0.03 | -0.06 | 3.1 | 3.9 |
| ss_125C_0v665 | 4 | 1.6 | 1.6016 | +0.10 | 3 | 0.3033 | 1 | 60.87 | +0.19 | +0.11 | -0.16 | -0.09 | +0.16 | 5.2 | 7.0 |
| ss_125C_0v665 | 5 | 2.0 | 2.0018 | +0.09 | 2 | 0.3111 | 1 | 61.24 | +0.18 | +0.13 | -0.15 | -0.11 | +0.16 | 4.9 | 6.5 |
| ss_125C_0v665 | 6 | 2.4 | 2.4045 | +0.19 | 1 | 0.2918 | 1 | 62.48 | -0.22 | -0.19 | -0.18 | -0.16 | -0.21 | 4.7 | 6.2 |
| ss_125C_0v665 | 7 | 2.8 | 2.8033 | +0.12 | 1 | 0.3430 | 1 | 61.31 | -0.13 | -0.13 | -0.10 | -0.11 | +0.13 | 4.6 | 5.8 |
| ss_125C_0v665 | 8 | 3.2 | 3.2080 | +0.25 | 0 | 0.2949 | 1 | 63.35 | -0.16 | -0.19 | -0.13 | -0.15 | -0.21 | 4.5 | 5.6 |
| ff_n40C_0v735 | 4 | 1.6 | 1.5989 | -0.07 | 12 | 0.3586 | 1 | 59.81 | -0.02 | -0.01 | +0.02 | +0.01 | -0.03 | 2.6 | 3.6 |
| ff_n40C_0v735 | 5 | 2.0 | 1.9989 | -0.06 | 8 | 0.3544 | 1 | 60.29 | -0.03 | -0.02 | +0.02 | +0.02 | -0.03 | 2.4 | 3.3 |
| ff_n40C_0v735 | 6 | 2.4 | 2.4007 | +0.03 | 7 | 0.3406 | 1 | 61.04 | -0.03 | -0.03 | +0.03 | +0.02 | -0.04 | 2.3 | 3.1 |
| ff_n40C_0v735 | 7 | 2.8 | 2.7986 | -0.05 | 6 | 0.3619 | 1 | 60.78 | -0.03 | -0.03 | +0.03 | +0.03 | -0.03 | 2.3 | 2.9 |
| ff_n40C_0v735 | 8 | 3.2 | 3.2016 | +0.05 | 5 | 0.3751 | 1 | 60.72 | -0.03 | -0.03 | +0.02 | +0.03 | -0.03 | 2.2 | 2.8 |

- Crossings at vdd/2 and edges from 20 to 80% of vdd, all at the spine-stage inputs, over 12 ring cycles after 2.5 ns or 4 cycles, whichever is longer, of settling from the latched start.
- A step is the delay from ck k to ck k+1 (ck7 to ck0 for the last) less an eighth of the period. A position is ck k's delay after ck0 less k eighths. Positive means the later phase lags. The worst of the eight is given with its sign. Falling steps are the same from the falling crossings.
- Runs counts the tuning runs. Rise and fall are the slowest phase's mean edge.
- The band search ends away from the band whose vdd/2 frequency on the fit lies nearest the target in tt_25C_0v70 at N = 6 (band 3, nearest 4), tt_25C_0v70 at N = 7 (band 2, nearest 3), ff_n40C_0v735 at N = 5 (band 8, nearest 9).
- Duty worst is the phase whose high time lies furthest from half the period. Over every measured row the duty cycle at the spine input lies between 59.7 and 63.3%.

## Duty cycle by phase, %

| Corner | N | ck0 | ck1 | ck2 | ck3 | ck4 | ck5 | ck6 | ck7 |
|---|---|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 59.67 | 59.67 | 59.67 | 59.67 | 59.67 | 59.68 | 59.67 | 59.68 |
| tt_25C_0v70 | 5 | 60.06 | 60.07 | 60.06 | 60.07 | 60.06 | 60.08 | 60.07 | 60.08 |
| tt_25C_0v70 | 6 | 61.38 | 61.40 | 61.38 | 61.40 | 61.38 | 61.40 | 61.38 | 61.40 |
| tt_25C_0v70 | 7 | 61.95 | 61.98 | 61.96 | 61.98 | 61.95 | 61.98 | 61.96 | 61.98 |
| tt_25C_0v70 | 8 | 61.02 | 61.04 | 61.02 | 61.04 | 61.02 | 61.05 | 61.03 | 61.04 |
| ss_125C_0v665 | 4 | 60.82 | 60.87 | 60.82 | 60.86 | 60.82 | 60.87 | 60.82 | 60.87 |
| ss_125C_0v665 | 5 | 61.18 | 61.24 | 61.19 | 61.24 | 61.19 | 61.24 | 61.19 | 61.24 |
| ss_125C_0v665 | 6 | 62.40 | 62.48 | 62.40 | 62.47 | 62.39 | 62.48 | 62.40 | 62.47 |
| ss_125C_0v665 | 7 | 61.24 | 61.30 | 61.25 | 61.30 | 61.24 | 61.31 | 61.25 | 61.30 |
| ss_125C_0v665 | 8 | 63.25 | 63.35 | 63.25 | 63.34 | 63.25 | 63.34 | 63.25 | 63.35 |
| ff_n40C_0v735 | 4 | 59.81 | 59.81 | 59.81 | 59.81 | 59.81 | 59.81 | 59.81 | 59.81 |
| ff_n40C_0v735 | 5 | 60.29 | 60.29 | 60.29 | 60.29 | 60.29 | 60.29 | 60.29 | 60.29 |
| ff_n40C_0v735 | 6 | 61.03 | 61.04 | 61.03 | 61.04 | 61.03 | 61.04 | 61.03 | 61.04 |
| ff_n40C_0v735 | 7 | 60.77 | 60.77 | 60.77 | 60.77 | 60.76 | 60.78 | 60.77 | 60.77 |
| ff_n40C_0v735 | 8 | 60.71 | 60.72 | 60.71 | 60.71 | 60.71 | 60.72 | 60.71 | 60.72 |

## Power, mW

| Corner | N | Ring and bank | Phase buffers | divbuf and divider | Code | Rest | Total |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 0.638 | 0.028 | 0.005 | 31 | 0.523 | 1.194 |
| tt_25C_0v70 | 5 | 0.648 | 0.034 | 0.007 | 31 | 0.523 | 1.212 |
| tt_25C_0v70 | 6 | 0.594 | 0.041 | 0.008 | 28 | 0.521 | 1.164 |
| tt_25C_0v70 | 7 | 0.589 | 0.048 | 0.009 | 28 | 0.521 | 1.166 |
| tt_25C_0v70 | 8 | 0.677 | 0.054 | 0.010 | 33 | 0.525 | 1.266 |
| ss_125C_0v665 | 4 | 0.375 | 0.024 | 0.005 | 27 | 0.488 | 0.892 |
| ss_125C_0v665 | 5 | 0.386 | 0.029 | 0.006 | 28 | 0.489 | 0.910 |
| ss_125C_0v665 | 6 | 0.361 | 0.034 | 0.007 | 26 | 0.455 | 0.856 |
| ss_125C_0v665 | 7 | 0.423 | 0.039 | 0.008 | 31 | 0.491 | 0.961 |
| ss_125C_0v665 | 8 | 0.354 | 0.044 | 0.009 | 28 | 0.456 | 0.863 |
| ff_n40C_0v735 | 4 | 1.023 | 0.036 | 0.006 | 38 | 0.581 | 1.647 |
| ff_n40C_0v735 | 5 | 1.018 | 0.044 | 0.008 | 38 | 0.581 | 1.652 |
| ff_n40C_0v735 | 6 | 0.981 | 0.053 | 0.009 | 37 | 0.544 | 1.587 |
| ff_n40C_0v735 | 7 | 1.056 | 0.062 | 0.010 | 39 | 0.582 | 1.711 |
| ff_n40C_0v735 | 8 | 1.105 | 0.071 | 0.011 | 42 | 0.585 | 1.773 |

- Ring and bank, phase buffers, and divbuf with its dummies and the divider each have their own supply in the bench, averaged over the last whole fb cycle, which is also checked to hold N ring cycles.
- Rest is the reference buffer, PFD, bias, pump and filter in lock at the same corner, from their own run (benches/phases_rest.sp). It starts from the loop's preset state at the pump code that calibration sets on the fit, with fb meeting the reference at the PFD, and is averaged over the last 8 of 80 reference cycles once it has settled. vctrl there sits at the closing preset level rather than at the tuned vctrl above.
- The spine stages and the loads on fb draw from the bench's own supply and are not counted. Neither is the logic.
- For comparison, the loop bench gave 1.27 mW for the whole IP in lock at tt at 3.2 GHz, with band 2 and code 33 (CI run on commit d4d6adb).

## Runs

This note is generated by edeclk/phases_table.py with `python3 -m edeclk.phases_table --dir /work/runs/phtable/final --out doc/phases.md --plot doc/phases_spacing.png`, from the schematic runs in /work/runs/phtable/final. Do not edit it by hand.

| Corner | N | Ring run | Rest run |
|---|---|---|---|
| tt_25C_0v70 | 4 | tt_25C_0v70/ratio4/edges | tt_25C_0v70/rest_code31_level+0/rest |
| tt_25C_0v70 | 5 | tt_25C_0v70/ratio5/edges | tt_25C_0v70/rest_code31_level+0/rest |
| tt_25C_0v70 | 6 | tt_25C_0v70/ratio6/edges | tt_25C_0v70/rest_code28_level+0/rest |
| tt_25C_0v70 | 7 | tt_25C_0v70/ratio7/edges | tt_25C_0v70/rest_code28_level+0/rest |
| tt_25C_0v70 | 8 | tt_25C_0v70/ratio8/edges | tt_25C_0v70/rest_code33_level+0/rest |
| ss_125C_0v665 | 4 | ss_125C_0v665/ratio4/edges | ss_125C_0v665/rest_code27_level+0/rest |
| ss_125C_0v665 | 5 | ss_125C_0v665/ratio5/edges | ss_125C_0v665/rest_code28_level+0/rest |
| ss_125C_0v665 | 6 | ss_125C_0v665/ratio6/edges | ss_125C_0v665/rest_code26_level-1/rest |
| ss_125C_0v665 | 7 | ss_125C_0v665/ratio7/edges | ss_125C_0v665/rest_code31_level+0/rest |
| ss_125C_0v665 | 8 | ss_125C_0v665/ratio8/edges | ss_125C_0v665/rest_code28_level-1/rest |
| ff_n40C_0v735 | 4 | ff_n40C_0v735/ratio4/edges | ff_n40C_0v735/rest_code38_level+0/rest |
| ff_n40C_0v735 | 5 | ff_n40C_0v735/ratio5/edges | ff_n40C_0v735/rest_code38_level+0/rest |
| ff_n40C_0v735 | 6 | ff_n40C_0v735/ratio6/edges | ff_n40C_0v735/rest_code37_level-1/rest |
| ff_n40C_0v735 | 7 | ff_n40C_0v735/ratio7/edges | ff_n40C_0v735/rest_code39_level+0/rest |
| ff_n40C_0v735 | 8 | ff_n40C_0v735/ratio8/edges | ff_n40C_0v735/rest_code42_level+0/rest |
