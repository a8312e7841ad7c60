# Charge pump

The pump drives the loop filter from seven binary legs of 1 to 64 units. A unit is a pair of one-fin devices
(nmos_slvt at 1 µm for DN, pmos_slvt at 500 nm for UP), about 1.2 µA each, and the trimmed codes in use run
from 24 to 125 (about 29 to 155 µA). Each leg's gates are enabled by a transmission gate that passes the bias
line or ties the gate to its rail, so an unused leg carries no current but still hangs on its drain node.

- **Steering.** All n legs share one drain node and all p legs another. Transmission-gate switches of 24 fins
  steer each node to vctrl while its pulse is high and to vdump otherwise, so the legs never turn off and
  their current is ready at the next edge.
- **Dump follower.** vdump is held at vctrl by a unity-gain amplifier with complementary input pairs and 2 pF
  on its output. While idle it takes the difference of the UP and DN currents, up to 31 µA at code 125 at ss
  at the window top. A drain node parked at vdump carries C·(vdump − vctrl), which it dumps onto vctrl at
  every pulse, and the charges of both nodes add.
- **Replica.** A 24-unit replica of both legs, with switches of half the size, is held at vctrl by a slow
  amplifier that sets the p legs' gate bias (vbpr), so UP matches DN at code 24 wherever vctrl sits.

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
- At 0.2 V only the n pair works and at vdd − 0.2 V only the p pair, so each pair alone must meet the offset.
  The closed-loop output conductance is about 7 mS at ss with one pair.
- The closed-loop output conductance is 6 to 9 mS at ss with one pair, from the offsets with UP and with DN.
- The follower adds 77 fF to vctrl at mid-rail, under 4% of C2. The pump and bias draw 734 µA idle at tt,
  against 141 µA with the first follower, so the follower costs about 0.4 mW.

We measure the parked charge with vdump forced 10 mV above and then below vctrl while equal 100 ps UP and DN
pulses run at 400 MHz (`benches/cp_pulse.sp`). The difference in charge per pulse over the 20 mV step is the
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

The p unit sets only the gain-step source and the amplifier tails, since the replica sets UP. It reads 7% low at ss.
The gain step's two currents together are then 3% low at ss, and the bandwidth rows still hold at ss (8.93 to 9.73 MHz, the blocks bench at ss_125C_0v665, model fitted
to schematic runs).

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
pump's DC table below. UP keeps about 6.5% sigma at ff from the replica and p legs alone, with the bias's mismatch
turned off.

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

## Results over seeds

Schematic runs over seeds 1 to 30 at every corner, each from a supply ramp (`benches/cp_dc.sp`). The idle offset is vdump − vctrl with both pulses low, and the static phase is the follower's share, whose budget is 3 ps.

### tt_25C_0v70

Worst static phase from the parked charge is 1.83 ps.

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 13.0 | +1.03 | 1.10 | +2.83 | +1.40 | -5.1 | +6.6 |
| 0.200 | 125 | 39.9 | +1.81 | 1.36 | +4.09 | +1.12 | -20.6 | +23.5 |
| 0.350 | 24 | 10.6 | +0.02 | 0.95 | +1.86 | +0.63 | -4.3 | +4.6 |
| 0.350 | 125 | 15.8 | +0.06 | 1.11 | +2.68 | +0.26 | -15.8 | +17.3 |
| 0.500 | 24 | 14.1 | -0.83 | 1.47 | -3.73 | -1.83 | -7.0 | +5.9 |
| 0.500 | 125 | 40.0 | -2.21 | 1.46 | -4.76 | -1.39 | -21.4 | +19.3 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 27.8 | 24.9 to 31.3 | 27.1 | 25.1 to 29.0 | 5.7 | +16.3 |
| 0.200 | 125 | 144.4 | 128.9 to 165.2 | 137.5 | 127.6 to 145.9 | 5.0 | +15.8 |
| 0.350 | 24 | 28.9 | 25.7 to 32.7 | 28.4 | 26.2 to 30.6 | 5.7 | +15.8 |
| 0.350 | 125 | 149.3 | 132.5 to 169.9 | 148.3 | 136.5 to 158.9 | 4.8 | +12.4 |
| 0.500 | 24 | 28.5 | 25.5 to 31.9 | 29.2 | 26.9 to 31.4 | 5.3 | -11.4 |
| 0.500 | 125 | 139.2 | 126.4 to 153.7 | 152.0 | 139.9 to 162.7 | 4.0 | -15.3 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.21 | 0.12 | 1.02 | 1.48 |
| gain step sink (µA) | 63.7 | 3.1 | 56.7 | 69.5 |
| gain step source (µA) | 63.2 | 4.4 | 55.1 | 71.8 |
| preset divider (Ω) | 789 | 1.4 | 787 | 792 |

### ss_125C_0v665

Worst static phase from the parked charge is 2.42 ps.

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 14.9 | +2.48 | 0.92 | +4.05 | +2.36 | -3.6 | +8.3 |
| 0.200 | 125 | 40.8 | +4.42 | 1.11 | +6.33 | +1.91 | -19.6 | +26.9 |
| 0.333 | 24 | 11.5 | +0.40 | 0.93 | +2.18 | +0.86 | -4.7 | +5.7 |
| 0.333 | 125 | 26.9 | +0.13 | 1.02 | +2.49 | +0.45 | -19.2 | +20.4 |
| 0.465 | 24 | 14.9 | -1.97 | 1.18 | -4.28 | -2.42 | -7.6 | +4.4 |
| 0.465 | 125 | 32.0 | -5.53 | 1.10 | -7.51 | -1.92 | -23.3 | +16.2 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 26.3 | 23.8 to 28.4 | 24.8 | 23.8 to 25.6 | 4.6 | +15.0 |
| 0.200 | 125 | 135.0 | 123.8 to 147.4 | 120.4 | 116.4 to 124.1 | 4.3 | +18.7 |
| 0.333 | 24 | 27.7 | 25.7 to 30.3 | 27.4 | 26.2 to 28.5 | 4.2 | +11.5 |
| 0.333 | 125 | 139.8 | 131.5 to 151.0 | 141.4 | 135.6 to 146.6 | 3.5 | +7.5 |
| 0.465 | 24 | 25.0 | 23.3 to 27.1 | 27.9 | 26.7 to 29.1 | 3.7 | -17.8 |
| 0.465 | 125 | 114.1 | 108.3 to 122.4 | 145.0 | 138.9 to 150.4 | 2.9 | -30.8 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.15 | 0.082 | 1.02 | 1.37 |
| gain step sink (µA) | 56 | 1.5 | 52.6 | 59 |
| gain step source (µA) | 54.1 | 2.2 | 50.2 | 58.5 |
| preset divider (Ω) | 1.02e+03 | 3.4 | 1.01e+03 | 1.03e+03 |

### ff_n40C_0v735

Worst static phase from the parked charge is 1.46 ps.

| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) | static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 11.4 | +0.66 | 1.21 | +2.74 | +1.19 | -4.9 | +5.9 |
| 0.200 | 125 | 27.0 | +1.01 | 1.57 | +3.84 | +0.69 | -18.3 | +20.1 |
| 0.367 | 24 | 10.8 | -0.11 | 0.96 | -1.87 | -0.72 | -3.8 | +3.9 |
| 0.367 | 125 | 12.0 | -0.01 | 1.15 | +2.74 | -0.20 | -12.1 | +13.7 |
| 0.535 | 24 | 12.6 | -0.19 | 1.60 | -3.37 | -1.46 | -6.2 | +6.3 |
| 0.535 | 125 | 35.0 | -0.42 | 1.75 | +3.94 | -0.83 | -18.8 | +19.6 |

| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) | UP-DN sd (%) | UP-DN worst (%) |
|---|---|---|---|---|---|---|---|
| 0.200 | 24 | 27.7 | 23.4 to 32.8 | 26.9 | 24.1 to 29.6 | 7.8 | +22.4 |
| 0.200 | 125 | 144.0 | 121.0 to 171.4 | 139.8 | 125.2 to 152.9 | 6.6 | +18.5 |
| 0.367 | 24 | 28.6 | 24.1 to 33.8 | 28.0 | 25.1 to 30.8 | 7.8 | +21.6 |
| 0.367 | 125 | 148.5 | 125.1 to 176.5 | 146.4 | 130.9 to 160.5 | 6.6 | +17.3 |
| 0.535 | 24 | 29.4 | 25.0 to 34.5 | 28.9 | 25.9 to 31.8 | 7.6 | +20.4 |
| 0.535 | 125 | 149.4 | 127.9 to 175.2 | 151.2 | 135.2 to 165.6 | 6.1 | +14.2 |

| Bias at vdd/2 | mean | sd | min | max |
|---|---|---|---|---|
| unit current (µA) | 1.19 | 0.15 | 0.952 | 1.57 |
| gain step sink (µA) | 64.9 | 4.2 | 55.4 | 72.8 |
| gain step source (µA) | 64.8 | 6.2 | 53.7 | 77.1 |
| preset divider (Ω) | 612 | 0.73 | 611 | 614 |

Generated by `python3 -m edeclk.pump_dc --out doc/pump.md --dir build/pump_dc` from the schematic; rerun it whenever the circuits change.
