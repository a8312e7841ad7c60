# Phases into the clock spine

Each of ck0 to ck7 drives one clock-spine stage, an inverter of 8 n-fins and 8 p-fins with 40 fF of spine wire. The bench holds the ring and its bank, the eight phase buffers, divbuf and its seven dummies, and the divider at the ratio, whose fb drives a copy of the PFD's input inverter and the logic's pin. The runs are nominal, with no mismatch. The band is the one the logic's band search picks on the corner's committed fit, and vctrl comes from a bench source, tuned by a secant of at most 4 runs with a 1.5625 ps step limit to within 0.5% of N x 400 MHz. The figures come from one more run at that vctrl with a 0.5 ps step limit. Every figure is from the schematic.

## Frequency, spacing and edges

| Corner | N | Target GHz | f GHz | Error % | Band | vctrl V | Runs | Duty worst % | Step worst ps | Step worst deg | Position worst ps | Position worst deg | Falling step worst ps | Rise ps | Fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 1.6 | 1.5998 | -0.02 | 7 | 0.3495 | 1 | 51.76 | -0.05 | -0.03 | -0.03 | -0.02 | +0.02 | 4.8 | 4.4 |
| tt_25C_0v70 | 5 | 2.0 | 2.0000 | +0.00 | 5 | 0.3519 | 1 | 51.71 | -0.05 | -0.04 | -0.04 | -0.03 | +0.02 | 4.7 | 4.0 |
| tt_25C_0v70 | 6 | 2.4 | 2.4017 | +0.07 | 3 | 0.3231 | 1 | 52.43 | -0.07 | -0.06 | -0.05 | -0.04 | -0.04 | 4.6 | 3.8 |
| tt_25C_0v70 | 7 | 2.8 | 2.8033 | +0.12 | 2 | 0.3196 | 1 | 52.58 | -0.07 | -0.07 | -0.05 | -0.05 | -0.05 | 4.5 | 3.6 |
| tt_25C_0v70 | 8 | 3.2 | 3.2043 | +0.13 | 2 | 0.3621 | 1 | 51.45 | -0.06 | -0.07 | -0.04 | -0.04 | -0.03 | 4.5 | 3.3 |
| ss_125C_0v665 | 4 | 1.6 | 1.6019 | +0.12 | 3 | 0.3033 | 1 | 51.74 | +0.17 | +0.10 | -0.16 | -0.09 | -0.15 | 7.3 | 6.2 |
| ss_125C_0v665 | 5 | 2.0 | 2.0027 | +0.14 | 2 | 0.3111 | 1 | 51.64 | +0.17 | +0.12 | -0.15 | -0.11 | -0.14 | 7.1 | 5.6 |
| ss_125C_0v665 | 6 | 2.4 | 2.4066 | +0.28 | 1 | 0.2918 | 1 | 52.33 | -0.21 | -0.18 | -0.18 | -0.16 | -0.18 | 6.9 | 5.2 |
| ss_125C_0v665 | 7 | 2.8 | 2.8064 | +0.23 | 1 | 0.3430 | 1 | 50.90 | -0.15 | -0.15 | -0.13 | -0.13 | -0.10 | 6.9 | 4.7 |
| ss_125C_0v665 | 8 | 3.2 | 3.2133 | +0.42 | 0 | 0.2949 | 1 | 52.53 | -0.17 | -0.20 | -0.14 | -0.16 | -0.19 | 6.7 | 4.6 |
| ff_n40C_0v735 | 4 | 1.6 | 1.5987 | -0.08 | 12 | 0.3586 | 1 | 52.60 | -0.02 | -0.01 | +0.02 | +0.01 | -0.01 | 3.3 | 3.4 |
| ff_n40C_0v735 | 5 | 2.0 | 1.9986 | -0.07 | 8 | 0.3544 | 1 | 52.69 | -0.03 | -0.02 | +0.02 | +0.01 | -0.01 | 3.2 | 3.1 |
| ff_n40C_0v735 | 6 | 2.4 | 2.4005 | +0.02 | 7 | 0.3406 | 1 | 52.98 | -0.03 | -0.03 | +0.02 | +0.01 | -0.01 | 3.2 | 2.9 |
| ff_n40C_0v735 | 7 | 2.8 | 2.7988 | -0.04 | 6 | 0.3619 | 1 | 52.49 | -0.03 | -0.03 | +0.02 | +0.02 | -0.01 | 3.1 | 2.7 |
| ff_n40C_0v735 | 8 | 3.2 | 3.2022 | +0.07 | 5 | 0.3751 | 1 | 52.16 | -0.03 | -0.03 | +0.02 | +0.02 | -0.01 | 3.1 | 2.5 |

- Crossings at vdd/2 and edges from 20 to 80% of vdd, all at the spine-stage inputs, over 12 ring cycles after 2.5 ns or 4 cycles, whichever is longer, of settling from the latched start.
- A step is the delay from ck k to ck k+1 (ck7 to ck0 for the last) less an eighth of the period. A position is ck k's delay after ck0 less k eighths. Positive means the later phase lags. The worst of the eight is given with its sign. Falling steps are the same from the falling crossings.
- Runs counts the tuning runs. Rise and fall are the slowest phase's mean edge.
- The band search ends away from the band whose vdd/2 frequency on the fit lies nearest the target in tt_25C_0v70 at N = 6 (band 3, nearest 4), tt_25C_0v70 at N = 7 (band 2, nearest 3), ff_n40C_0v735 at N = 5 (band 8, nearest 9).
- Duty worst is the phase whose high time lies furthest from half the period. Over every measured row the duty cycle at the spine input lies between 50.8 and 53.0%.

## Duty cycle by phase, %

| Corner | N | ck0 | ck1 | ck2 | ck3 | ck4 | ck5 | ck6 | ck7 |
|---|---|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 51.75 | 51.76 | 51.75 | 51.76 | 51.75 | 51.76 | 51.75 | 51.76 |
| tt_25C_0v70 | 5 | 51.70 | 51.70 | 51.69 | 51.70 | 51.69 | 51.71 | 51.70 | 51.71 |
| tt_25C_0v70 | 6 | 52.41 | 52.43 | 52.41 | 52.42 | 52.41 | 52.43 | 52.41 | 52.43 |
| tt_25C_0v70 | 7 | 52.55 | 52.57 | 52.55 | 52.57 | 52.55 | 52.58 | 52.55 | 52.57 |
| tt_25C_0v70 | 8 | 51.43 | 51.45 | 51.43 | 51.44 | 51.43 | 51.45 | 51.43 | 51.45 |
| ss_125C_0v665 | 4 | 51.70 | 51.74 | 51.70 | 51.74 | 51.70 | 51.74 | 51.69 | 51.74 |
| ss_125C_0v665 | 5 | 51.59 | 51.63 | 51.58 | 51.63 | 51.58 | 51.64 | 51.58 | 51.63 |
| ss_125C_0v665 | 6 | 52.26 | 52.33 | 52.25 | 52.32 | 52.24 | 52.33 | 52.25 | 52.33 |
| ss_125C_0v665 | 7 | 50.85 | 50.90 | 50.84 | 50.90 | 50.84 | 50.90 | 50.84 | 50.90 |
| ss_125C_0v665 | 8 | 52.44 | 52.53 | 52.43 | 52.52 | 52.42 | 52.53 | 52.43 | 52.53 |
| ff_n40C_0v735 | 4 | 52.60 | 52.60 | 52.60 | 52.60 | 52.60 | 52.60 | 52.60 | 52.60 |
| ff_n40C_0v735 | 5 | 52.68 | 52.68 | 52.68 | 52.68 | 52.68 | 52.69 | 52.68 | 52.68 |
| ff_n40C_0v735 | 6 | 52.98 | 52.98 | 52.98 | 52.98 | 52.98 | 52.98 | 52.98 | 52.98 |
| ff_n40C_0v735 | 7 | 52.49 | 52.49 | 52.48 | 52.48 | 52.48 | 52.49 | 52.48 | 52.49 |
| ff_n40C_0v735 | 8 | 52.15 | 52.15 | 52.15 | 52.15 | 52.15 | 52.16 | 52.15 | 52.16 |

## Power, mW

| Corner | N | Ring and bank | Phase buffers | divbuf and divider | Code | Rest | Total |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 4 | 0.637 | 0.028 | 0.005 | 31 | 0.523 | 1.194 |
| tt_25C_0v70 | 5 | 0.648 | 0.034 | 0.007 | 31 | 0.523 | 1.212 |
| tt_25C_0v70 | 6 | 0.594 | 0.041 | 0.008 | 28 | 0.521 | 1.163 |
| tt_25C_0v70 | 7 | 0.589 | 0.047 | 0.009 | 28 | 0.521 | 1.166 |
| tt_25C_0v70 | 8 | 0.677 | 0.054 | 0.010 | 33 | 0.525 | 1.265 |
| ss_125C_0v665 | 4 | 0.375 | 0.024 | 0.005 | 27 | 0.488 | 0.892 |
| ss_125C_0v665 | 5 | 0.386 | 0.029 | 0.006 | 28 | 0.489 | 0.910 |
| ss_125C_0v665 | 6 | 0.361 | 0.034 | 0.007 | 26 | 0.455 | 0.856 |
| ss_125C_0v665 | 7 | 0.423 | 0.039 | 0.008 | 31 | 0.491 | 0.961 |
| ss_125C_0v665 | 8 | 0.354 | 0.044 | 0.009 | 28 | 0.456 | 0.863 |
| ff_n40C_0v735 | 4 | 1.023 | 0.036 | 0.006 | 38 | 0.581 | 1.646 |
| ff_n40C_0v735 | 5 | 1.017 | 0.045 | 0.008 | 38 | 0.581 | 1.651 |
| ff_n40C_0v735 | 6 | 0.980 | 0.053 | 0.009 | 37 | 0.544 | 1.587 |
| ff_n40C_0v735 | 7 | 1.056 | 0.062 | 0.010 | 39 | 0.582 | 1.710 |
| ff_n40C_0v735 | 8 | 1.104 | 0.071 | 0.011 | 42 | 0.585 | 1.772 |

- Ring and bank, phase buffers, and divbuf with its dummies and the divider each have their own supply in the bench, averaged over the last whole fb cycle, which is also checked to hold N ring cycles.
- Rest is the reference buffer, PFD, bias, pump and filter in lock at the same corner, from their own run (benches/phases_rest.sp). It starts from the loop's preset state at the pump code that calibration sets on the fit, with fb meeting the reference at the PFD, and is averaged over the last 8 of 80 reference cycles once it has settled. vctrl there sits at the closing preset level rather than at the tuned vctrl above.
- The spine stages and the loads on fb draw from the bench's own supply and are not counted. Neither is the logic.
- For comparison, the loop bench gave 1.27 mW for the whole IP in lock at tt at 3.2 GHz, with band 2 and code 33 (CI run on commit d4d6adb).

## Runs

This note is generated by edeclk/phases_table.py with `python3 -m edeclk.phases_table --dir /work/runs/lead/ptable --out doc/phases.md --plot doc/phases_spacing.png --workers 6`, from the schematic runs in /work/runs/lead/ptable. Do not edit it by hand.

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
