# Jitter and reference spur

The loop's jitter at 3.2 GHz and its reference spur are estimates from simulated sensitivities and device noise.
ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here is a measured
random jitter. We take the ring's impulse sensitivity function (ISF) from charge kicks in one transient, the
device noise from .noise at bias points along the ring's cycle and at the pump's lock point, and shape each
source by the model's loop response at ratio 8. The blocks bench prints the figures at every corner
(edeclk/noise.py, called from the blocks bench after the fit).

## Method

- Locked point. The model calibrates the corner's fit at ratio 8, and the band, pump code and control voltage
  that give 3.2 GHz in that band set every run below.
- Ring ISF. benches/vco_isf.sp runs the ring with its phase buffers, spine stages, divider buffer, dummies and
  wire loads at the locked point. It injects 32 triangular kicks of 0.5 fC with 4 ps edges into p0, one every
  4 + 1.125/32 ring cycles, so the kicks walk 1.125 times through the cycle and still cover it when the ring
  runs a little slow of 3.2 GHz or is delayed by the kicks themselves. For each kick we fit the edge times of all
  eight nodes, both edges, from 1.5 cycles after one kick to the next, with one level per edge train, a
  common drift and a step at the kick. The step is the kick's phase shift, and over the charge it gives the
  ISF in rad/fC against the kick's phase after the last rising p0 edge. The extraction fails when the kicks
  leave more than 3/32 of the cycle unsampled, which is what a kick large enough to pull the ring does.
- Ring device noise. benches/noise_ring.sp holds one ring stage at sixteen points of the same cycle, its four
  terminals forced to the voltages of p3, p7, p0 and p4 taken from the kick run before the first kick, and
  reads the short-circuit noise current into p0 with .noise. Each spectrum is fitted as white plus flicker.
  White noise reaches the phase through the ISF's rms at each point and flicker only through its mean, and
  the eight ring nodes are taken as alike and independent.
- Pump. benches/noise_cp.sp reads the pump's output noise current at the locked code and control voltage with
  UP on and with DN on, at the same bias as the pump's DC bench. The operating point with both on does not
  converge at ff, so the two densities are added. Each operating point is found from scratch, and where one
  fails the run is repeated with every node set to the levels that its operating point with both sides off
  reached, then from two fixed levels of the bias lines. In lock the pump conducts only during the PFD's reset
  overlap, so white noise is scaled by the overlap's share of the reference cycle d and flicker by d².
- Filter resistor. 4kTR of the fit's R at the corner's temperature, divided onto the control node by C1 and C2.
- Refbuf, PFD and divider. benches/noise_edges.sp holds the refbuf's output stage at half supply, pulling up
  and pulling down, and reads its noise current S and drive current I. A gate's edge moves by S·τ/(2I²) in
  variance over its transition τ. We take the path's variance as S/(2I²) times the path delay (the refbuf's
  measured delay, the PFD delay twice and the divider's delay), which counts every gate's transition as its
  whole delay and so errs high. The edges are white time noise sampled at 400 MHz and reach the output
  through the closed-loop transfer.
- Tracking path. benches/track_noise.sp holds vctrl at vdd/2 and vtrack at vdd/2 with sources, the ring's four
  tracking devices on vtrack, and reads the OTA's short-circuit output noise current with .noise, fitted as
  white plus flicker. The current integrates on the tracking capacitor, and vtrack moves the ring through
  K_track, so the free-running phase is 2π·K_track·i/(ω²·C). K_track is the fit's, scaled by the ring's own
  gain at the locked point.
- Loop shaping and integration. The ring and the tracking path are shaped by 1/(1+L), the pump current by
  Z·2πKVCO/(s(1+L)), the resistor by the same through its divider, and the edges by L/(1+L), with L the model's
  open-loop gain (sampling, loop delay and the tracking doublet included). Each is integrated from 10 kHz to
  200 MHz.

## ISF

| Corner | Band | ISF rms (mrad/fC) | ISF mean (mrad/fC) | Ring phase noise at 1 MHz, free running (dBc/Hz) | Ring 1/f³ corner (kHz) |
|---|---|---|---|---|---|
| tt_25C_0v70 | 2 | 13.9 | -3.28 | -89.1 | 70 |
| ss_125C_0v665 | 0 | 28.2 | -6.41 | -84.0 | 43 |
| ff_n40C_0v735 | 4 | 9.85 | -2.42 | -91.1 | 104 |

The rows come from the blocks bench (`python3 -m edeclk.blocks --corner C --workers 2`) on 3f3103a, on the
schematic ring with its tracking devices held at vdd/2.

The ISF peaks near -36 mrad/fC at tt on the falling edge of p0, where the starving device slows the pull-down,
and under half that on the rising edge. That asymmetry is the ISF's mean, which turns the starving device's
flicker into close-in phase noise. The kicks are in the linear range. At tt, kicks of 0.5 and 1 fC gave an ISF
rms of 13.4 and 14.1 mrad/fC and a mean of -2.94 and -3.32 mrad/fC, with the kick phases not quite the same in
the two runs. At 2 fC the ss ring was pulled along by the kicks, and 2 fC in 2 ps edges on the p0 crossing gave
a single shift four times its neighbours', so we use 0.5 fC in 4 ps edges.

## Jitter by source

Rms jitter in ps at 3.2 GHz, 10 kHz to 200 MHz, model estimate from simulated sensitivities and device noise.
Each row comes from the blocks bench (`python3 -m edeclk.blocks --corner C --workers 2`) on 3f3103a, with C
the corner, on the schematic blocks.

| Corner | Ring | Pump | Filter resistor | Refbuf, PFD, divider | Tracking path | Total | Limit |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 1.09 | 0.42 | 0.58 | 0.08 | 0.055 | 1.31 | 4 |
| ss_125C_0v665 | 2.14 | 0.31 | 0.69 | 0.13 | 0.077 | 2.27 | 4 |
| ff_n40C_0v735 | 0.85 | 0.46 | 0.51 | 0.05 | 0.075 | 1.10 | 4 |

The worst corner is ss, 2.3 ps against the specification's 4 ps, with the ring first. The architecture's budget
was ring 1.5, pump 0.8, resistor 1.0, edges 0.5 and tracking path 0.1 ps. At ss the ring is over its share,
with an ISF twice the typical one. The pump's white noise is 21, 14 and 25 pA/√Hz (UP and DN added) at tt, ss
and ff, and the tracking OTA's output noise is 185, 188 and 190 fA/√Hz. The tracking path acts below about
20 kHz, where the loop gain is large, so its share stays small.

![Phase noise by source at tt](phase_noise.png)

The figure is the tt estimate by source after loop shaping, with the free-running ring dotted. It is a model
estimate from simulated sensitivities and device noise on the schematic blocks, made by
`python3 -m edeclk.noise --corner tt_25C_0v70 --fit tests/cases/fit_tt_25C_0v70.json --dir D --plot doc/phase_noise.png`.

## Reference spur

We build one reference cycle of pump current from the fit's UP and DN currents at the locked code, the PFD's
reset overlap and the off-state leakage that the pump noise deck reads, place the reference edge where the net
charge is zero, and take its 400 MHz component. Through the filter impedance and 1/(1+L) that gives the ripple
on vctrl, and through KVCO the FM sideband at 3.2 GHz ± 400 MHz.

No 30-seed UP-DN figure was at hand, so spur_dbc uses the architecture's mismatch budget of 13% at either sign
and prints the worse. spur_nominal_dbc uses the fit's nominal UP and DN currents.

| Corner | Leakage (nA) | Spur, 13% mismatch (dBc) | Spur, nominal (dBc) | Stretch limit |
|---|---|---|---|---|
| tt_25C_0v70 | -0.029 | -98.5 | -141.5 | -35 |
| ss_125C_0v665 | 0.285 | -100.6 | -124.5 | -35 |
| ff_n40C_0v735 | -0.016 | -94.8 | -144.3 | -35 |

The rows come from the same blocks bench runs as the jitter.

With zero net charge a mismatch leaves two close pulses of opposite charge, so its 400 MHz component is small.
The estimate holds only the mismatch and the leakage. Charge injection, clock feedthrough and UP-DN skew in
the PFD are not in it.

## What the estimate leaves out

- The eight ring nodes are independent in the estimate, and the tail device's noise, which the two sides of
  a stage share, is counted on each side.
- The band switches, the bias and the supply are noiseless. The reference input is noiseless.
- The edge path takes one refbuf stage as every gate's noise and counts white noise only.
- The estimate runs in about one minute of wall time on two workers. Run alone (`python3 -m edeclk.noise`) it prints noise_cpu_s; inside the blocks bench its runs share the block pool, and the bench prints blocks_cpu_s and blocks_wall_s for the whole.
