# Design failures

Each entry is a failure met while the blocks and the loop were brought up, with its cause and the fix. Figures are from the schematic at tt_25C_0v70 unless another corner is named.

## Ring oscillator

- **The time step stalled at "trouble with node vctrl".** The real cause was a bench node fed only by transistor drains (the prescaler stand-in's output) with no capacitance, and ngspice named the wrong node. A capacitor on that node fixed the run, and with a capacitor on every node 4 ps steps ran cleanly.
- **The ring held the latched 0,1,0,1 pattern.** With the cross-coupled pair at half the drivers' strength it drew 0.67 mA and never oscillated. The pair is now as strong as the drivers, and the ring starts from that pattern at all three corners.
- **A slvt-only tail nearly stopped the ring at 0.2 V.** It gave a 2.5:1 tuning curve that flattened at the top. An lvt control device in parallel with an always-on rvt floor device replaced it.
- **A fixed capacitor on each node missed both range ends.** It scaled with cap_scale, so band 0 reached only 3.18 GHz at ss and band 15 stayed at 1.75 GHz at ff. It was removed, so the device capacitance sets the fastest band.
- **The first ring's gain was twice the plan.** Each band spanned about 60% of its frequency over the window and KVCO was 8 GHz/V at 3.2 GHz, so the gain count difference was about 128 and the trimmed pump code 19, below the least code of 24. The control device became a 2-fin slvt device with a 1-fin slvt floor beside it, and the bank unit grew from 3.84 fF to 5.4 fF with 9 units on the top bit. Band 2 then ran at 3.091 GHz at vdd/2 with a count difference of 67 and code 37.
- **The typical lock run could not settle in 30 minutes.** Band 2 at 3.091 GHz left the loop 3.4% slow at vdd/2, and the behavioural bring-up still showed 34 ps of phase error 250 ns after closure, because the frequency error decays with the filter zero's 83 ns time constant. The bank unit was cut to 5.0 fF with 10 units on the top bit, which centres band 2 at 3.177 GHz at vdd/2 and keeps band 15 at 1.543 GHz at ff.
- **A stronger rvt floor alone left the band bottom flat.** With a 2-fin rvt floor the count difference was 64, but the lvt control device was still off at the window bottom, so the span was only 31%. Moving the control device to slvt straightened the curve, and a 2-fin floor beside it then gave too much fixed current (span 22%).
- **The corner spread is wider than planned.** Band 15 runs 1.77 times faster at ff than at tt, and band 0 at ss runs at 0.75 of tt, so the bank needs about 5.35:1 at tt with two counts to spare at each end. At ss bands 0 and 1 left an 87 MHz gap, and 3.2 GHz sat 32 mV above the window bottom in band 0. The ring was resized for the revised band plan, as the next entries say.
- **The band plan did not close at ss and ff.** Each band reached only 15.7% from its vdd/2 frequency at tt and 12.4% at ss against 27%, and band 15 ran at 1.542 GHz at ff at vdd/2 against 1.5 GHz. The always-on slvt floor carried most of the tail current, and the unstarved rvt pull-ups set a fixed part of every period, so each curve flattened at the window top. The floor became an 8-fin rvt device, the control device 26 slvt fins, the drivers and latch lvt with 64 p-fins, and the bank unit 8.0 fF. The least reach is now 29.5% (ss, band 0), band 0 runs at 3.59 GHz at ss and band 15 at 1.42 GHz at ff, all at vdd/2.
- **A stronger control device made the ring fast but flat.** With 64 control fins band 0 ran at 4.62 GHz at ss at vdd/2 but reached only 8% above it, because the drivers then limit the ring.
- **A weaker floor alone left band 0 slow at ss.** A 4-fin slvt floor gave 23% above vdd/2 at ss with band 0 at 3.05 GHz, under the 3.4 GHz that band search needs there. Doubling every ring device raised band 0 only to 2.99 GHz, since the ring's own capacitance grows with it.
- **Stronger pull-ups gave reach but not speed.** 48 rvt p-fins gave 28% at ss but band 0 at 2.77 GHz. Only lvt drivers and latch reached both (29% and 3.59 GHz).
- **Cutting the corner spread left band 0 slow.** A tail current of vctrl / (1.75 kΩ · res_scale), tried with an ideal source, cut the ff to ss spread of band 0 at vdd/2 from 1.66 to 1.29, but band 0 at ss fell to 2.62 GHz, and a real source would add an amplifier's noise and offset to the ring. The reach was widened instead.
- **The wider reach doubled the gain count.** With the old filter the count difference rose from about 70 to 136 to 155 at tt, which puts the code under 24. The filter resistor was halved to 1.3 kΩ, C1 and C2 doubled to 64 pF and 2.2 pF, and the gain-step devices halved to 120 fins, so the count difference is 61 to 93 and the codes 26 to 40 over every ratio and corner.
- **The tuning run was too short for the slowest band.** The 8 ns run ended before two periods of band 13 to 15 at ss at 0.2 V (0.33 GHz), and the failed measure stopped the sweep. The run is now 12 ns.
- **A comparison in the start-up bench's control script broke the run.** ngspice read `>` in a `let` line as an output redirect ("ambiguous output redirect") and the figure was never set. The script uses `gt` and `and`.

## Tracking path

- **At ss the tracking path cannot hold vctrl at vdd/2 once the ring is cooled at the high supply.** Band 0 is the only band that reaches 3.2 GHz at ss, and at vdd/2 it runs at 3.536 GHz, a band residual of 10.5% that calibration leaves to vctrl. Cooled to -40 °C at 0.735 V with vtrack at its usable low end (0.037 V, the tracking devices nearly off) the ring still runs at 3.271 GHz with vctrl at the OTA's balance, so vtrack rails low and vctrl settles about 13 mV below vdd/2 (71 MHz over a KVCO of 5.35 GHz/V). The drift alone is covered with 7.5% to spare, which is the split that the ring was sized for. No fix was made in the circuits, which the drift study shares. The blocks bench gates the drift margin and prints the hold margin (-2.2% at ss, `python3 -m edeclk.blocks --corner ss_125C_0v665` on 3f3103a, schematic), and the drift rows judge what the 13 mV does to the loop.
- **The ring ran 0.9% slower in the whole deck at ss than in its fit.** The ring bench held vtrack at vdd/2 through 1.6 kOhm, while in the IP the tracking path's reset divider sets it with track_en low. The divider's rail switches do not track over process, so the reset level is 3.4 mV below vdd/2 at ss, 0.8 mV below at tt and 0.9 mV above at ff, and the tracking devices turn 3.4 mV into 0.9% of band 0 at ss. The tracking bench had read -1.08 mV at ss, because its source at vdd/2 pulled the divider's node back through the switches. The ring bench now leaves vtrack to the tracking path in reset, and a given vtrack_v is still held through the resistor with the block enabled. The tracking bench reads the reset level where its holding source carries no current (-3.37 mV at ss). The whole deck with the loop open (benches/ring_open.sp, band 0, vctrl started at 0.28 V, bias lines started at the ss preset state, mean of ten-period ck0 readings from 40 to 55 ns) and the ring bench at the same point gave these frequencies (schematic, deck and bench before on 46331a1, bench after on 8dc9e26):

| Corner | Whole deck | Bench before | Bench after |
|---|---|---|---|
| ss_125C_0v665 | 3.1930 GHz | 3.2225 GHz | 3.1931 GHz |
| tt_25C_0v70 | 3.9878 GHz | 3.9988 GHz | 3.9874 GHz |
| ff_n40C_0v735 | 4.9980 GHz | 4.9822 GHz | 5.0005 GHz |

  Note that the whole deck started from its operating point runs about 0.5% fast at ss for the first few nanoseconds and settles within 20 ns, while vtrack and vctrl stay within 0.1 mV.

  With the ring bench mended, the loop bench at ss (`python3 -m edeclk.loop --corner ss_125C_0v665 --workers 1` on 8dc9e26, two-run route, schematic) found the free ring in the step run 340 ppm from its target against 8751 ppm on 845d7d3, and a step error of 2.78% against 60.4%. The settling run read 10.07 ps of lock error, started 773 ps and 5.72% off, and locked at vctrl 0.281 V.

## PFD and divider

- **Reset onset depended on which input fired last.** A single NAND4 reset gate gave 35 ps against 43 ps and bent the transfer. A NAND2 on each side into a NOR2 with mirrored pull-up stacks replaced it.
- **A short reset gave degenerate pulses.** At 28 ps of overlap the lagging output's pulse never reached full swing, which gave 5 to 7 ps of fall skew and a slope of 1.5 near zero. Two delay stages now give 42 ps.
- **The enable polarity was inverted after the reset rework.** With en low the reset was released instead of held. The enable NAND now sits inside the inverting delay chain.
- **The twisted-ring divider had a second cycle at ratio 4.** A plain four-stage twisted ring also has an 8-state cycle with three edges a period, and N = 8 could lock into it. An extra feedback term leaves one cycle at every ratio.
- **The operating point failed at ff_n40C_0v735.** The TSPC dynamic nodes float and cold leakage is too small to define them. Decks that hold the divider set `rshunt=1e9`.
- **The reset pulse spread 2:1 over corners.** A gate-delay reset gave 30.6 ps at ff and 59.5 ps at ss. The enable now gates the last reset gate (a NOR with its inversion off the path), which drops two stages, and a single inverter starved by a device on the pump's bias sets the delay, so the overlap is 30.9, 35.6 and 31.2 ps at tt, ss and ff (benches/pfd_transfer.sp, schematic). With the wire loads doubled it is 42.2 ps at ss, and at ff with the slow passive spread 44.9 ps, because the bias current scales about as 1/R.
- **A starved reset stack remembered which input led.** In a starved four-input stack each inner node kept charge from the earlier edge. At ss the overlap fell from 36.6 ps at zero phase to 26 ps at 30 ps, the gain near zero was 1.65, and the lagging complement stayed at 149 mV. The detect stays with the mirrored NAND2 and NOR2 gates, and the starved stage is one inverter whose only inner node starts at ground every cycle.
- **A starved ramp on the flip-flops' reset lost the lagging pulse.** Driving rstd with the slow ramp weakened the NAND3's bottom device, so ubar stalled at 0.15 V at ss. An inverter and the enable NOR now sharpen the edge.
- **The starving device was out-driven by its own stack or drain.** An rvt stack halved the current at ss, so the delay tracked gate delay again, and a long-channel starving device (800 nm or 1 µm) put enough drain capacitance on the tail to end the reset early. The device is 12 slvt fins at 200 nm.
- **The lagging output needs settling time at ss.** With rvt flip-flops, 33.6 ps of overlap still gave a gain of 1.26 at ±10 ps. lvt NAND3 pull-downs and lvt drivers bring it to 1.12 at 35.6 ps.

## Loop bring-up

- **The PFD stalled the time step with a behavioural pump.** At the first reset after the loop closed, ngspice stopped with "timestep too small", because the B-source pump put no gate load on the PFD outputs. The behavioural pump now carries 2 fF on each of up, upb, dn and dnb, as the transistor pump's switch gates do.
- **The TSPC divider stalled the time step behind an ideal buffer.** In bring-up step 3 the transistor divider was clocked from the behavioural B-source divbuf, and ngspice stopped 0.3 ns into the run. The step now takes the transistor divbuf with the divider, which is also the load it was designed for.
- **The bias had not started when the loop closed.** The first lock runs ramped the supply from zero under `uic`. The constant-gm bias then needed well over 60 ns to charge its decoupling (vbn was 0.157 V against 0.369 V at 59 ns), the pump delivered almost nothing, and bring-up step 3 slipped cycles with 996 ps of error. The lock run now starts from the operating point with preset, restart and the PFD reset held, which is the state in which the sequencer closes the loop. The bias start-up time from a supply ramp is still to be measured.
- **The closed loop stalled the time step.** Runs stopped with "timestep too small", blaming gate-only nodes such as ref, band0 and code0: at the first time point at ss, within 1 ns at ff, and after 77 ns at tt. Pad and pin capacitance (20 fF on ref, 10 fF on each driven pin) and a smooth reference source did not cure it. Two changes did. The operating point at ss converged once vntol was 10 µV and abstol 100 pA, because those nodes carry only gate leakage through their source resistance. The ring start at ff ran once the step limit was 4 ps instead of 6 ps, which was checked on 3 ns runs of the ring alone and of the whole deck. The pad and pin capacitance stays as the bench's model of the wiring.
- **A helper subcircuit vanished from the sign-off netlist.** signoff passes each listed cell with only the subcircuits that it uses, so divbuf_load, defined beside divbuf, was dropped and the ring runs failed on an unknown subcircuit. divbuf_load is now a leaf cell in its own file.
- **The behavioural PFD's flip-flops switched 1 ns late.** XSPICE d_dff outputs default to 1 ns rise and fall delays, which the first model left unset. From the operating point the loop then settled with fb falling edges on the reference edges. Both delays are now 1 ps.
- **The typical lock missed 25 ps after 85 cycles.** On transistors at tt the phase error fell from 436 ps with a time constant of about 55 ns, about three times slower than a 9.5 MHz loop, and the last 20 of 85 closed cycles still held 34.4 ps. At tt the ring starts 1.04% slow, so the frequency error adds to the start lag, while at ff (2.95% fast) the same run left 9.8 ps. The run now lasts 100 closed cycles. Why the decay is slower than a linear estimate of the trimmed loop is not yet known.
- **The lock run read a relative gain step as a voltage.** The filter bench prints the gain step relative to the preset level, and the loop bench took it as the control voltage, so both gain counts fell near 0 V and the count difference was 0. The loop bench now adds the step to the preset level.

## Loop on merged devices

- **The lock run stopped at "trouble with node band0".** With every repeated device merged, ngspice found no operating point for the whole deck at tt, and at ff not even for bias, pump and filter alone. Gmin and source stepping, a transient operating point and nodesets on the filter all failed, and band0 was only where ngspice gave up. `benches/loop_preset.sp` now settles bias, pump and filter by a 4 µs transient from a supply ramp, and the lock deck started under uic from that state with .ic on the bias lines, the filter nodes and the preset divider (it now finds its operating point with those .ic held, below).
- **A ramped supply under uic threw the p-side bias lines to 1.02 V.** vbp and vbpr are decoupled to vdd, so they rose with it and the pump stayed off for tens of ns. Both supplies are now DC and carry .ic at vdd.
- **The preset deck stalled at ff.** "Timestep too small" on the bias start-up device came first with a 5 ns step limit and again with a 1 ns supply ramp once the filter was rescaled. A 1 ns step limit and a 10 ns ramp run cleanly at all three corners.
- **The model and the transistors disagreed by 19.9% of the step at tt.** The ring inside the whole deck ran 0.57% slower than the ring bench, because the top level puts wire_cap on each ring node and `benches/vco_tune.sp` did not. The ring benches now carry the same capacitors, and the gap is 1.7% at tt and 1.9% at ff. At ss it is still 25.9%, as `signoff/pending` says.
- **One tuning point read 13% slow.** At ff in band 7 the measure placed a rising edge just after its 2 ns start delay before that delay, so the window from it to the third edge after the delay held more than two periods, and the false dip gave a 17.1 MHz bandwidth. The tuning deck now skips such an edge, and the blocks bench still takes the faster of the ck0 and p0 timings where they disagree.

## Model and blocks bench

- **The pump's DC operating point failed at ff.** `benches/cp_dc.sp` gave NaN at code 8, as it did at code 125 before, because the dump follower does not converge there. The blocks bench reads each leg's UP and DN currents from a 3 µs transient from a supply ramp (`benches/cp_legs.sp`), which matches the DC bench within 0.05% at tt.
- **Bandwidth at ss fell to 6.30 MHz and two bands left a gap.** With the first ring, band search at ratio 6 kept a band that locks near the window top, where the local slope is well below the secant that the gain counts measure. Both went with the resized ring and filter (8.73 to 9.73 MHz and 63.9% least overlap at ss).
- **The slow pole at ff read 2 ns.** The model took the slowest real root, and at ff the two slow roots form a complex pair. The slowest pole is now taken by its real part.
- **The bias starts slowly from a supply ramp.** It takes 917 ns at tt and 1442 ns at ss, because the start node sits near 0.1 V and the start device never conducts, so the core creeps up on leakage. The sequencer's first wait is now 2 µs. The pump's bias rework (below) mended the start-up branch.

## Pump, bias and static phase

- **The bias spread 3.4:1 over 30 seeds.** The first beta multiplier ran on about 10 µA with 8-fin devices, so its pair's offset sat against a PTAT drop of about 50 mV, and the offset of its p mirror copied straight into the vbn diode. The core now has K of 64 (2048 fins against 32) and a mirror of 128 fins a side with 6 kΩ source resistors, and vbp comes from its own branch. Code 24's DN current spans -7.8/+7.5% over 30 seeds at tt.
- **The bias start device never conducted.** Its 1-fin, 2 µm pull-up was weaker than the sense device's leakage, so the start node stayed at 37 mV. The pull-up is now gated by vbn, and the bias starts from a 100 ps ramp in 28 to 74 ns at every corner and at ss and -40 °C.
- **A two-stage dump follower clamped at the window bottom.** With both input pairs summed into the gate of a p output device, the follower sat 98 mV (tt) to 344 mV (ss) above vctrl at 0.2 V, because the p pair's output side rides on its own tail. The follower is again a single stage whose output is vdump, scaled up to 256-unit pairs.
- **Weak-inversion slvt inputs went into triode at the window ends.** In a follower the output-side input device has its Vds equal to the pair's Vgs, only 40 to 60 mV for large slvt devices. The input pairs are now rvt at 40 nm, and the mirror loads are 100 nm so that the p pair keeps its headroom at 0.2 V.
- **A run's own seed option did not change the draws.** ngspice keeps the first `.option seed` it reads and only warns about a second, so a seed placed after the corner header repeated seed 1. A run that sets a seed now drops the header's seed line or reads its own seed file ahead of the header, and the phases bench fails when two seeds give identical spacings.
- **The pump bench stalled on PFD edges.** With a step limit over 6 ps the time step grew across the PFD's edges, because trap's default charge tolerance is larger than the charge on a PFD node. The deck sets chgtol to 1e-18 and places breakpoints every 20 ps around each edge while the PFD runs. At ff one seed stalled with 1e-17.
- **Releasing held bias lines kicked vbn by 55 mV.** The new bias core's inner nodes started at zero under uic while vbn and vbp were held, so the bench now settles every block with the PFD in reset and holds only the filter nodes.
- **The time step stalled at the bias's start node at ff.** Seed 28 of the DC bench at 0.535 V stopped at 185 ns in its supply ramp, and the leg bench stopped at 0.5 ns with no mismatch, both at the start node, a bare node of 0.15 fF between two devices. 5 fF on it cured the leg bench but not the seed. 20 fF cures both and leaves the start-up time as it was (47, 67 and 26 ns at tt, ss and ff).

- **A shared switch pair matched code 24 only.** All legs shared one 24-fin switch pair while the replica's half-size switch matched code 24's drop. At code 125 at ss with vctrl at 0.465 V the switch dropped 40 to 48 mV and UP fell 24% below DN on average and 31% at the worst of 30 seeds. Every leg now has its own UP and DN switches at one fin per weight, and the replica is a weight-64 leg at the same density, which also cuts its share of the random mismatch to under half of code 24's legs.
- **The first replica amplifier could not reach the p bias at the window ends at ss.** Its output was bounded by its pairs' tails, so with no mismatch the replica sat 77 mV below vctrl at 0.465 V, and UP-DN was -12% there and +5% at 0.2 V. A folded amplifier holds the replica within 4 mV with no mismatch and 6 to 8 mV sigma over seeds.
- **Toggling every leg's switches parked the idle legs' drain charge.** At code 24 the parked charge was 24.6 aC/mV at tt and 26.8 aC/mV at ss, worth 3.39 and 5.07 ps against 3 ps. Per-leg gate enables on the switch lines keep an idle leg parked on vdump, which brings code 24 to 6 to 13 aC/mV.
- **The replica loop was too slow at ss with 50 pF and long mirrors.** The pairs lost headroom to the diode mirrors, seed 2 read UP 2.5% low at 2.8 µs, and the pulse bench read 3.5 aC/mV instead of about 38. The mirrors are now 500 nm and 1 µm, vbpr carries 25 pF, and the pulse bench starts its pulses at 2.8 µs.
- **A 10 ns supply ramp stalled the DC bench at the bias start node.** It stopped at tt for codes 32 and 64 and at ff for seven seeds. A 100 ns ramp cures all but seed 22 at ff at 0.535 V, which still stops; the DC bench (edeclk/pump_dc.py) now runs a stalled case once more with its largest step cut from 1 ns to 200 ps, which runs seed 22 to its end (UP-DN -8.3% at code 24), and on seed 21 the two steps agree to 1e-5.
- **The leg bench stalled at ss and -40 °C.** At both cold ss crossings benches/cp_legs.sp stopped 0.3 ns into its supply ramp on the bias start node, and gear, rshunt, gmin and a stepped ramp all stalled too. The blocks bench and the crossings now repeat a stalled leg run with its largest step cut from 1 ns to 100 ps, as the pump DC bench does, at about nine times the CPU of that run. Every leg at both crossings stalled and ran through on the repeat (UP 0.8269 µA at 0.665 V), and neither crossing then reported a failed check (`python3 -m edeclk.crossings --only ss_n40C_0v665` on ff47886 and `--only ss_n40C_0v735` on cc2edb8, schematic and model, 1709 to 1717 s of CPU each).
- **The pump bench read the ss window top before the replica had settled.** The replica's bias vbpr settles with a time constant of 40 to 50 reference cycles at ss, and the bench settled only 80 cycles at a new level and 40 at a new code. Seed 1 at 0.465 V and code 33 read its static phase 0.93 ps small and its UP current 2.2% low, and the drift the bench printed, the move over the last 50 ns, was about half of what vbpr still had to go. The bench now settles 240 cycles at a new level, 160 when a code turns legs on and 60 when it only turns legs off (240 and 160 cycles read every case of that seed within 0.05 ps and 0.11% of UP of 600-cycle settling), and it judges the drift over the last 100 ns, which bounds what is left for any time constant under 58 cycles.

## Preset network

- **The preset's time constant was fitted from the wrong criterion.** The preset bench timed the release from the upper gain level to within 1 mV of the level 298 ns later, which at ss had itself not settled, and the model divided that time by ln 100 although the step was 58 mV. The time constant read 55.7 ns at ss where the waveform decays with about 76 ns. The bench now times every step of the sequence (down, down to up, release) on both filter nodes to 1% of its own step over 500 ns windows, the fit carries the slowest step's time, step and criterion with τ = t / ln(step / criterion), and the blocks bench fails when the release ends more than a quarter of its criterion from where it started.
- **The first divider needed 140 reference cycles to 1% at ss.** Timed by the new bench, the steps took 343, 350 and 346 ns at ss (`lpf_preset.sp` at 845d7d3, schematic), against the 40 cycles that the relock budget allows. An earlier trial with the divider halved and the gain-step current doubled still needed about 80 cycles, because the divider's own resistance sets most of the time constant. The divider is now a fifth of its first resistance, with the gain-step current five times larger and the rails and the zero node's preset gates scaled with it. A quarter of the divider left the down step at 38.9 cycles at ss, too close to 40.
- **Switching the large gain-step mirrors disturbed the bias lines at closing.** In an earlier trial with a quartered divider and the mirrors switched at their drains, vbn was pulled 13 mV for about 80 ns when gain_dn fell at closing, and the larger preset gates on vctrl kicked it by 4.6 mV, so the ss settling run disagreed with the model by 13.7% against 3.9% before. The mirrors now run all the time and are steered to the divider or to a supply, with dump followers sized to hold each mirror's drain within about 40 mV of its level on the divider, and only the zero node's preset gates were enlarged. The mirrors therefore draw current all the time, 0.67 mA at ss with the bias lines held at their ss levels, and the whole deck at ss drew 1.49 mW in lock against 1.05 mW before (loop bench at ss on commits 7bde568 and 845d7d3, schematic), and the whole deck at tt drew 1.99 mW with 7.04 ps of lock error and 1.9% step error (loop bench at tt on commit 7bde568). With preset off the filter alone leaks 43 pA into vctrl at ss and 0.25 nA at ff and 125 °C, against 11 and 81 pA before (DC run of the filter with vctrl and vdump held, schematic).
- **The ff lock run stalled just after closing.** On the new preset network the whole deck at ff stopped at 86.2 ns, 0.9 ns after preset fell, with "timestep too small" on node ref after singular-matrix warnings at the PFD (`python3 -m edeclk.loop --corner ff_n40C_0v735` at commit 7bde568, schematic). The same deck and start state with the first preset network swapped in ran through to 100 ns. A rerun of `benches/loop_lock.sp` alone to 88 ns in a copy of that run's folder at ff, with the preset and PFD nodes saved (ngspice on the schematic), placed the stall 20 ps after the first fb edge after closing (86.19 ns), as the PFD's reset began. Every node of the preset network was driven at that time. With the first network the same edge came at 86.08 ns and passed. The preset network seems to change only where that edge falls, since one gate delay added to the n rail's gate moved the stall to the first reference edge at 0.23 ns. The cause is the deck's charge tolerance. Trap's default chgtol is larger than the charge on a PFD node, so the step grew across the PFD's edges, as the pump bench had found. A chgtol of 1e-18 C took the variant with the extra gate delay past its stall and the stalled deck itself past 86.2 ns to 88.00 ns, the end of the shortened rerun, but made the deck about 3.5 times slower, which the lock runs at every corner cannot afford. A 3 ps step limit in place of 4 ps also ran the stalled deck to 88 ns with the same closing state (vctrl 0.325719 V), and a gear run stopped at 8.9 ns. The loop bench therefore runs the lock deck as before and repeats a run that stalls with the 3 ps limit, and prints lock_fine_step. The same rerun showed a hazard in the network itself, mended as the next entry describes. As preset fell, the n rail opened a gate delay before the p rail, so the divider rose from 0.33 V to 0.53 V for about 50 ps while the vctrl gates were still partly on, and vctrl rose about 4 mV more than the pump alone gives.
- **The preset rails opened a gate delay apart at closing.** The n rail, the n preset gates and the p hold switch took preset straight from the logic's pin, and their p counterparts took it through one inverter of 16 fins that drove 736 fins, so as preset fell the n side crossed vdd/2 about 40 ps before the p side. The pin now drives one 8-fin inverter, which splits into a second inverter and a pass gate that stands in for its delay, and those drive one pair of lines for the n and p gates of every preset switch. The rails and the hold switch take a second pair, driven from the first, so both gates onto the filter open about 10 ps before the divider leaves its level. At ff the gate lines cross vdd/2 1.2 ps apart and the rail lines together (`benches/lpf_closing.sp`, level -1). In a rerun of `benches/loop_lock.sp` to 88 ns from the start state of the ff lock run of the clean-clone CI run on 1ddeee1 (ngspice on the schematic), vctrl rose 3.9 mV more than the pump's rate over the 200 ps of closing on 3321820 and 0.6 mV more on 553fa26, and the divider peaked at 0.58 and 0.37 V. Both reruns held the 4 ps step limit to 88 ns, so on 3321820 the skew no longer stalled the deck, as the CI run's lock_fine_step of 0 had shown. `benches/lpf_closing.sp` releases preset and the gain level together with the pump idle, so every move of vctrl is the network's own (schematic, before on 3321820 and after on 553fa26):

| Corner | Level | Kick at 1 ns, before (mV) | Kick at 1 ns, after (mV) | Kick at 20 ns, before (mV) | Kick at 20 ns, after (mV) |
|---|---|---|---|---|---|
| ff_n40C_0v735 | -1 | 2.30 | 0.23 | 0.72 | 0.08 |
| ff_n40C_0v735 | 0 | 1.72 | -0.03 | 0.53 | -0.01 |
| ff_n40C_0v735 | +1 | 1.97 | 0.05 | 0.60 | 0.01 |
| ss_125C_0v665 | -1 | 1.65 | 0.48 | 0.42 | 0.13 |
| ss_125C_0v665 | 0 | 1.24 | -0.05 | 0.31 | -0.01 |
| ss_125C_0v665 | +1 | 1.48 | -0.11 | 0.38 | -0.03 |

  With the new drive the loop bench at ff ran its lock run through closing without the finer-step retry (lock_fine_step 0) and read 8.73 ps of lock error, 2.463 mW, 3.35% step error and the same 91 planned cycles as the clean-clone CI run (8.97 ps, 2.463 mW, 3.16%), and at tt it read 7.09 ps, 2.008 mW, 1.84% step error and 166 planned cycles, also without the retry, against 7.41 ps, 2.008 mW and 2.41% in the CI run. The blocks bench at ss read preset_tau_ns 18.34 and preset_cycles 33.78 with every other figure as before (`python3 -m edeclk.loop --corner C` at ff and tt and `python3 -m edeclk.blocks --corner ss_125C_0v665` on 553fa26, schematic and model). The kick that remains at the lower level comes from the gain step's sink, whose steering switch still takes gain_dn straight from the pin and releases the divider's current before the preset gates open. The gain-step bias branch and the logic's release of the gain level a cycle after closing later took it under 0.09 mV at every corner (Gain-step bias branch, below).
- **The down step settles slowest.** vbn dips by 2 to 3 mV while vctrl steps and recovers over about 100 ns, and only the down step takes its current from vbn, so it needs 81 ns at ss against 72 ns for the release (74 against 48 ns at tt). The fit carries the slowest step, so the waits and the model include this tail.

## Noise estimate

- **Large charge kicks pulled the ring.** At ss, 2 fC kicks at the falling edge delayed the ring by about as much as the kicks' walk along the cycle, so the kick phases bunched and every kick read the same sensitivity. The kicks are now 0.5 fC with 4 ps edges, and the extraction fails when the kicks leave more than 3/32 of the cycle unsampled.
- **The kicks left part of the cycle unsampled at ss once the ring had its tracking device.** The blocks bench at ss stopped its noise estimate with "the kicks leave 0.120 of the cycle unsampled", because a ring a little slow of 3.2 GHz, delayed further by the kicks, let 32 kicks a thirty-second of a cycle apart walk only 0.88 of it. The kicks now walk 1.125 cycles, and the same bench at ss on 845d7d3 ran its estimate (2.27 ps).
- **The pump's .noise lost its operating point.** With UP and DN both on it does not converge at ff, so UP alone and DN alone are run and their densities added, which errs high.
- **The pump noise retry read the first run's spectra.** Under the same fault the locked code at ff is 56, and the UP operating point of benches/noise_cp.sp failed from the first starting levels. The second levels converged, but the estimate read the spectra from the first run's folder, which held no UP spectrum, so jitter and spur printed nothing and the bench exited non-zero. The spectra are now read from the run that found its point. The first retry also starts every node but the driven ones at the levels that the first run's operating point with both sides off reached, which at code 56 converges on every side with 48.8903 µA UP and 48.8839 µA DN, the currents that the second fixed levels gave. The faulted bench at ff exited 0 with bw_min_mhz 6.24301 and jitter_ps 1.17195 (`python3 -m edeclk.blocks --corner ff_n40C_0v735 --workers 2` on a patched copy of 828bb88, model from the block runs on the schematic). At tt the faulted bench needed neither retry and exited 0 with bw_min_mhz 4.94883 on the same copy. Without the fault, the same bench at ss and at ff printed every figure of 3321820 unchanged on 828bb88, except the CPU and wall times.

## Logic

- **A failed search left the old band in the BAND register.** A search that ended at band 15 still fast went to the failed state without writing the band it stopped at. Both failing ends now write it.
- **A band 15 count of exactly 32 set cal_fail.** A count of 32 is on target, so band 15 now fails only above 32, as band 0 fails only below it.
- **A second CTRL write could cut the bias start-up wait.** A ratio write during the start-up wait reloaded the shorter relock wait. The wait now keeps whichever of the two ends later.
- **Gain counts were taken before the preset settled.** The logic waited 32 cycles before each gain count, while the preset with C1 doubled settles in 257 ns at ss, so the count difference read up to 4 low and the code up to 2 high against the model. Waits of 106 and 98 cycles that leave under 1% of the step brought the model's relock at ss to 2.95 µs, too close to 3 µs. The gain and relock waits are now 72 cycles in the logic and the model alike, and the logic bench checks that the rest of the step moves each count by under half an edge.
- **The unreachable-gain case relied on the unsettled counts.** With the gain scaled by 1/4 the settled count difference is 20 and the code 123, inside 24 to 125, so the loop calibrated and locked. It had read 19 (code 129) only because the counts were taken before the preset settled. The case now scales the gain by 1/5 (difference 15, code 163).
- **The loop closed with fb about 1.5 ns early.** The sequencer raised pfd_en, dropped restart and applied the code on one edge. The pins change just after that edge, so the PFD was still in reset on it and first compared the next reference edge, after the divider's first fb edge. The model let a pin act on the edge that wrote it, so the logic bench never saw this. The code now goes on when presetting begins and pfd_en rises a cycle before restart falls, the model's plant lets its PFD take an edge only with pfd_en already high, and the logic bench checks the closing edge order.
- **The first lock window always came up short.** It opened on the closing edge, from a count sampled while restart still held the divider, and the restarted divider gives its first fb edge only about 1 ns after that edge. The window therefore counted 15 edges, and locked rose only after 17 windows, 1251 cycles (3.1275 µs) after a ratio write at every corner in the logic bench. The first window now opens on the edge where the fb count first shows the restart's first edge, and locked needs 8 exact windows, so it rises 1109 cycles (2.7725 µs) after the write.
- **The logic chose band 5 at ff and ratio 8 where the model chose band 4.** On the fits of the merged design the band counts there are 33.9 in band 4 and 30.6 in band 5. The model floors a count to 33 and 30 and keeps band 4, while the logic counts the fb edges in a window that starts at any phase of fb and read 34 and 31, so band 5 counted nearer 32. Both bands are searchable there, and the bandwidth rows cover both. The logic bench now accepts the band of the model's search with its counts read either way and checks the count difference and code against the model's calibration in that band (`make logic` on the fits of commit b11bb06).
- **The cocotb test module was not found.** cocotb's runner hands the simulator its own sys.path and ignores a PYTHONPATH given in its environment, so the runner puts the project root and `tests/logic` on sys.path itself.

## Model agreement

- **The transistor loop took about 1.45 times the fitted pump charge in its first closed cycles.** At tt the charge that reached the filter in each reference cycle was 1.20 times the fitted I·t at the first closed edge and 1.61 times at the eighth, and came back to 1.0 after about 35 cycles, so the transistor run turned its start error round sooner than the model (48.7% of the step at tt, 55.3% at ff). The lock deck starts under uic, and ngspice does not start the BSIM-CMG device charges at the .ic voltages. A lone 256-fin device whose gate node is set to 0.4 V starts at 0.51 V with 1 fF beside it, 0.47 V with 100 fF and 0.415 V with 1 pF, and exactly at 0.4 V without uic. In the lock deck this threw the bias core's gate line from its preset 0.322 V to 0.012 V in the first step, and the core took about 150 ns to bring the pump current back within 1%, while the loop closed at 18.7 ns. The first bias core came back faster, which is why swapping it back seemed to point at the core. The pump itself is sound. After a supply ramp and 4 µs of preset, 590 ps UP and 42 ps DN pulses deliver 21.98 fC a cycle against 21.95 fC from the fitted DC legs. The lock run now holds preset for 300 ns (120 reference cycles) before closing, since at a gain-step level at ss the filter needs a further 150 ns to return to its level, and the start frequency is read over the last 20 ns of preset.
- **The 300 ns preset cost 43% of the lock run, and the ss plan was cut at 220 cycles.** The hold only waited for the uic throw above to die out. Adding .ic on all 720 nodes that loop_preset.sp settles, the devices' internal nodes included, did not stop the throw. The lock deck now finds an operating point with the same .ic held (at ff through gmin stepping), preset lasts 30 ns, and bias, pump and filter stay within 0.08 mV of their preset state at closure at every corner. The tt lock error moved from 2.166 to 2.109 ps and its CPU from 2033 to 1335 s (build/h_lock, schematic). Every run now lasts its whole plan, and at ss the 259-cycle plan gives 2.92 ps on the whole deck in 1960 s of CPU, over the 30 minutes, so ss takes the two-run route.
- **The lock run closed in the logic's order was shorter than the plan from its own start.** With the code stepped when presetting begins and restart falling just after a reference edge, fb's first edge lags by two to three ring cycles plus the pin and divider delays, as the ring's phase falls when restart is released. The plan was made for the middle of that range (905 ps at tt), while the run started at 779 ps, from which the model plans 70 cycles against the 58 run, and the lock error read 8.69 ps on the decaying tail (`python3 -m edeclk.loop --corner tt_25C_0v70`, 35270a4, schematic). The plan now takes the longest over 17 restart lags across one ring cycle (79 cycles at tt), and the bench fails a run shorter than the plan from its measured start. The same start then gave 2.46 ps (f1a96ab).
- **A 5 ps step limit stalled the lock run at ff at 0.81 ns and moved the tt lock error by 1.1 ps.** The limit stays at 4 ps, about 80 steps a ring cycle, where device evaluation takes 90% of the CPU and the linear solve under 2%, so the KLU solver saved nothing worth keeping.
- **The settling run's first oscillator stalled the time step.** XSPICE d_osc queues a fresh event at a slightly moved time on every call, and ngspice stopped with "timestep too small". The behavioural ring is a B-source phase integrator on the fitted tuning curve instead. A 10 ps step limit stalled that deck too, so it keeps 4 ps and saves only the ring's devices, about 2.2 times at ss.
- **The model's loop gain took the pump at vdd/2 and a PFD of unit gain.** From the window's bottom to its top the legs' current rises 7.7% at tt, 12.2% at ss and 7.6% at ff, and the PFD's net pulse moves 1.066, 1.115 and 1.023 ps per ps of phase within 10 ps of zero. The model now takes each leg at the window's ends and vdd/2, interpolated at the lock point's vctrl, and that gain. The least bandwidth rose from 8.94 / 8.45 / 9.16 MHz to 9.39 / 9.10 / 9.37 MHz at tt / ss / ff, the greatest from 9.79 / 9.61 / 10.26 MHz to 10.43 / 10.52 / 10.41 MHz, and the least phase margin moved from 64.6 / 63.9 / 61.8° to 64.3 / 62.9 / 61.9°, while relock held (2.64 / 2.82 / 2.59 µs). These are the blocks bench's model figures on the schematic fits, `python3 -m edeclk.blocks --corner C` on cd35183 before and `make fits` on d2dc127 after. The gain holds over the 10 ps it is measured across and no further, because the excess saturates: at ss_125C_0v665 the net pulse exceeds the phase by 1.15 ps at 10 ps, 1.73 ps at 30 ps and 1.74 ps at 100 ps (`benches/pfd_transfer.sp`, schematic), where a constant gain would add 11.5 ps at 100 ps.
- **The committed fits predated the per-leg pump, the starved reset and the buffer change.** They still drove the logic bench, `make model`, `make drift` and the crossings' corner columns, with leg 0's UP 19% above DN at ss and a 59.45 ps overlap against 35.6 ps as built. Each fit now carries a hash of circuits/ and of the decks that the characterisation runs, and every reader of a fit fails on a stale one with a message that names `make fits`.
- **At ss the whole deck locked 5.9 mV above the model.** With the faster preset the model plans 77 closed cycles at ss, so ss takes the single run of the whole transistor deck instead of the two-run route. At closing the deck's ring ran 1.69% below the target while the ring bench at the same vctrl gave 0.89% below, and the loop locked at vctrl 0.2816 V against the model's 0.2757 V. The phase error then crept in on the slow pole and read 57.1 ps of lock error against the specification's 25 ps, with 14.5% step error against the model (`python3 -m edeclk.loop --corner ss_125C_0v665` at commit 7bde568, schematic). The preset is not the cause: the closing level was within 1.3 mV and the bias lines within 0.8 mV of their settled levels. The step run of the two-run route at commit 845d7d3 shows the same slow ring (locked_free_freq_error_ppm of -8751) with a step error of 60.4%. It was mended in the ring's tuning bench, which now lets the tracking block's reset set vtrack as the IP does (3.4 mV below vdd/2 at ss), so the deck's ring and its fit agree within 0.04% at every corner, and the clean-clone CI run on 1ddeee1 read 3.43 ps of lock error and 3.2% step error at ss.

## Logic flow

- **The platform's adder map made the logic 60% too slow.** The flow maps every adder on asap7 to a ripple chain of half and full adder cells, so the fb count's increment took 530 ps at the slow corner against a 500 ps period, and the path from the Gray synchroniser through the count subtraction into the band register took 3.3 ns against 1.25 ns. With ADDER_MAP_FILE empty, yosys and abc map the adders as logic, in 450 ps and 2.4 ns at floorplan.
- **The flow ran out of its 30 minutes at low priority.** In the clean-clone run on 6b575b0 the flow bench ran at nice 10 beside the pump bench's seeds and had not finished after its 30 minutes, so the three flow rows gave no figure and the planted flow fault caught nothing. The flow now runs at normal priority and finished in 9 min 38 s alone.
- **rst_n's bound included its own input delay.** A max delay of 30% of the period from rst_n counted the 30% input delay too, and failed by 16 ps. The bound is now one reference period.
- **The half-cycle path from the Gray synchroniser missed by about 20 ps with the 5% derate.** The synchroniser samples on the falling reference edge, and the decoded count feeds the sequencer's window subtraction on the next rising edge. The falling-edge flip-flops (asap7 has no negative-edge flip-flop with a reset, so they take an inverted clock) see about 50 ps more clock latency than the sequencer, and a derate in the SDC did not close it (-21.5 ps). LVT cells beside RVT close it (+41.4 ps). Registering the decoded count on the rising edge would close it with RVT alone (+31.8 ps in a copy), at one more cycle on every count read, and is not done.
- **The flow broke under a parallel make.** With `make test` running the unit tests and the sign-off side by side (`make -j2`), the jobserver flags reached the flow's own make through the environment, and the stock flow stopped at once with no rule for its floorplan SDC (clean-clone run on 15d36e2, stopped there). make test runs them one after the other again.
- **The detailed router spent a third of its time on three violations.** At 50% core utilisation and a placement density of 0.60 the router left 3 violations after its fourth pass, and a stubborn-tile pass then took 102 of its 315 s (bench run on 7d41e5a, two cores). We tried three changes from the same synthesis, each on one core. Padding every cell by one site in detailed placement alone still needed the stubborn pass (2 violations after the fourth pass). Padding by one site in global and detailed placement at a density of 0.70 routed clean in four passes but lost 11.7 ps of setup slack (0.0400 ns at slow). Capping the routing layers at M5 instead of M7, on the 40% core, ran the first pass no faster and was stopped there. A 40% core at density 0.50 routes clean in four passes with the slack within 1.3 ps, and the flow keeps it.

## Crossings

- **The pump's static phase misses 25 ps at ss with the fast passive spread.** At ss, 125 °C and 0.665 V with res_scale and cap_scale at 0.8, 30 seeds give 26.7 ps at the window top (24.0 ps at the ss corner). The bias resistor at its low extreme raises the unit current by a third, and UP then falls 17.9% below DN at 0.465 V (12.1% at the ss corner). The per-leg pump and the bias-starved PFD reset bring it to 8.83 ps over 30 seeds (`python3 -m edeclk.crossings --seeds ss_125C_0v665_fast_passives`, schematic).

## Phases table

- **Tuning at ss and 1.6 GHz stopped the time step.** A limit of 50 steps a cycle (12.5 ps) is too coarse for the kit's models there, so the tuning runs use the quadrature bench's 1.5625 ps limit.
- **The spacing still moved at ss in band 0.** The bank nodes behind open switches take about 1 ns to find their level after the latched start, and the period moved from 302.9 to 313.7 ps over 4.5 ns. The ring now settles for 2.5 ns (or 4 cycles) before the 12 measured cycles.
- **The 20 to 80% edges read 10 to 25% long.** At 200 steps a cycle the interpolation spans the whole edge, so the figure run uses a 0.5 ps step limit, within 1% of a 0.25 ps run.
- **The rest of the IP read 0.78 mW at tt over 30 ns.** Under uic the first step throws the bias core's gate line from its preset state, and the supply current comes back to 0.525 mW over about 150 ns. The run now lasts 80 reference cycles and averages the last 8, with a check that the two halves of those agree within 0.5%.
- **The rest run stopped at a 20 ps step limit.** The 100 Ω, 20 fF reference input is stiff at its edges, so it takes the loop bench's 4 ps limit.
- **The duty cycle at the spine input was 59.7 to 63.3% at every corner and ratio.** The ring node rises in 29 ps and falls in 51 ps (tt, N = 8), so it stays above vdd/2 for 57 to 59% of the cycle, and the 8/8 rvt input inverter (threshold 0.50 vdd) added about 4% on its slow rising output. The input stage is now 8 slvt p-fins and 6 sram n-fins (threshold 0.63 to 0.67 vdd) and the output stage 10 p-fins and 22 n-fins (0.47 vdd). The duty is 50.8 to 53.0%, the ring frequency moved under 0.2%, and the quadrature over 30 seeds rose to 3.68 ps at tt and 4.25 ps at ss (it was 2.97 and 3.33), because the weaker devices now drive the rising ck edge.
- **The quadrature bench failed its first time step at ff.** In the clean-clone CI run on 1ddeee1, seed 25 at ff in band 5 stopped at the initial time point on vctrl, and a standalone rerun with vtrack set by the tracking block's reset stopped at seed 15. A 1 GOhm shunt on every node, as in the lock decks, ran both seeds either way (1 TOhm before). benches/phases_quad.sp now has both: the block's reset sets vtrack as in the tuning bench, and the shunt is 1 GOhm.

## Drift after lock

- **The leg bench stalled at ss cooled to -40 °C.** benches/cp_legs.sp stopped 0.3 ns into its supply ramp on the bias start node, as it does at the cold ss crossings. The held code's current is read from the pump's operating point instead (benches/cp_held.sp), which gives the leg bench's currents at vdd/2 to four digits at the three corners and converges at every drift condition in about 2 s.
- **The held code lost its DN operating point at ss cooled under a weaker pump.** With the weight-32 leg at half its fins (the cp_leg32_half_fins fault), the drift cases at ss hold codes 37 and 39, and at -40 °C and 0.665 V their DN operating point failed from scratch in benches/cp_held.sp. Gmin and source stepping failed and the transient operating point stopped on the bias start node, so the blocks bench printed no drift figure and exited non-zero. Each side's operating point is now written out, and a run that fails is repeated with every node but the switch lines set to the levels of the side that converged. Both codes then converge at once, with 17.6161 and 17.6175 µA (code 37) and 19.2938 and 19.2954 µA (code 39) for UP and DN. The faulted bench at ss exited 0 with bw_min_mhz 4.83131 (`python3 -m edeclk.blocks --corner ss_125C_0v665 --workers 2` on a patched copy of 25e7e11, model from the block runs on the schematic). The unfaulted design finds both points at the first try, so its figures do not move.
- **A plain secant over vtrack ran out of runs at ss cooled.** The ring's frequency against vtrack is strongly convex (a floor and a device in weak inversion), so every step from vdd/2 landed on the same side of 1.6 GHz, and six runs ended 0.13% short. The search now steps in log frequency and keeps the bracket once it has one, and takes two to six runs a case before the two runs for KVCO.
- **The held code's bandwidth leaves the window at ss cooled and at ff heated.** The tracking path holds vctrl at vdd/2, but the ring's gain at that vctrl is set by the control device's share of the starving current and by its weak-inversion slope, and both move with the drift. Calibrated at ss and cooled to -40 °C at 0.735 V, band 0 is too fast even with the tracking device off, so vtrack rails at 0.037 V, vctrl settles at 0.364 V, KVCO rises from 5.44 GHz/V at the calibrated lock point to 12.34 GHz/V, the pump falls from 50.8 to 37.2 µA at code 44, and fc rises from 8.76 to 14.51 MHz at ratio 8 (limit 14). Calibrated at ff and heated to 125 °C at 0.665 V, vtrack rises to 0.527 V, KVCO in band 12 falls from 3.19 to 1.16 GHz/V, the pump rises from 72.3 to 105.5 µA at code 60, and fc falls from 9.79 to 5.67 MHz at ratio 4 (limit 6.5). Against the corner's own fc with vctrl at vdd/2 (10.16 MHz at ss, 9.67 MHz at ff) that is ×1.43 and ÷1.71, where the architecture gives drift at fixed vctrl ×/÷1.21. The tt calibration holds at 6.72 to 10.75 MHz, every case locks, and the least phase margin is 55.9° (ff, 125 °C, 0.665 V). Figures from `make drift` on 3c083fb (model with ring, pump and tracking path runs on the schematic).
- **Checks of that figure.** A KVCO step of 10 mV instead of 20 mV either side of the lock point, with the pump read at the lock point's vctrl instead of vdd/2, gives 14.50 MHz at the ss case and 5.70 MHz at the ff case, so neither the slope's step nor the pump's level explains the miss. The ss case's prediction holds on transistors with the tracking block driving vtrack (3.2009 GHz against 3.2 GHz, benches/drift_track.sp).
- **First attempt, a steeper pump bias.** The mirror resistors of the bias core (circuits/cp_bias.sp) went from 6 kΩ to 2 kΩ. At 6 kΩ they take the headroom of Nk1 at ss and 125 °C and flatten the unit current's rise with temperature. The held code's current now moves by 0.656 instead of 0.733 from ss at 125 °C and 0.665 V to -40 °C and 0.735 V (code 44), and by 1.582 instead of 1.460 from ff at -40 °C and 0.735 V to 125 °C and 0.665 V (code 60), on benches/cp_held.sp. The blocks bench gave drift bandwidth 10.93 to 13.36 MHz at ss (14.51 before), 6.01 to 8.86 MHz at ff (5.67 before) and 7.50 to 10.99 MHz at tt, with every other row held at the three corners (`python3 -m edeclk.blocks --corner C --dir DIR --fit FILE --workers 3`, 2 at ss and tt, on de6656f with that change alone, model with ring, pump and tracking path runs on the schematic). ss now holds, ff does not.
- **Second attempt, a larger control share.** On top of the first, the ring's control device went from 16 to 24 slvt fins and the tracking device from 20 to 12 (circuits/vco.sp), so the switched fins and the ring's frequency at vdd/2 are unchanged. The ring's gain at the lock point follows the control device's share of the current. With less reach, vtrack rails at 0.579 V at ff heated and vctrl rises from vdd/2 to 0.371 V, where the control device is further on. At ff the blocks bench gave 6.30 to 8.78 MHz with every other row held. At ss it failed two rows: relock took 3.03 µs (limit 3, band 0, code 26), and the drift search stopped because band 0 no longer rises with vtrack below about 0.07 V (3.8625 GHz at 0.037 and 0.072 V), so no drift figure was printed (same command with 1 worker, on 5b5a0ae). A scratch screen with 28 and 8 fins gave the same ratio of fc after to fc before at ff (0.596 against 0.568 with 16 and 20), because the tracking device rails in both.
- **Third attempt, the bias core nearer weak inversion.** On top of the second, the core resistor went from 10.4 kΩ to 16 kΩ, which raised the held code's rise from ff cooled to heated from 1.58 to 1.63 (benches/cp_held.sp, code 60) but cut the unit current by about 40%. At ff the drift bandwidth was 6.30 MHz again, because the trim scales the code with the unit current and only the ratio of its temperature drift is left, and the pump noise bench found no operating point, so the jitter and spur rows printed nothing (blocks bench at ff on 11ac4d3). It was dropped.
- **The first attempt is kept.** It holds drift_bandwidth_high at every corner, lifts the ff figure from 5.67 to 6.01 MHz and holds every other blocks row, so circuits/cp_bias.sp keeps the 2 kΩ mirror resistors, and the fits were made again with it and with the faster preset. On the pump bench at ss over 4 seeds (`python3 -m edeclk.pump --corner ss_125C_0v665 --seeds 4`, schematic) it gave a static phase error of 8.33 ps against 9.45 ps on de6656f (limit 25), but the unit current spread over the seeds widened from 1.104 to 1.208 µA to 1.233 to 1.390 µA, because the mirror's offset is less degenerated. The 30 seeds at every corner come from the pump bench of the clean-clone CI run (datasheet, static phase error over mismatch). The gap left at ff heated is the control device's weak-inversion slope, whose gm over current falls as 1/T (×1.71 from -40 to 125 °C), against a pump that rises 1.58 at most. Holding it needs a pump unit current taken from a replica of the ring's control device, or a tracking input that scales the ring's current rather than adding to it.

## Tracking onset and reset

- **vtrack had not reset by the first band count.** With a 36-cycle wait, the first band count opened 106 ns
  after track_en fell. From either end of its usable range, vtrack takes 220 ns at ss to come back within 2 mV
  of its reset level, 148 ns at tt and 91 ns at ff (benches/track_reset.sp, schematic). The step deck's own
  reset starts 0.1 V inside the rails and is timed to 1 mV, so it never tested that criterion. The wait before
  the first band count is now 96 cycles, which gives 256 ns from track_en's fall to the count's opening. The
  blocks bench fails when the reset from the worse end takes longer than that.
- **The onset's offset was read before its peak at ss.** At ss the OTA sinks at most 24 nA, so the band residual
  at ratio 6 clips the ramp, and the standing offset sits on a plateau that peaks 964 cycles after the onset.
  The first 1200-cycle run found its peak in the last quarter and printed no figure. The run is now 4800
  cycles long (6.92 ps at ss, ratio 6).

## Tracking enable

- **Nothing drove track_en.** The logic ended at restart, so the tracking path that the drift rows count on never turned on. The sequencer now drives track_en from a flip-flop, high only while locked.
- **The gain step fell with preset.** The filter's gain-step steering then let go of the preset divider's current before the preset gates had opened, and that current kicked vctrl at closing. The gain step now falls one edge after preset.
- **The static offset case moved off its offset.** Once the plant took track_en, the main loop followed the tracking onset's ramp, and the lock point 200 cycles after lock moved by −3.65 ps at tt, +7.17 ps at ss and −2.92 ps at ff on both offsets (logic bench on commit 58746dc, model plant on the committed fits). That case judges the lock detector, so it holds vtrack at its reset level. The onset's standing offset belongs to the static phase budget.
- **The cut closing missed the last preset cycle.** The closing case timed its second request from the model's sequence, which still waited 36 cycles. It now times it from the first preset cycle that it sees.

## Tracking in the lock run

- **vtrack's move read from before the release was half the fitted move.** The reset switch kicks vtrack down by about 50 µV at tt as track_en rises, and the OTA then integrates about 2.8 µV a reference cycle with vctrl 30 mV above vdd/2, so over the 40 cycles after the edge the net move was about half of the gm·Δv·t/C move. The move is now read from the first whole reference cycle after the release, and the kick is printed apart as track_release_step_mv.
- **The loop bench's tt run ended with no figure after 3359 s of step run.** The vtrack check sized the move from the fit's OTA gm and capacitor, but the loop bench characterises no tracking path, so its fit holds none and the bench stopped at its analysis. The check now asks that vtrack's level over each reference cycle after the release moves the way vctrl's offset from vdd/2 asks, which needs no fit. The saved waves of that run pass it in 38 of 38 cycles.

## Gain-step bias branch

- **The copy's channel charge moved vbn by 8 to 11 mV.** The first branch took its copy's gate straight from vbn and cut the copy at its drain. As the cut closed at a write or opened at closing, the copy moved between triode and saturation and its gate gave or took about 25 fC, so vbn moved 10.9 to 11.6 mV at a write and 7.3 to 8.5 mV at closing, and vbpr followed by up to 8 mV (`benches/lpf_closing.sp` at the three corners, schematic). A dummy of 64 to 96 fins swung against the cut nulled the net charge but left a spike of 3 to 7 mV, because its edge and the copy's drain moved 100 ps apart. The copy's gate now sits behind 5 kΩ and 2 pF with an 88-fin dummy on it, and vbn and vbpr move by under 0.4 mV at every corner, apart from vbpr's 0.9 mV at a write at ss, which vctrl's own move to the preset level makes with the old lpf too.
- **The closing bench stalled on the bias start node.** With the first branch, the new closing bench stopped at the write edge at tt and ff with "timestep too small" on the bias start node, and a 100 ps step limit did not help. A charge tolerance of 1e-18 C runs it at every corner. It also moved the closing kick of the old lpf at ff and level 0 from -0.026 to -0.071 mV, so the default tolerance had hidden about 0.04 mV there.
- **The source ran on into the released divider.** Steered from the branch's enable, one stage after the rails, the source still fed the divider for about 30 ps after the rails let go, the hold switch passed that charge to vdump (up to 4.8 mV), and vctrl moved 0.10 to 0.16 mV at the upper level. The steering now takes the gate lines, so both mirrors turn with the rails, and vdump moves 0.64 mV at most.
- **The branch at the pump's density cut the steps by 13% at ss.** With 256-fin diodes the p diode's drop left the copy at 0.22 V and the p copy at 0.27 V across them at ss and 125 °C, near the edge of saturation, and the steps fell from 67.1 and 64.2 mV to 58.2 and 56.4 mV, which would have raised the bandwidth at ss by as much. At half density the steps sum to within 2.2% of the always-on mirrors' at every corner.
- **A 40 ns filter on the copy's gate slowed the down step.** vbn dips by about 3 mV while vctrl steps down, and a sink behind a slow filter lags that dip, so the down step took 82 ns at ff against 62 ns before. A 10 ns filter gives 72 ns at ff and 86.9 ns at ss (84.5 ns before), within the 40 reference cycles at ss.
- **The vctrl gates' own charge showed at the lower level.** With the sink no longer kicking at closing, the lower level still moved vctrl by -0.13 mV at 1 ns at ff, and level 0 by -0.065 mV, from the n gate's larger charge at a low level. The p gate went from 64 to 76 fins, and the kick is now within ±0.09 mV at 1 ns at every corner and level (figures in `doc/pump.md`, gain step).
- **The sink's steering stalled the pump DC bench.** The first steering gate turned the sink onto the divider through a 16-fin series pull-up into its 160-fin switch, and 13 of 30 seeds of `benches/cp_dc.sp` at tt stopped on the bias start node 40 ps after the 50 ps gain_dn edge, with a 1 ns and with a 200 ps step limit (`edeclk/pump_dc.py`'s runs on 56fb3cf, schematic). The old lpf ran those seeds at the first try, and so did the new one with the sink's switch on the pin. The pull-up is now 48 fins, seeds 4, 7, 9 and 12 run at the first try, and the closing and preset figures move by under 0.01 mV and 0.3 ns.
- **The gain step's ratio to the pump spreads by more than 3% over seeds.** At mid-window the mean of the sink's and source's steps over the pump's current a weight at code 125 has a sigma of 2.03% at tt and 1.44% at ss over seeds 1 to 30, and lies between -4.1% and +4.3% of its mean at tt and within -3.0% at ss. At ff 8 seeds ran, with a sigma of 3.19% and a worst of +5.4% (the mid-window runs of `edeclk/pump_dc.py` on b02f50f, `benches/cp_dc.sp`, schematic). Each stage of the branch adds its own threshold offset at half the pump's density, where gm over current is high, and the unit copy's offset is shared by both steps. Four times the fins at four times the length in the diodes and mirrors keeps their density and headroom and halves their offsets, and a larger copy halves its share, at sixteen times the gate area. It was not done here.
- **Six of the first fourteen seeds at ff still stall the pump DC bench.** With the 48-fin pull-up, seeds 4, 6, 7, 9, 11 and 12 of `benches/cp_dc.sp` at ff and mid-window stopped on the bias start node 40 ps after the gain_dn edge at 4.2 µs with either step limit (on b02f50f, schematic), while every seed at tt and ss ran at the first try. The stall follows the sink's steering edge, where trap's default charge tolerance lies far above the start node's charge of about 0.2 fC. `edeclk/pump_dc.py` now repeats a stalled run with a 200 ps step limit and a charge tolerance of 1e-18 C, and `make pump-dc` on 4cc95b2 ran every seed at every corner, 22 ff runs on the repeat (schematic).
- **The preset deck stalled at ff.** With the gain-step branch on while preset is high, `benches/loop_preset.sp` at ff stopped 3.28 ns into its supply ramp with "timestep too small" on the bias start node, so the pump bench at ff printed no figure (`signoff sim signoff/edeclk.toml pump --corner ff_n40C_0v735` on 21b744a). A charge tolerance of 1e-18 C and a gmin of 1e-13 stalled at the same point, and a 0.2 ns step limit ran through. The pump and loop benches now repeat a stalled preset deck with that limit, as they repeat a stalled lock run.
- **A larger unit copy kicked vbn by 2 mV at closing.** As the second attempt on the ratio, the p diode, p copy, n diode, sink and source took four times the fins at four times the length, and the unit copy went to 1024 fins at 4 µm with its dummy at 352 fins at 4 µm, so every device kept its density and headroom and halved its threshold offset (c4de0c4). Over seeds 1 to 30 at mid-window the ratio at code 125 spread 1.64% sigma at tt (worst ±3.46%), 1.24% at ss (worst −2.58%) and 2.13% at ff (worst +4.44%, −4.17%), all 30 seeds at each corner (`edeclk/pump_dc.py`'s mid-window runs, schematic). But the copy's channel, sixteen times larger, moved vbn by 1.8 to 2.3 mV at closing and still 0.40 to 0.76 mV 100 ns later, and vbpr by 0.47 to 0.82 mV 100 ns later, against 0.03 to 0.29 mV before, and by 3.1 to 3.6 mV at a write (`benches/lpf_closing.sp` at every corner and level, schematic). The closing kick on vctrl stayed within ±0.094 mV. The branch went back to its first sizes (76347b5). With the copy at its first size and only the diodes and mirrors enlarged, the same closing runs gave the figures of before within 0.01 mV (vbn at most 0.29 mV and vbpr at most 0.38 mV at closing, kick within ±0.085 mV), but the ratio spread 1.82% sigma at tt with a worst of +4.46% (a scratch copy of the tree, the same runs at tt only, schematic), against 1.55% in the scratch run that first proposed it. The copy's own offset is then the branch's largest term, so the next attempt needs a larger copy whose channel charge does not reach vbn.
- **The filter alone cannot hold the ratio within ±3%.** In the second attempt's runs the gain step over the DN current at code 125 spreads 1.28%, 1.11% and 1.58% sigma at tt, ss and ff, while UP over DN at code 125 spreads 2.34%, 1.68% and 3.23%. The trim sees the mean of UP and DN, so half of the pump's own UP-DN mismatch reaches the ratio, about 1.2% sigma at tt and 1.6% at ff, which over 30 seeds already nears ±3% at ff. A tighter UP match at code 125, from the replica and its amplifier, is needed besides a tighter branch.
- **The pump DC bench's stalls at ff came from the charge tolerance.** Seeds 4, 7, 11, 12, 18, 20, 26, 27 and 29 at ff and mid-window stopped 40 ps after the code, DN and gain_dn edges at 4.2 µs with "timestep too small" on the bias start node, at 1 ns and again at 200 ps, on the second attempt's circuit. With a charge tolerance of 1e-18 C, which the pump bench and the closing deck already set, seed 4 ran through at 1 ns and at 200 ps, and the two agreed within 1e-5. Trap's default tolerance (1e-14 C) lies far above the start node's charge of about 0.2 fC. `edeclk/pump_dc.py` now repeats a stalled run with 200 ps and 1e-18 C, and all nine ran at the repeat (about 90 s each against 17 s). On the kept circuit (76347b5) 12 of the 30 seeds at ff and mid-window stalled and all ran at the repeat, and the ratio there spread 2.68% sigma, worst +5.41% and −4.99%, the first attempt's figure at ff over every seed. A 50 ps limit alone was stopped before it reached the edge.

## Slow cold crossings

- **One failed run emptied a whole crossing.** The crossings study ran the blocks bench's characterisation at a
  crossing as one pool that gave up at its first error, so at ss and −40 °C a single run left the bias, pump,
  filter, ring, phase buffers, divider and loop model without a figure (4 of 23 checks passed at 0.665 V and 3 of
  22 at 0.735 V on be36b7c). Each run now stands apart, and every block prints what its own runs give.
- **The tuning deck lost its operating point at ss, −40 °C and 0.665 V.** With the ring's rails at zero and the
  tracking path powered in reset, gmin stepping, source stepping and the transient operating point all failed
  (every node NaN, "trouble with node vctrl") at vctrl 0.3767 V in all 16 bands and at 0.2442 V in bands 4, 5
  and 7. At 0.735 V every point ran. The deck's 1 mΩ between the block's output and vtrack is the likely cause.
  With 1 Ω in its place, or with the block unpowered, band 0 at 0.3767 V finds its operating point, and with
  1 Ω it reads 4.16963 GHz (scratch copies of `benches/vco_tune.sp`, that one point only, schematic). The deck
  is left as it is, because the committed fits are stamped with it.
  The study instead repeats such a run with vctrl and vtrack set ahead of the operating point (.nodeset at the
  vctrl source's level and vdd/2), which reads the same 4.16963 GHz there and 3.70878 GHz either way at
  0.3325 V, where the deck runs without it.
- **Every leg run at both slow cold crossings stalls at 0.3 ns.** `benches/cp_legs.sp` stops on the bias start
  node in its supply ramp, as before, and the 100 ps step limit that the blocks bench already repeats it with
  runs all eight leg runs at each crossing, at about 5 minutes each.

## Blocks bench run time

- **Drift cases waited for a call that never came.** The first single pool queued a drift case only in the same pass that calibrated its ratio on the part of the table measured so far. A case whose condition's DC run came in after that pass was never queued, so every run of the case was left to the rows on the whole fit, one at a time after the pool (unit test with stand-in runs). Each pass now queues every made case whose DC run is in, and moves the DC runs that a made case waits for to the front.
- **The model's runs in spawned workers imported the parent's main script again.** A spawned worker re-runs the parent's main module, and a parent started from standard input or a wrapper script could not start one. The long model runs now go to a plain child interpreter that imports only the blocks bench and exchanges the fit and the result as pickles.
- **One ring run for a band's tuning points did not settle.** A try kept one ring running and stepped its control input between points (an alter of the vctrl source in a paused transient), so that each point would be timed without its own 2 ns start. The deck's vctrl source drives the ring through 1.3 kΩ and 2.2 pF, a time constant of 2.9 ns, and 3 ns after a step from 0.35 V to 0.4 V vctrl stood at 0.3825 V, with the ring at 3.13 GHz against 3.32 GHz from the point's own run (band 2 at tt, scratch copy of `benches/vco_tune.sp`, schematic). Settling each point to within 0.05% of its frequency would take about 15 ns, five time constants, against the 2 ns start it saves, so every point keeps its own run.
- **An earlier first pause saves little of the tuning table.** A first pause that comes after the timed edges leaves every printed figure of the run as it was, since the steps up to it are the same. Band 2 at 0.35 V at tt with its first pause at 2.9 ns printed the same figures to the last digit for 2.25 s of CPU against 2.87 s. Most points of the table are timed after 4 ns, though (band 15 at 0.2 V at tt reads its edges by 6.0 ns), so with the point below in the same band as a lower bound on the frequency the pause would cut 3.6%, 1.4% and 8.6% of the table's simulated time at tt, ss and ff (from the committed fits). That is about 1% of the bench, and it would restamp every fit, so the deck is unchanged.
- **Saving only the timed vectors changed nothing.** A `.save` of ck0, p0, vdd_ring and the four supply currents gave the same figures and no CPU change beyond the machine's spread (one run of each, bands 2 and 15 at tt).

## Pump bench from operating points

- **The pump bench's settling stalled at ff and cost a third of its time points.** With 5 ns steps through the settling, seeds 2 and 3 of the first four at ff stopped on the reference buffer's inner node 23 ns and 1.19 µs into their run and ran again with 1 ns steps, and on seed 1 at tt the settling took 31% of the time points (the former deck at 633acba, schematic). Each block now starts from its own operating point, which is the state the settling ended in, so no block settles by transient.
- **An operating point from the bias and pump nodes alone took gmin stepping.** With nodesets on the preset state's bias, replica and follower nodes only, every block's point took about 800 Newton iterations of gmin stepping, against about 1100 for the rest of the block's run. A seed's point now starts from every node of the nominal point of the same block and takes about six.
- **Gmin stepping left the enabled PFD with its reset loop at mid-rail.** With the PFD enabled and the clocks low, the point that gmin stepping found had UP and DN at vdd and the reset node at 0.38 V at tt, which the PFD never holds. The same happened from the point of the block before, whose code differs. Each nominal point is now found from the same block's point with the PFD in reset, with the enable, the reset line and the flip-flops' third stages set to their cleared levels, and every start is checked for UP and DN low and the reset released.

## Whole-deck lock at tt

- **The first tt lock runs with the tracking release stopped before their deck.** Carried on 41 cycles past the edge on which the logic raises locked, the tt run needs 171 closed cycles, and the bench still held it to the 143 that the 4 ps limit allowed, so both runs ended with no figure after their characterisation and plan (`python3 -m edeclk.lock --corner tt_25C_0v70` before 1bd1d9f, schematic). The count now follows the CPU per cycle of the step limit in use, 186 closed cycles at tt.
- **The pump bench's preset deck lost a parameter.** The late start reads the preset deck's state at t_late, which the pump bench, sharing `benches/loop_preset.sp`, does not set, and the pump bench's own test of the parameters that deck reads failed. The deck now sets t_late to 0 ahead of the bench's parameters, which replace it, and only the loop bench reads the late state.
- **The new step limit stalled at tt late in the run and at ff at once.** With a fiftieth of a ring period (6.05 ps) the whole deck at tt stopped at 288.9 ns, 109 closed cycles after closing, with "timestep too small" on node ref, in the run that starts four preset cycles before closing (`python3 -m edeclk.lock --corner tt_25C_0v70` on 1bd1d9f, schematic), while the run with the whole preset and the same limit ran all 171 cycles. At ff (6.25 ps) a short run stopped at 0.47 ns on node band0, as a 6 ps limit had before the preset network's drive was mended. The repeat at 3 ps takes about 850 steps a cycle, so a late stall costs nearly twice the run, and the tt repeat was stopped unfinished. A stalled run is now repeated with the 4 ps limit that ran every corner's lock run before (637 steps a cycle), and with 3 ps only if that stalls too. That run also took 10.2 Newton iterations a step against 5.1 in the run with the whole preset, so the late start is no longer the lock run's default. The stall at tt in the run with the late start is not mended, and the 4 ps repeat has not yet been run there. That start is left only as the loop bench's comparison option (`--preset-cycles`), and the stall is on the pending list.

## Loop bench at ss and ff

- **The ff lock run paid its start three times.** With the fiftieth of a ring period (5.90 ps) the whole deck at ff stopped at 0.31 ns on node ref, at the first reference edge, and its 4 ps repeat stopped at 86.0 ns on node ref, 0.8 ns after closing, after the whole preset. Only the 3 ps repeat ran through (`signoff sim signoff/edeclk.toml loop --corner ff_n40C_0v735` on 7d41e5a, schematic). By ngspice's own clock the two stalled attempts took 13.5 and 419 s and the 3 ps run 1626 s, 8% more together than the lock run's 1895 s of CPU. The ff run now starts at 3 ps and runs once. On a8d8d4c it ran through with the same 485,850 Newton iterations and every figure of before, and the bench took 1745 s of CPU against 2214 s (run one after the other, not side by side). A repeat that carries on from where the run stalled would keep the cheaper limits for most of the run, but ngspice 45 cannot change the step limit of a paused transient, so it was not tried.
- **KLU moved the ring's phase at restart in the lock run from preset.** The first 30 closed cycles of the tt lock deck (the deck and start state of the loop bench at tt on 7d41e5a, run to 160 ns, schematic) took 440 s of CPU with `.options klu` against 489 s with Sparse beside it, with the same 27,332 time points, 0.5% more Newton iterations and the same closing state to six digits. But the ring, which starts from its operating point, had its first ck0 edge 97 ps later, so fb's first compared edge came 996 ps late against 868 ps and the closed cycles differed by up to 129 ps, and the short run could not show the lock error. The whole tt deck on KLU (same deck, 1239 s of CPU, not beside the Sparse run's 1463 s) read lock_error_ps 5.574 against 5.531, step_error_pct 2.326 against 2.229 (against the model refitted from that bench's own block runs), the same power to four digits and the same tracking onset except track_error_max_ps 10.16 against 9.94, and its last 20 cycles lay within 0.05 ps of the Sparse run's. The plan covers every phase of the ring at restart, so every lock deck now uses KLU, and the start figures at tt and ff follow the solver's rounding.

## Quadrature fault

- **The quadrature fault was caught at tt alone.** With bank 6's band1 and band2 lines crossed, the phases bench read 8.08 ps at tt but 3.90 ps at ss and 5.75 ps at ff (faults phase of the clean-clone CI run on f94771b). The bench tunes to 3.2 GHz in band 0 at ss, where every band line is off, so no slip in a bank's band lines can show there. Bank 6 left out of the ring read 9.84 / 4.77 / 12.28 ps at tt / ss / ff, since in band 0 a bank adds only its switches' off-state load, and the bank moved to p7 gave 15.56 and 19.45 ps at tt and ff, but at ss the bench found the spacings still moving after its settling time and printed nothing. Crossing stage 2's vctrl and vtrack pins moved the spacings by under 1 ps, and the outn pull-up at 48 fins gave 5.93 / 6.23 / 5.43 ps. The fault is now the outn pull-up drawn with its unit count as its fins (16 for 64), which reads 20.02 / 21.41 / 18.35 ps and fails at every corner (each a patch on a copy of f04a42d or d89831c, `signoff sim signoff/edeclk.toml phases` at the three corners, schematic).
