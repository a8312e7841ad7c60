# Charge pump

The pump drives the loop filter from seven binary legs of weight 1 to 64, and the trimmed codes in use run from
24 to 125 (about 29 to 155 µA). A weight is about 1.2 µA from a pair of two-fin sources (nmos_slvt at 1 µm for DN,
pmos_slvt at 500 nm for UP). Every leg is one instance of `cp_leg` whose devices scale with its weight, so every
leg runs its sources and its own switches at the same current density.

| Device in a leg | Size | Purpose |
|---|---|---|
| n and p sources | 2 fins a weight, slvt, 1 µm and 500 nm | the leg's current |
| UP and DN transmission gates to vctrl and to vdump | 1 n-fin and 1 p-fin a weight each, slvt | about 10 mV of drop at every code |
| switch gate enables on up, upb, dn and dnb | 1 n-fin and 1 p-fin a weight each, slvt | an unused leg gets no pulses |
| code inverter, bias gate enables, gate ties | 1 fin, lvt | static |

- **Steering.** Each leg steers its drains to vctrl while its pulse is high and to vdump otherwise, so its
  current is ready at the next edge. Because every leg has one switch fin a weight, every leg sees the same
  switch drop at its own current, and one replica serves every code.
- **Switch gate enables.** A leg that is off passes no pulses to its switches. Its dump switches stay on and
  its drains stay at vdump, so only the legs in use move their drains between vdump and vctrl.
- **Gate load.** up, upb, dn and dnb each carry the diffusion of 127 n-fins and 127 p-fins of switch gate
  enables, and through them the gates of the legs in use, up to 127 n-fins and 127 p-fins.
- **Replica.** A leg of weight 64 with its switches held on into the replica node is held at vctrl by an
  amplifier that sets the p legs' gate bias (vbpr). With 128 fins on each side, its mismatch is under half
  that of code 24's legs.
- **Replica amplifier.** Both input pairs (256 fins) fold into mirrors of 32 fins at 500 nm (p) and 1 µm (n),
  so the output can reach the p bias that either window end needs at ss, whatever the input level. Each
  pair runs on 12 µA so that the mirrors add less offset than the pairs, and 25 pF on vbpr sets the loop's
  dominant pole. The replica and its amplifier draw about 100 µA, small next to the follower's 0.9 mA.
- **Dump follower.** vdump is held at vctrl by a unity-gain amplifier with complementary input pairs and 2 pF
  on its output. While idle it takes the difference of the UP and DN currents. A drain node parked at vdump
  carries C·(vdump − vctrl), which it dumps onto vctrl at every pulse, and the charges of both nodes add.

## Shared switches and the first replica

The first pump shared one pair of 24-fin switches among all legs, and its replica of 24 units had switches of
half that size, so UP matched DN at code 24 only. At code 125 at ss with vctrl at 0.465 V the shared switch
dropped 40 to 48 mV, and UP fell 24% below DN on average and 31% at the worst of 30 seeds. At code 24 the
replica's 24-fin sources gave most of the random mismatch, and UP-DN reached +22% at ff mid-window.

Two further faults showed once the legs had their own switches.

- The first replica amplifier drove vbpr straight from its input pairs' mirrors, so its output could not go
  below the n pair's tail or above the p pair's. At ss with no mismatch the replica sat 77 mV below vctrl at
  0.465 V, and UP-DN was −12% at 0.465 V and +5% at 0.2 V at every code (`benches/cp_dc.sp`, schematic). The
  folded amplifier holds the replica within 4 mV of vctrl with no mismatch, and within 6.7 to 8.4 mV sigma
  over 30 seeds at the ss window ends.
- With every leg's switches toggling, the idle legs' drains also moved between vdump and vctrl. The parked
  charge at code 24 and 0.2 V rose to 24.6 aC/mV at tt and 26.8 aC/mV at ss, and the follower's share of the
  static phase reached 3.39 ps at tt and 5.07 ps at ss against its 3 ps (this script on that netlist,
  schematic). The switch gate enables take the idle legs out of it.

## Dump follower

The first follower used single 8-fin input devices on a 19 µA tail, and its offset reached 55 mV over 30 seeds
at tt and −66 mV at code 125 at ss. The parked charge then cost far more static phase than the specification's
stack allows. The follower is now sized for that term:

| Device | Size | Units | Purpose |
|---|---|---|---|
| input pairs, n and p | 2048 fins, rvt, 40 nm | 256 | offset of about 1.3 mV a pair |
| mirror loads | 1024 fins, slvt, 100 nm, 175 Ω at each source | 256 | load mismatch halved by degeneration |
| tails | 768 fins on vbn and vbp | 768 | about 460 µA, so one pair holds the idle imbalance within a few mV |

- In a follower the output-side input device runs with its Vds equal to the pair's Vgs. Large slvt devices in
  weak inversion left only 40 to 60 mV there and went into triode at the window ends, so the pairs are rvt.
- At 0.2 V only the p pair works and at vdd − 0.2 V only the n pair, so each pair alone must meet the offset.
  The closed-loop output conductance is 6 to 9 mS at ss with one pair, from the offsets with UP and with DN.
- The follower adds 77 fF to vctrl at mid-rail, under 4% of C2, and costs about 0.4 mW.

We measure the parked charge with vdump forced 10 mV above and then below vctrl while equal 100 ps UP and DN
pulses run at 400 MHz (`benches/cp_pulse.sp`). The pulses start 2.8 µs after the supply ramp, once the
replica amplifier has brought vbpr down from the supply at every corner. The difference in charge per pulse over the 20 mV step is the
charge per mV of both nodes, with the pump's own mismatch and switch charge taken out. The static phase from
the follower is that charge times the follower's idle offset over the mean of the UP and DN currents at that
code (aC over µA is ps). The architecture gives this term 3 ps within the 5 ps for charge injection,
feedthrough and charge sharing.

## Bias

The bias is a beta multiplier whose diode runs at the pump's n unit density, so vbn sets the unit current directly.
The first core spread the unit current 3.4:1 over 30 seeds. Its pair rested on a PTAT drop of about 50 mV with 8-fin
devices, and the offset of its PMOS mirror copied straight into the vbn diode. The present core keeps the same kind
of PTAT current over corners and cuts both terms.

- Core pair. The diode Nd1 has 32 units and the degenerated device Nk1 2048 units (K of 64), over 10.4 kOhm.
- Core mirror. 128 units a side at a quarter of the pump density, each over a 6 kOhm source resistor. The
  degeneration cuts the mirror's offset and also keeps Nk1 near the edge of saturation at ss, where the first core
  had it, so the nominal unit current holds at every corner.
- vbp. A 32-unit copy of vbn feeds a 32-unit p diode at the pump's p unit density.
- Start-up. A p pull-up gated by vbn holds the start node high while vbn is low, and an n device kicks the core
  through the start node. Once the core runs, an 8-unit copy of vbn sinks 4.8 uA against the pull-up's 0.5 uA, and the
  start node sits at 6 to 20 mV.
- Supply current 57 to 59 uA (about 41 uW at tt), against 10 uA in the first core.

Nominal unit current, with copies of code 24's size at vdd/2 (benches/cp_bias_op.sp, schematic, no mismatch).

| corner | n unit, first core | n unit | p unit, first core | p unit |
|---|---|---|---|---|
| tt_25C_0v70 | 1.214 uA | 1.216 uA | 1.225 uA | 1.208 uA |
| ss_125C_0v665 | 1.153 uA | 1.159 uA | 1.215 uA | 1.125 uA |
| ff_n40C_0v735 | 1.232 uA | 1.205 uA | 1.218 uA | 1.216 uA |

The p unit sets only the amplifier tails, since the replica sets UP and the gain step has a bias branch of its own
(gain step, below). It reads 7% low at ss.

Spread over seeds 1 to 30 (benches/cp_bias_op.sp with .option seed=N and mismatch=1, vt_sigma 15 mV, schematic).
Each copy has the size of code 24 (48 units), so the figure holds the bias and the copy's own offset against the
diode, as the least code sees them.

| corner | n unit min | n unit max | n unit sigma | p unit min | p unit max | p unit sigma | first core n unit |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 1.061 uA | 1.305 uA | 4.5% | 1.003 uA | 1.279 uA | 5.3% | 0.491 to 1.590 uA |
| ss_125C_0v665 | 1.078 uA | 1.214 uA | 2.5% | 1.009 uA | 1.166 uA | 3.2% | 0.729 to 1.293 uA |
| ff_n40C_0v735 | 1.005 uA | 1.324 uA | 6.0% | 0.941 uA | 1.311 uA | 7.2% | 0.287 to 1.805 uA |

The n unit spans -12/+8% at tt, -7/+5% at ss and -16/+11% at ff about its mean. The cold corner is the worst,
since its PTAT drop is smallest and gm/Id largest. The UP and DN currents at code 24 over the same seeds are in the
pump's DC table below.

Start-up from a supply ramp of 100 ps (benches/bias_start.sp, schematic), time until the unit current stays within
5% of its final value.

| corner | no mismatch | seeds 1 to 10 |
|---|---|---|
| tt_25C_0v70 | 47 ns | 46 to 48 ns |
| ss_125C_0v665 | 64 ns | 62 to 66 ns |
| ff_n40C_0v735 | 28 ns | 27 to 29 ns |
| ss at -40 C | 71 ns | 69 to 74 ns |

The first core's start device never conducted, and it crept up on leakage in 478 to 1442 ns. From a 1 us ramp the
present core follows the supply and settles within 5% by 855 to 868 ns at ss -40 C and ff (seeds 0 to 3), before
the ramp ends.

## Tracking onset

track_en rises on the reference edge on which locked rises (no extra lock windows). The OTA then integrates the
band residual that calibration leaves, vctrl 36 to 50 mV from vdd/2, onto vtrack. To keep the ring on frequency
while vtrack ramps, the main loop moves vctrl the other way at K_track / KVCO of vtrack's rate, so the pump must
deliver a steady net current. That is a standing phase offset of about C_total · (K_track / KVCO) · I_OTA ·
T_ref / (C_track · Icp), which adds to the pump's own static phase. It peaks 220 to 960 reference cycles after
the onset and fades with the tracking loop's time constant of 10 to 24 µs. At ss the OTA's sinking limit
(24 nA) clips the ramp, so the offset stands on a plateau instead of a peak.

The blocks bench prints the greatest such offset as track_onset_offset_ps. The model closes the loop as in
relock, in the band that calibration chooses at each ratio from 4 to 8, and runs on for 4800 reference cycles
from the onset, once with track_en high and once with it low. The figure is the largest difference between
the two phase errors, each averaged over a 16-cycle lock window.

| Figure | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 |
|---|---|---|---|
| onset offset, worst ratio (ps) | 7.69 | 6.92 | 6.71 |
| at ratio, band | 5, 4 | 6, 1 | 6, 7 |
| pump bench, worst seed (ps) | 9.45 | 9.94 | 10.75 |
| sum (ps) | 17.14 | 16.86 | 17.46 |

Every sum is under the specification's 25 ps, so track_en rises with locked and the ramp is not limited. The
onset figures are model figures, fitted to each corner's block runs on the schematic
(`signoff sim signoff/edeclk.toml blocks --corner C`, on edfb1aa at ss and ff). At tt the blocks bench ran on
bb6a848, whose onset run was 1200 cycles long. The same figure, 7.69 ps, comes from the model on edfb1aa with
the committed tt fit and that run's OTA limit and reset level. The pump figures are the static phase rows of the
release run on fe7e236 (schematic, 30 seeds), and circuits/ has not changed since.

## Gain step

The gain-step sink and source in the filter take their gates from a bias branch of their own in `circuits/lpf.sp`,
so that vbn and vbpr never carry the mirrors' gates. A copy of the unit current from vbn feeds the branch's p diode,
which sets the source, and a p copy of that feeds its n diode, which sets the sink. The branch and both mirrors run
only while preset is high. In lock the filter draws 0.17 µA from the supply at tt with the pump idle, against
735 µA when the mirrors ran all the time (the circuit of `benches/lpf_closing.sp` with preset held low, on 56fb3cf and c89fc09,
schematic).

| Device | Size | Purpose |
|---|---|---|
| unit copy | 256 fins, slvt, 1 µm, at the pump's n density | about 160 µA into the branch at tt |
| copy gate filter | 5 kΩ and 2 pF from vbn | spreads the copy's switching charge over 10 ns |
| dummy on the copy gate | 88 fins, slvt, 1 µm, source and drain on the inverted enable | returns the copy's channel charge |
| cut | 32 fins, lvt | opens the copy's drain with preset low |
| p diode, p copy, n diode | 512 fins each, slvt, 500 nm (p) and 1 µm (n) | half the pump's density |
| sink and source | 1200 fins each, at the diodes' density | about 365 µA each, a step of 0.05 V at tt |
| parks | 8 fins, lvt | hold both mirror gates at their rails with preset low |

- **Enable.** The branch takes the preset drive one stage after the gate lines, beside the rails, so it turns on
  after the filter's gates have closed at a write and off after they have opened at closing.
- **Steering.** The sink's and source's steering switches take the gain level gated by the gate lines, so at
  closing both mirrors turn to their supplies with the rails, and the gain pins, which the logic releases one
  reference cycle after preset, no longer steer anything once preset is low.
- **Switching charge.** As the cut opens or closes, the copy moves between triode and saturation and its gate takes
  or gives about 25 fC. Straight on vbn that moved vbn by 8 to 11 mV at a write and at closing. The dummy, a third
  of the copy's channel, returns most of the charge, and the filter spreads the rest.
- **Density.** At the pump's own density the p diode's drop left the copy and the p copy near the edge of
  saturation at ss and 125 °C, and both steps came out 13% small there. At half density the two steps sum to
  within 2.2% of the always-on mirrors' at every corner.
- **Ratio.** The trim rests on the gain step over the pump's current a weight. The tables below give it over the
  pump's current at code 125, where the legs' own mismatch is least, and over the two-fin unit copy, which carries
  about 10% of its own mismatch. It spreads by more than the budget's ±3% (doc/failures.md, gain-step bias branch).
- **vctrl gates.** With the sink no longer kicking at closing, the vctrl preset gates' own charge showed at the
  lower level at ff (−0.13 mV at 1 ns). The p gate is now 76 fins against the n gate's 64.

Moves at a write (preset rising at 20 ns from lock) and at closing (preset falling, the gain level one reference
cycle later), with the pump idle at code 56 (`benches/lpf_closing.sp` at each corner with gain_dn and gain_up as
its parameters, with the corner header and cells that `edeclk/spice.py` writes, schematic). The figures are on
b02f50f, and before is the always-on lpf of c89fc09 in the same bench. The write figures include vctrl's own move
from mid-rail to the preset level, 6 mV at ss, which alone moves vbpr by 0.9 mV.

| Corner | Level | vctrl at 1 ns, before (mV) | after (mV) | vctrl at 20 ns, before (mV) | after (mV) | vbn peak at closing, before (mV) | after (mV) |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | -1 | -0.883 | -0.051 | -0.007 | -0.023 | 6.63 | 0.17 |
| tt_25C_0v70 | 0 | -0.037 | +0.004 | -0.011 | -0.009 | 0.03 | 0.17 |
| tt_25C_0v70 | +1 | +0.774 | +0.070 | -0.005 | +0.007 | 1.46 | 0.17 |
| ss_125C_0v665 | -1 | -0.715 | -0.023 | -0.008 | -0.012 | 9.27 | 0.03 |
| ss_125C_0v665 | 0 | -0.010 | +0.026 | -0.003 | -0.001 | 0.01 | 0.03 |
| ss_125C_0v665 | +1 | +0.671 | +0.089 | +0.009 | +0.014 | 1.30 | 0.03 |
| ff_n40C_0v735 | -1 | -0.855 | -0.088 | -0.080 | -0.038 | 4.67 | 0.28 |
| ff_n40C_0v735 | 0 | -0.071 | -0.021 | -0.024 | -0.018 | 0.05 | 0.28 |
| ff_n40C_0v735 | +1 | +0.731 | +0.052 | +0.017 | +0.003 | 1.03 | 0.29 |

| Corner | vbn peak at write (mV) | 100 ns later (mV) | vbpr peak at write (mV) | 100 ns later (mV) | vbn at closing, 100 ns later (mV) | vbpr peak at closing (mV) | 100 ns later (mV) |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 0.06 | +0.004 | 0.17 | +0.17 | -0.034 | 0.21 | +0.039 |
| ss_125C_0v665 | 0.16 | -0.040 | 0.91 | +0.89 | -0.013 | 0.03 | +0.020 |
| ff_n40C_0v735 | 0.14 | +0.016 | 0.09 | +0.07 | -0.030 | 0.38 | +0.032 |

The before runs moved vbpr by 0.40, 0.97 and 0.29 mV at a write at tt, ss and ff, all from vctrl's move. Both mirror
gates are within 0.01 mV of their final levels 250 ns after preset rises. The closing figures at 100 ns are the
worst over the three levels.

Gain steps and preset settling (`benches/lpf_preset.sp`, schematic, on b02f50f and c89fc09). The slowest step is the
down step, 34.7 reference cycles at ss against 33.8 before.

| Corner | step up, before (mV) | after (mV) | step down, before (mV) | after (mV) | down step, before (ns) | after (ns) |
|---|---|---|---|---|---|---|
| tt_25C_0v70 | 52.4 | 51.7 | 51.5 | 52.5 | 73.9 | 82.1 |
| ss_125C_0v665 | 67.1 | 64.2 | 64.2 | 65.0 | 84.5 | 86.8 |
| ff_n40C_0v735 | 41.3 | 41.2 | 40.6 | 42.4 | 61.5 | 71.9 |

## Results over seeds

Schematic runs over seeds 1 to 30 at every corner, each from a supply ramp (`benches/cp_dc.sp`). The idle offset is vdump − vctrl with both pulses low, and the static phase is the follower's share, whose budget is 3 ps.

### tt_25C_0v70

Worst static phase from the parked charge is 1.44 ps, and the worst UP-DN mismatch is -9.2% (the pump's share of the static phase allows 13%). The gain step's ratio to the pump's current a weight at code 125 lies within +4.27% of its mean over the seeds (the bandwidth budget allows ±3%).

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 9.5 | +0.74 | 1.58 | +3.48 | +1.20 | -6.8 | +7.3 |
| 0.200 | 33 | 12.7 | +0.75 | 1.54 | +3.43 | +1.12 | -8.4 | +8.9 |
| 0.200 | 125 | 49.4 | +0.74 | 1.69 | +4.21 | +1.44 | -23.0 | +24.3 |
| 0.350 | 24 | 6.4 | -0.38 | 1.18 | -2.77 | -0.60 | -5.5 | +4.5 |
| 0.350 | 33 | 8.4 | -0.36 | 1.17 | -2.93 | -0.59 | -6.7 | +5.5 |
| 0.350 | 125 | 31.5 | -0.36 | 1.24 | -2.67 | -0.55 | -17.4 | +16.1 |
| 0.500 | 24 | 10.5 | -1.19 | 1.15 | -3.19 | -1.12 | -6.8 | +4.9 |
| 0.500 | 33 | 14.2 | -1.17 | 1.15 | -3.22 | -1.11 | -8.1 | +6.3 |
| 0.500 | 125 | 59.6 | -1.14 | 1.21 | -2.95 | -1.11 | -21.5 | +19.9 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 28.0 | 25.5 to 31.3 | 27.9 | 25.0 to 30.9 | 4.3 | -9.2 |
| 0.200 | 33 | 38.6 | 35.5 to 42.5 | 38.3 | 34.5 to 42.6 | 3.7 | +8.8 |
| 0.200 | 125 | 145.6 | 132.7 to 162.0 | 145.4 | 133.5 to 159.5 | 2.6 | -6.6 |
| 0.350 | 24 | 29.5 | 26.9 to 32.8 | 29.4 | 26.1 to 32.7 | 4.3 | -8.9 |
| 0.350 | 33 | 40.6 | 37.0 to 44.6 | 40.3 | 36.0 to 45.1 | 3.6 | +8.1 |
| 0.350 | 125 | 153.2 | 139.8 to 170.3 | 152.9 | 139.7 to 168.8 | 2.4 | -5.7 |
| 0.500 | 24 | 30.2 | 27.5 to 33.8 | 30.1 | 26.8 to 33.5 | 4.1 | -9.2 |
| 0.500 | 33 | 41.6 | 38.0 to 46.0 | 41.3 | 37.0 to 46.2 | 3.6 | +7.3 |
| 0.500 | 125 | 157.0 | 143.0 to 175.2 | 156.8 | 143.4 to 173.0 | 2.6 | -6.4 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.211 | 0.16 | 0.8397 | 1.494 |
| gain step sink (µA) | 240.2 | 13 | 218 | 260.4 |
| gain step source (µA) | 236.2 | 12 | 213.3 | 263.4 |
| preset divider (Ω) | 216 | 1.2 | 214.1 | 219.1 |
| gain step over the pump's current a weight at code 125 | 194.6 | 3.9 | 186.7 | 202.9 |
| gain step over the two-fin unit copy | 199.8 | 25 | 151.2 | 262.9 |

### ss_125C_0v665

Worst static phase from the parked charge is 2.04 ps, and the worst UP-DN mismatch is -9.0% (the pump's share of the static phase allows 13%). The gain step's ratio to the pump's current a weight at code 125 lies within -3.00% of its mean over the seeds (the bandwidth budget allows ±3%).

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 12.5 | +2.12 | 1.44 | +4.52 | +2.03 | -5.6 | +8.8 |
| 0.200 | 33 | 16.2 | +2.11 | 1.42 | +4.49 | +1.87 | -7.4 | +10.6 |
| 0.200 | 125 | 59.3 | +1.94 | 1.58 | +4.99 | +2.04 | -23.6 | +27.5 |
| 0.333 | 24 | 8.6 | +0.02 | 1.18 | -2.43 | -0.67 | -6.1 | +5.8 |
| 0.333 | 33 | 11.4 | +0.03 | 1.17 | -2.59 | -0.68 | -7.7 | +7.1 |
| 0.333 | 125 | 42.5 | -0.01 | 1.23 | -2.43 | -0.64 | -22.1 | +21.3 |
| 0.465 | 24 | 13.6 | -2.17 | 1.09 | -3.87 | -1.68 | -7.8 | +4.0 |
| 0.465 | 33 | 17.4 | -2.17 | 1.10 | -4.05 | -1.61 | -9.4 | +5.6 |
| 0.465 | 125 | 61.3 | -2.27 | 1.22 | -4.10 | -1.53 | -24.7 | +20.6 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 27.7 | 25.9 to 29.8 | 27.8 | 26.1 to 29.4 | 3.4 | -9.0 |
| 0.200 | 33 | 38.1 | 36.0 to 40.8 | 38.1 | 35.9 to 40.5 | 3.2 | -6.7 |
| 0.200 | 125 | 144.1 | 135.0 to 154.7 | 144.6 | 138.0 to 152.3 | 2.7 | -7.3 |
| 0.333 | 24 | 31.3 | 29.6 to 33.6 | 31.3 | 29.0 to 33.5 | 2.9 | -6.6 |
| 0.333 | 33 | 43.1 | 40.8 to 45.8 | 43.0 | 40.0 to 46.1 | 2.5 | +5.2 |
| 0.333 | 125 | 162.9 | 154.0 to 174.4 | 162.9 | 154.2 to 173.3 | 1.7 | -4.5 |
| 0.465 | 24 | 31.7 | 29.7 to 34.1 | 32.0 | 29.6 to 34.3 | 3.4 | -8.8 |
| 0.465 | 33 | 43.5 | 41.2 to 47.1 | 43.9 | 40.9 to 47.2 | 3.3 | -6.0 |
| 0.465 | 125 | 164.7 | 154.7 to 177.4 | 166.5 | 157.4 to 177.2 | 2.8 | -6.6 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.295 | 0.12 | 1.011 | 1.517 |
| gain step sink (µA) | 229 | 6.8 | 216.2 | 240 |
| gain step source (µA) | 226.1 | 6.5 | 213.8 | 239.4 |
| preset divider (Ω) | 281.6 | 1.8 | 279.1 | 286.1 |
| gain step over the pump's current a weight at code 125 | 174.6 | 2.5 | 169.4 | 179.4 |
| gain step over the two-fin unit copy | 177.1 | 16 | 146.3 | 217.1 |

### ff_n40C_0v735

Worst static phase from the parked charge is 1.05 ps, and the worst UP-DN mismatch is -12.4% (the pump's share of the static phase allows 13%). The gain step's ratio to the pump's current a weight at code 125 lies within +5.41% of its mean over the seeds (the bandwidth budget allows ±3%).

Seed 4 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 6 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 7 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 9 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 11 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 14 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 18 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 20 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 26 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 29 at 0.2 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 4 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 6 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 7 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 9 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 11 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 12 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 14 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 18 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 20 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 26 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 27 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 29 at 0.3675 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 4 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 6 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 7 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 9 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 10 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 11 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 12 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 14 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 17 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 18 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 20 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 22 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 26 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 27 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

Seed 29 at 0.535 V stalled its time step on the bias start node with a largest step of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in the tables.

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 7.7 | +0.40 | 1.63 | -3.41 | -0.95 | -6.5 | +6.4 |
| 0.200 | 33 | 10.5 | +0.42 | 1.58 | -3.63 | -0.97 | -7.9 | +7.8 |
| 0.200 | 125 | 36.4 | +0.42 | 1.75 | +4.12 | +1.05 | -19.8 | +21.0 |
| 0.367 | 24 | 5.7 | -0.51 | 1.17 | -2.82 | -0.55 | -4.9 | +3.7 |
| 0.367 | 33 | 7.5 | -0.49 | 1.15 | -2.97 | -0.54 | -5.8 | +4.4 |
| 0.367 | 125 | 28.5 | -0.49 | 1.23 | -2.71 | -0.51 | -13.6 | +12.3 |
| 0.535 | 24 | 8.1 | -0.68 | 1.18 | -2.90 | -0.80 | -5.9 | +4.9 |
| 0.535 | 33 | 10.9 | -0.66 | 1.19 | -2.95 | -0.79 | -7.1 | +6.1 |
| 0.535 | 125 | 43.2 | -0.63 | 1.25 | -2.68 | -0.76 | -18.8 | +17.6 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 28.0 | 24.7 to 32.3 | 27.8 | 23.8 to 32.0 | 6.0 | -12.4 |
| 0.200 | 33 | 38.5 | 34.1 to 43.7 | 38.1 | 32.8 to 44.1 | 5.1 | +11.8 |
| 0.200 | 125 | 145.1 | 128.1 to 167.1 | 144.7 | 128.4 to 164.6 | 3.3 | -7.8 |
| 0.367 | 24 | 29.1 | 25.7 to 33.6 | 28.9 | 24.7 to 33.4 | 5.9 | -12.3 |
| 0.367 | 33 | 40.1 | 35.5 to 45.5 | 39.7 | 34.2 to 46.0 | 5.0 | +11.4 |
| 0.367 | 125 | 151.2 | 133.6 to 173.8 | 150.7 | 133.7 to 171.5 | 3.3 | -7.6 |
| 0.535 | 24 | 30.1 | 26.6 to 34.7 | 29.9 | 25.6 to 34.5 | 5.7 | -11.5 |
| 0.535 | 33 | 41.4 | 36.7 to 47.1 | 41.0 | 35.4 to 47.5 | 4.8 | +10.8 |
| 0.535 | 125 | 156.2 | 138.1 to 179.8 | 155.7 | 138.2 to 177.1 | 3.2 | -7.8 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.191 | 0.21 | 0.7224 | 1.568 |
| gain step sink (µA) | 256.4 | 18 | 225.3 | 285.3 |
| gain step source (µA) | 249 | 18 | 217 | 288 |
| preset divider (Ω) | 162.9 | 0.79 | 161.7 | 164.9 |
| gain step over the pump's current a weight at code 125 | 209.3 | 5.6 | 198.8 | 220.6 |
| gain step over the two-fin unit copy | 218.1 | 37 | 149.2 | 315.4 |

Generated by `python3 -m edeclk.pump_dc --out doc/pump.md --dir build/pump_dc` from the schematic; rerun it whenever the circuits change.
