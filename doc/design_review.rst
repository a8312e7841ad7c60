Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults they could show. A second review of the plan added the cases SR1 to SR5. Every case below holds for the plan as first written, and the architecture carries the fix. Where the test or run that covers a case is not built yet, the table names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The trim formula lacked 2π. A K_trim of 126 gives code 7 at a count difference of 17, below the least allowed code, so every corner ends in cal_fail.
     - serious
     - fc ≈ K_trim · fref · (Iunit / 2 Igain) · (R / Rpreset) / (2π · 256), K_trim about 2450 in 12 bits, code range tied to the count-difference range.
     - bandwidth_low and bandwidth_high from the blocks bench at every corner (8.7 to 10.3 MHz), and the logic bench's case with a known gain and its expected code.
   * - DR2
     - A one-sided binary band search leaves a whole step. At tt and ratio 8, band 2 at 3.19 GHz counts 31 and is rejected, and band 1 at 3.64 GHz needs vctrl near 0.17 V, outside the window.
     - serious
     - Count the neighbouring band and keep the nearer one, leaving at most 11%. A search that ends at band 0 still slow or band 15 still fast sets cal_fail.
     - relock from the blocks bench at every corner, where the model calibrates every ratio 4 to 8 and counts any ratio that cannot lock inside the window (``calibration_problems``, 0 at every corner), and the logic bench's case with the target between two bands.
   * - DR3
     - Bank capacitors move with cap_scale and device capacitance does not. At ff band 15 lands near 1.86 GHz, and at ss the widest step grows to 19%, so a 20% span overlaps its neighbour by only 4%.
     - serious
     - Every band spans at least 30% over the window at every corner, and the bank is sized from the measured spread with cap_scale. The bank stays at four bits.
     - range_low, range_high and band_overlap from the blocks bench at every corner, with cap_scale in every run. The crossings note (``make crossings``) gives the least overlap at every crossing, from runs on be36b7c and, for the two cold ss crossings, on 90692d5 (schematic).
   * - DR4
     - The preset reached C1 only through R, a time constant of 100 ns (144 ns at ss). C1 is still 36 to 52 mV off when the loop closes.
     - moderate
     - Preset gates on both vctrl and the node between R and C1, about 21 ns (30 ns at ss).
     - The blocks bench measures the preset settling at every corner and the model's relock uses it. With C1 doubled for the resized ring it settles in 197 ns at tt and 257 ns at ss. The logic waits 72 cycles before each gain count and 72 + 8 before the first band count after a relock, and the logic bench requires the unsettled part of the step to move every count by under half an edge (0.32 at most, at ss).
   * - DR5
     - 128-cycle gain counts are too coarse. Δcount near 17 with two counts of ±1 gives ±12%, ±17% at ff and -40 °C, so bandwidth_low falls to 6.2 MHz and bandwidth_high reaches 14.1 MHz at ss.
     - serious
     - 256-cycle counts and a 30% band span, so Δcount stays at 20 or more.
     - bandwidth rows from the blocks bench with both gain counts one off either way, and the logic bench's cases at counts one off.
   * - DR6
     - The lock detector had a dead band. A loop 1% off slips once in 100 cycles, so clean windows fit between slips and locked is never cleared. A loop 3% slow never trips loss of lock.
     - serious
     - Locked after 16 exact windows, loss of lock on any miss, and a 2 µs timeout that sets cal_fail.
     - The logic bench's cases with a 1% offset, a 3% drift after lock and no lock within the timeout.
   * - DR7
     - Charge sharing in the pump. With drain switches and no dump node the idle source nodes swing to the rails, an 11 ps offset at code 16, and the static phase budget sums to 27 ps.
     - serious
     - Each leg is steered between vctrl and a dump node held at vctrl by a unity-gain amplifier.
     - The pump is built with the dump node. The static_phase row is not built (``edeclk:spec:static_phase``).
   * - DR8
     - Pump mismatch at the least code. Single-instance units at code 16 give a worst case near 22% over 30 seeds and 29.5 ps of static phase error.
     - serious
     - Units of two instances, codes from 24, Iunit about 1.2 µA with R 2.6 kΩ and C1 32 pF, reset overlap of 40 ps or less.
     - The pump is built from two-instance units. The static_phase row with 30 seeds is not built (``edeclk:spec:static_phase``).
   * - DR9
     - The loop filter resistor's noise was under-budgeted, 1.3 ps at 8 kΩ against 0.5 ps.
     - moderate
     - R lowered to 2.6 kΩ and its share set to 1.0 ps.
     - The jitter row with noise by source is not built (``edeclk:spec:jitter``).
   * - DR10
     - The closed-loop run would not fit its time. About 1500 instances at a fixed 1 ps step is two hours a corner.
     - serious
     - Trap with steps of up to 6 ps from a small preset error, with the two-run fallback where a corner cannot settle in 30 minutes.
     - The loop bench prints ``loop_cpu_s`` at every corner. With merged devices the whole transistor run took 794 s of CPU at tt, 1133 s at ss and 480 s at ff in a clean-clone CI run, so the two-run fallback was not needed then. With the per-leg pump and whole plans the ss plan of 259 cycles needs 1960 s of CPU, so ss takes the two-run route (RR5).
   * - DR11
     - Quadrature spacing with single-instance devices. A 15 mV offset moves a device's current by 22%, and the worst of 30 seeds is near 9 ps against 6 ps.
     - serious
     - Ring and phase-buffer devices built from eight or more repeated instances.
     - The ring and phase buffers are built that way. The quadrature row with 30 seeds is not built (``edeclk:spec:quadrature``).
   * - SR1
     - Band search judges a band at vdd/2 alone, while the range rows accept a frequency anywhere in the window. At ff band 15 may reach 1.6 GHz only below vdd/2, so ratio 4 ends with band 15 still fast and cal_fail. Band 0 at ss fails the same way at 3.2 GHz.
     - serious
     - Band 15 at ff must lie below 1.6 GHz and band 0 at ss above 3.2 GHz at vdd/2, each with two counts to spare. The calibration sequence runs at ratios 4 and 8 at every corner.
     - The resized bank puts band 0 at ss at 3.59 GHz and band 15 at ff at 1.42 GHz at vdd/2 (ring runs on the schematic). The logic bench calibrates at ratios 4 and 8 on each corner's fitted ring, and the blocks bench's model at every ratio.
   * - SR2
     - A supply or temperature change after calibration can break lock. At ss the search can leave the band 12.6% fast, and a supply drop to 0.665 V speeds the ring by about 5%, so the loop needs 18% of tuning and has 15%.
     - serious
     - Band span and steps cover the worst search error plus the full supply and temperature drift, checked by holding the calibrated codes and sweeping supply and temperature from each extreme.
     - ``make drift`` holds the codes calibrated at each corner and moves supply and temperature to the ends of their ranges (``doc/drift.md``). Every tt and ss case holds. A loop calibrated at ff and -40 °C holds to 125 °C at 0.735 V, but at 0.665 V only to 25 °C at ratio 8 and 75 °C at ratio 4, and then loses lock and recalibrates (``drift-after-lock``).
   * - SR3
     - Nothing could restart the divider for the aligned start. pfd_en resets only the PFD, so a free-running divider closes the loop with up to 2.5 ns of phase error on top of the frequency error.
     - moderate
     - The divider has a ``restart`` input. While it is high the divider is held, and the first fb edge follows its release by a fixed count of input edges. The top level has a ``restart`` port.
     - The loop bench releases ``restart`` to set its start phase error and prints ``start_error_ps``, and the model starts its comparison run from that phase error.
   * - SR4
     - The four-stage ring can latch in the static pattern 0,1,0,1,... at power-up, and no bench tried it.
     - serious
     - A start-up run of bias and ring from a supply ramp with no initial conditions, and from the latched pattern, at every corner and at the band extremes with preset on.
     - The blocks bench starts the ring from a supply ramp and from the latched pattern in bands 0 and 15 with vctrl at the preset level, at every corner, and prints the failures (none).
   * - SR5
     - The static phase bench left out leakage through the off preset gates. With the divider node at a rail, 290 nA of leakage uses the whole 25 ps at code 24, and the gates are wide.
     - serious
     - While preset is low the divider node is held at the dump amplifier's output, so the off gates see almost no voltage. The pump bench includes the filter and its preset network, also at ff and 125 °C.
     - The pump bench runs the filter with its preset network off and reads the leakage into it in an idle window at each level. Run once at ff moved to 125 °C over 30 seeds (``make leakage``, schematic), the largest leakage into the filter was 11.6 nA, worth 0.50 ps at the least code in use, and the static phase error was at most 14.96 ps. That figure is the whole idle leakage (pump switches, preset gates and amplifier inputs), not the preset gates alone.

Review of the first loop
------------------------

The first loop was reviewed after it locked at tt, by reading every circuit and bench and by short single-block runs at one corner each. Its cases are LR1 to LR5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - The dump follower does not hold vdump at vctrl. Its single-instance devices give +18 mV at 0.2 V and −30 mV at 0.465 V at ss (−66 mV at code 125), and 55 mV over 30 seeds at tt. Each parked drain node dumps C·(vdump − vctrl) onto vctrl at every pulse, 21 ps of static phase at ss with no mismatch and 33 to 37 ps at an ss seed.
     - serious
     - A follower of merged multi-unit devices with the gain and current to absorb the idle imbalance, less parked capacitance, and Cpark·(vdump − vctrl) budgeted in the static phase stack within 3 ps over 30 seeds.
     - Fixed. The follower is a single stage of 256-unit rvt pairs on 460 µA tails. Over 30 seeds its offset times the parked charge is worth at most 1.83 ps at tt, 2.42 ps at ss and 1.46 ps at ff at both window ends and codes 24 and 125 (``make pump-dc``, doc/pump.md, schematic). static_phase is measured through the real PFD with the follower's mismatch in every seed by the ``pump`` bench, at most 17.1 ps at tt, 24.0 ps at ss and 14.7 ps at ff over 30 seeds in the runs of the doubled-wire study at single load (schematic).
   * - LR2
     - The constant-gm bias spreads 3.4:1 under mismatch. At code 24 the UP current runs from 11.6 to 39.4 µA over 30 seeds at tt, low-bias seeds reach 21.8% UP−DN mismatch and high-bias seeds land the trimmed current 21% high at ff.
     - serious
     - A bias core whose unit current holds within about ±15% over 30 seeds, with the least code judged as a current as well as a count.
     - Fixed. The bias core has K of 64 with a degenerated 128-unit mirror, and the unit current spans -12/+8% at tt, -7/+5% at ss and -16/+11% at ff over 30 seeds, the cold corner just outside ±15% (doc/pump.md, schematic). The gain-step currents over 30 seeds are in the same table. The ``pump`` bench prints the unit current's spread and the static phase at the lowest-bias seed at every corner.
   * - LR3
     - The band plan cannot close at ss. Band 0 at ss starts 13.4% fast, the loop slips cycles for 30 cycles and is still 396 ps off after 100.
     - serious
     - The band plan of the Budgets section, sized from the measured corner spread, with the codes kept in 24 to 125.
     - range_low, range_high and band_overlap from the blocks bench and lock_corners from the loop bench at every corner, and the logic bench's calibration at ratios 4 and 8 on each corner's fitted ring. The ring was resized (lvt drivers, a 26-fin control device, an 8-fin rvt floor, an 8 fF bank unit) and the filter scaled for its doubled gain.
   * - LR4
     - The lock run cost 51 to 55 CPU minutes a corner with 1600 instances at a 4 ps step, and CI took 59.5 minutes with one bench.
     - serious
     - Every device of k unit instances is one instance with k times the fins and a threshold sigma of vt_sigma/sqrt(k). The ring bench gave the same frequency (3.16687 GHz in band 2 at tt) in a fifth of the CPU time.
     - ``loop_cpu_s`` from the loop bench at every corner, at most 1800 s, and CI's wall time printed by ``.ci/run``.
   * - LR5
     - Band 0 at ff reaches 7.3 GHz at the window top, so at ratio 4 fb runs near 1.9 GHz and a counter sized for 1.25 GHz can miscount during band search.
     - moderate
     - The fb counter counts correctly at the highest fb that band search can meet.
     - The logic bench's case at that rate, 1.975 GHz for the resized ring's band 0 at ff at the window top. flow_setup with the fb clock at that rate is not built (``bench-flow``).

Review of the revised plan
--------------------------

The changes made after the first loop were reviewed by reading and hand arithmetic with a linear third-order model of the trimmed loop. Its cases are AR1 to AR5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AR1
     - Halving fb with a toggle stage and doubling the count windows takes relock to about 4.5 µs. Keeping the windows and dropping the toggle's bit halves Δcount, and ±1 on each count is ±20% of bandwidth.
     - serious
     - The windows stay as planned, and either the counter runs at the full fb rate or the toggle's state is read as the count's least bit.
     - relock from the model with the logic's sequence (blocks bench), and the logic bench's case at the highest fb. flow_setup at the counter's clock is not built (``bench-flow``).
   * - AR2
     - A start frequency error must first charge C1, so 3% needs 85 to 95 closed cycles at tt and 130 to 140 at ss, and the first loop's 100 cycles left 396 ps at ss.
     - serious
     - The loop closes from whichever of vdd/2 and vdd/2 ± the gain step counted nearest the target, and the run's length is set from the measured start frequency error.
     - lock_corners from the loop bench, which prints the start frequency error and the number of closed cycles at every corner.
   * - AR3
     - Both parked drain nodes dump charge onto vctrl, about 0.67 ps a mV, and halving the pump unit doubles it.
     - serious
     - Where a band's gain doubles, R and the gain-step current are halved and C1 and C2 doubled, with the pump unit kept at about 1.24 µA.
     - The follower's offset and static_phase over 30 seeds from the pump bench, which is not built (``bench-pump``, ``edeclk:spec:static_phase``).
   * - AR4
     - A 4.7:1 bank leaves out the two spare counts at the bank ends. Band 0 at ss lands at 2.99 GHz, counts 29 or 30 at ratio 8 and ends in cal_fail.
     - serious
     - The bank is sized with the margins at both ends, band 0 at ss at 3.4 GHz or above and band 15 at ff at 1.5 GHz or below at vdd/2.
     - range_low, range_high and band_overlap from the blocks bench at every corner, and the logic bench's calibration at ratios 4 and 8 on each corner's fitted ring.
   * - AR5
     - A device never built from units could be relabelled as k units and have its sigma cut with no added area.
     - moderate
     - A unit keeps its first-loop size, and k counts fins over that unit's fins.
     - The sizing comments in ``circuits/`` give k for every merged device. The mismatch benches that use it are the pump and phases benches, not built (``bench-pump``, ``bench-phases``).

Review of the release candidate
-------------------------------

The release candidate that signed off at three corners was reviewed by reading its circuits, benches and logic, and by separate runs of single blocks. Its cases are RR1 to RR6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR1
     - Every leg shared one 24-fin switch pair, while the replica's half-size switch matched code 24 only. At code 125 at ss with vctrl at 0.465 V the switch dropped 40 to 48 mV, and UP fell 24% below DN on average and 31% at the worst of 30 seeds. The reset overlap at ss was 59.5 ps, so mismatch alone was worth 11.6 ps at code 24 and 21.6 ps at code 125.
     - serious
     - Each leg has its own UP and DN transmission gates at one fin per weight, and the replica is one leg at the same density with its own switches, so the switch drop is the same at every code. A weight-64 replica with a folded amplifier holds the replica within a few mV of vctrl at both window ends. The PFD's reset is one gate shorter and its delay is starved from the pump's bias, so the overlap barely moves over the corners.
     - The pump's 30-seed DC run at codes 24, 33 and 125 at both window ends and mid-window at every corner (``make pump-dc``, doc/pump.md, schematic): worst UP-DN mismatch -9.4% at tt, -9.0% at ss and -12.7% at ff, every seed included (seed 22 at ff at 0.535 V run with a 200 ps largest step after its 1 ns run stalled). The PFD's reset overlap from benches/pfd_transfer.sp is 30.9, 35.6 and 31.2 ps at tt, ss and ff (schematic). static_phase from the ``pump`` bench at every corner, 9.54 / 9.96 / 11.03 ps at tt / ss / ff in the clean-clone CI run on da370eb, 11.4 / 11.8 / 13.2 ps with the wire loads doubled and 8.83 ps at ss with the fast passive spread (schematic).
   * - RR2
     - The preset bench times settling to 1 mV of a 58 mV step, and the model and the logic bench divide that time by ln 100. At ss the time constant is 63.2 ns, not 55.7 ns, and the count error when a gain count opens is 0.527 edges against the bench's 0.5.
     - serious
     - The preset bench times each step (down, down to up, release) on both filter nodes to 1% of its own step, and the fit carries the slowest step's time, step and criterion with τ = t / ln(step / criterion). Halving the divider was not enough, so the divider is a fifth of its first resistance with the gain-step current five times larger, and the gain-step mirrors run all the time, steered to the divider or to a supply, so that vbn and vbpr see no step at closing. The slowest step takes 32.4 reference cycles at ss (τ 17.6 ns), and the logic and the model wait 36 cycles before each count.
     - The logic bench's settling case at every corner (at most 0.69% of the step left and 0.012 of an edge, ``make logic``), relock from the blocks bench (2.488, 2.248 and 2.310 µs at tt, ss and ff on the fits of commit b4507ca, model), and the loop bench at ss, which closed 1.3 mV from the closing level (37 mV before). The ring's tuning bench now lets the tracking block's reset set vtrack, as the IP does, after the deck's ring ran 0.8% slower than its fit at ss, and the loop bench repeats a lock run that stalls with a 3 ps step limit. In the clean-clone CI run on 1ddeee1 relock was 2.495, 2.583 and 2.328 µs, locked_us 2.5025 µs, and the lock runs read 7.41, 3.43 and 8.97 ps with model agreement of 2.4, 3.2 and 3.2% at tt, ss and ff, the ff run without the retry.
   * - RR3
     - The relock figure assumed no static phase error. At ss a constant offset of −20 ps makes relock 2.90 µs and −24 ps 3.44 µs, so static_phase and relock cannot both sit at their limits.
     - serious
     - The model's relock puts the lock point 15 ps off on whichever side gives the longer relock, and the pump bench's worst seed must stay within that design target of 15 ps at single wire load.
     - relock from the blocks bench at every corner, with the offset (2.645, 2.802 and 2.585 µs on the committed fits, model). The ``pump`` bench prints static_phase_target_ps and its margin at every corner, and the README records the figure.
   * - RR4
     - STATUS.locked follows 16 exact windows of 16 cycles after closing, so it rises 3.08 µs after a ratio write at the earliest, and the first window miscounts across the restart.
     - serious
     - Locked after 8 exact windows of 16 cycles, the first opened on the reference edge where the fb count first shows the restart's first edge. The shorter waits of RR2 shorten the time to closing, and locked_us with it.
     - locked_flag from the blocks bench at every corner, where the model runs the sequencer's detector on its own fb edges after relock's closing (2.5025 µs at tt, ss and ff on the fits of b11bb06, model, with the waits of 36 cycles). The logic bench's ratio case times STATUS.locked from the write at each corner's fit and requires it within one cycle of the model's locked_us. It read 1001 cycles at every corner (1109 with the waits of 72 cycles), against 1251 cycles (3.1275 µs) for the earlier sequencer on the same fits. The model's detector has unit tests with known edge trains, a window one edge off either way and a first window after a held divider.
   * - RR5
     - The lock run is capped at 220 closed cycles and returns the cap even when the model never settles. At ss the plan asks for 257 cycles, and the error is still falling across the judged cycles (12.93 ps against the bench's own 12.5 ps plan).
     - moderate
     - The run lasts its whole plan and fails where the model does not settle. Where the plan exceeds 30 minutes of CPU the two-run route serves, each figure naming its run.
     - The loop bench prints planned_cycles and closed_cycles at every corner and fails if they differ or the model does not settle. The whole deck runs plans up to 194, 211 and 163 closed cycles at tt, ss and ff (27 minutes of CPU); a longer plan takes the two-run route, whose figures name their runs (ss, 259 cycles). lock_corners, loop_cpu_s; ``ci-time`` while CI is over 30 minutes.
   * - RR6
     - The drift study held the pump at its calibration corner's current, yet at code 33 and vdd/2 the pump gives 32.2, 40.0 and 49.2 µA at −40, 25 and 125 °C at tt, which partly cancels the ring's falling gain.
     - moderate
     - Every drift case measures the held code's pump current at its moved supply and temperature, from the pump's operating point (benches/cp_held.sp), because the leg bench stalls at ss cooled to -40 °C.
     - drift_unlocked, drift_bandwidth_low, drift_bandwidth_high and drift_phase_margin from the blocks bench at every corner, with calibration at ratios 4 and 8 and every other supply and temperature end (doc/drift.md, model with ring, pump and tracking path runs on the schematic). The rows printed at all three corners on 53f39b3 (``python3 -m edeclk.blocks --corner NAME --workers 3`` at tt and ff, ``signoff sim signoff/edeclk.toml blocks --corner ss_125C_0v665`` at ss). The held code's current moves from 50.8 to 37.2 µA at ss cooled to -40 °C and from 72.3 to 105.5 µA at ff heated to 125 °C. No case unlocks and the least phase margin is 55.9°, but fc reaches 14.51 MHz at ss and 5.67 MHz at ff, so drift_bandwidth_high and drift_bandwidth_low stay pending (FR2).

Review of the revision for drift and the fractional mode
--------------------------------------------------------

The revised plan for drift and the fractional mode was reviewed by reading and hand arithmetic, with a Python run of a 16-bit MASH 1-1 over 200,000 cycles of the default spread. Nothing was simulated in ngspice or Icarus for it. Its cases are FR1 to FR5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FR1
     - A phase lock detector with a 15 to 40 ps threshold sits below the static error the plan accepts (about 20 ps with doubled wires on the 15 ps target), so every cycle is flagged, locked never rises and the timeout sets cal_fail.
     - serious
     - No phase lock detector. Locked comes from 8 exact count windows (RR4).
     - locked_flag from the blocks bench. The logic bench locks each corner's fit with the lock point held 20 ps late and 20 ps early and keeps lock for 200 cycles after it, and holds each corner's ring 1% fast and 1% slow after closing, where locked never rises (at most 6 exact windows in a row) and the timeout sets cal_fail.
   * - FR2
     - The tracking path holds vctrl, not the ring's gain. At tt in band 7 with vctrl unmoved, fc went from about 9.4 MHz to 7.42 MHz at 125 °C and 0.735 V and to 11.38 MHz at −40 °C and 0.665 V, which the ×/÷1.36 trim budget leaves no room for.
     - serious
     - The bandwidth window splits into ×/÷1.21 for drift at fixed vctrl and ×/÷1.21 for the trim (8.9 to 10.3 MHz as built), and the drift rows judge the result at every corner.
     - The blocks bench runs every drift case with the tracking path on: vtrack found on the ring at the moved conditions with vctrl at vdd/2 plus the tracking path's offset, KVCO there, and the held code's pump current. Against the corner's own fc with vctrl at vdd/2, fc drifts ÷1.44 to ×1.11 at tt, up to ×1.43 at ss cooled to -40 °C (14.51 MHz) and down to ÷1.71 at ff heated to 125 °C at 0.665 V (5.67 MHz), because KVCO at vdd/2 follows the control device's share of the starving current and its weak-inversion slope. drift_unlocked (0) and drift_phase_margin (55.9° least) are met, and drift_bandwidth_low and drift_bandwidth_high are missed and pending, with the fix left to the ring's starving stage or the pump's bias (doc/failures.md).
   * - FR3
     - With the default spread at DDR5-3200 the modulator leaves 29.5 ps rms and 73 ps peak at the PFD, so a pulse-width lock detector would flag 43% of cycles.
     - serious
     - Locked is judged on the count windows alone, which a phase excursion of an eighth of a VCO period or two does not disturb.
     - The count windows are the only lock test, covered by locked_flag and the logic bench cases of FR1. The fractional mode is not built, so the logic bench case with the spread on at N = 4 is not built either.
   * - FR4
     - A select written from the fb domain changes 50 to 100 ps after copy p's edge while copy p + 4 is still low 167 ps later at N = 7.5, so fb falls and rises again and the accumulator advances twice.
     - serious
     - The fractional divider retimes its select and ratio words on a ring phase chosen from the current select, so a change lands where the old and new copies agree.
     - The fractional mode is still to come. Its divider bench will step every select and ratio 3 to 9 at the fastest band.
   * - FR5
     - A fractional lock at N = 7.5 on the whole deck would take about 2300 s of CPU at ss and would exercise neither the dither nor the phase steps other than 4.
     - serious
     - The transistor lock runs at N = 7.96 in the two-run form, with the real divider and the logic in d_cosim in the transistor part, and the spread is judged on the model.
     - The fractional mode is still to come, with its lock rows naming their runs.

Review of the per-leg pump and the two-run route
------------------------------------------------

The revision with the per-leg pump, the bias-starved PFD reset and the two-run lock route was reviewed by reading its benches, logic and model against the clean-clone run on fea884c, with one separate nominal run of ``benches/pfd_transfer.sp`` at nine conditions. Its cases are PR1 to PR5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - The reset delay is starved from vbn, whose current rises with temperature, and the crossings were never rerun on the current PFD and pump, so nothing on record showed the reset or the pump off the corners.
     - moderate
     - Rerun the crossings on the current PFD and pump, add tt at −40 and 125 °C and ff at 125 °C with the high supply, and keep the overlap within 25 to 45 ps.
     - ``make crossings`` (``doc/crossings.md``, schematic): the overlap spans 25.30 ps (ff, 125 °C, 0.735 V) to 44.85 ps (ff, −40 °C, slow passives), the net pulse gain at ±10 ps 1.000 to 1.14, full-swing pulses everywhere, so the reset was not changed. The pump's 30 seeds give 8.06 ps at ff, 125 °C, 0.665 V and 11.75 ps at ss, −40 °C, 0.665 V. The blocks characterisation stops at both cold ss crossings on a time-step stall in the leg bench (``crossings-cold-ss``).
   * - PR2
     - The model took the pump's current at vdd/2 and a PFD of unit gain, while the pump rises 7.6 to 12.2% over the window and the PFD gives 1.02 to 1.12 ps of net pulse per ps near zero.
     - moderate
     - The model takes the pump at the lock point's vctrl, interpolated from legs measured at the window ends and vdd/2, and the PFD's gain from ``pfd_transfer`` at ±10 ps.
     - Blocks bench before and after on the same runs (model): least bandwidth 8.94 / 8.45 / 9.17 MHz to 9.39 / 9.10 / 9.37 MHz at tt / ss / ff, greatest 9.79 / 9.61 / 10.26 to 10.43 / 10.52 / 10.41 MHz, least phase margin 64.6 / 63.9 / 61.8° to 64.4 / 62.9 / 61.9°. Model agreement from the loop bench in the clean-clone run that the README names.
   * - PR3
     - The logic raised pfd_en, dropped restart and applied the code on one edge. The PFD was still in reset on that edge, so the loop started with fb about 1.5 ns early, while the model and the lock bench started it about 1 ns late.
     - serious
     - The code goes on when presetting begins, and pfd_en rises a cycle before restart falls. The model's plant takes a pin just after its edge, and the lock decks step code, pfd_en and restart as the logic does.
     - The logic bench's closing edge order case at three corners (fb's first edge 953 to 968 ps after the first compared edge; the old sequencer fails it with fb 1.51 ns early). Relock 2.645 / 2.802 / 2.585 µs before and after on the old fits, 2.643 / 2.825 / 2.590 µs on the fresh ones (model). The lock bench at tt with the code stepped against held (2.46 and 6.01 ps, 0.12 mV of bias left at closing, both whole deck). Lock error before and after, whole deck at tt and ff and the settling run at ss (schematic): 2.109 / 4.412 / 5.729 ps on fea884c, 2.382 / 10.95 / 8.222 ps in the clean-clone run on 6230947, the ss tail being the unsettled preset (``preset-settle``).
   * - PR4
     - On the two-run route the settling run's ring and divider are the model's own fits, so model agreement at ss compared the model with itself.
     - serious
     - model_agreement at ss comes from the whole transistor deck started in lock with a planted step of about 250 ps, run until the model's response has settled.
     - The loop bench at ss: step_error_pct 3.67% from the whole-deck step run of 78 cycles, with the settling run's own comparison printed apart (2.69%).
   * - PR5
     - The committed fits predated the per-leg pump, the starved reset and the buffer change (reset overlap 59.45 ps at ss against 35.6 ps as built), yet drove the logic bench, ``make drift``, ``make model`` and the crossings.
     - moderate
     - Each fit carries a hash of ``circuits/`` and the decks it was made from, and whatever reads a fit fails on a stale one, naming ``make fits``.
     - ``tests/test_provenance.py`` (a fresh fit passes, an edited, added or removed circuit or an edited deck fails). ``make fits`` rerun, then the logic bench, ``make model`` and ``make drift`` on the fresh fits.

Review of the tracking path, the locked flag and the release candidate
----------------------------------------------------------------------

The revision with the tracking path, the locked flag and the drift rows was reviewed by reading its logic, decks and model against the release run on fe7e236, with separate reset and ring runs of the tracking block at ss. Its cases are TR1 to TR6. Each has its row below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR1
     - Nothing drove track_en. The logic ended at restart and every lock deck held the pin low, so the tracking path that the drift rows credit never turned on. Calibrated at ss at ratio 8 in band 0 and cooled to −40 °C at 0.735 V, the ring with vtrack at its reset level runs at 3.535 GHz with vctrl at 0.05 V.
     - serious
     - The sequencer drives track_en from a flip-flop, high only in LOCKED, rising on the edge where locked rises (``TRACK_WINDOWS`` = 0), low on reset, with enable low, on a ratio write, a recalibration request, a missed window and in FAILED. STATUS bit 4 shows it.
     - The Icarus reset test (track_en known and low under reset and for 800 cycles after), the cocotb case ``tracking_enable`` (its edges against locked, a ratio write, a loss of lock, a recalibration, FAILED and enable low) and a check in every case that track_en is high only while locked. The loop bench at tt carries the whole deck's lock run from preset on past the edge on which the logic raises locked, with track_en rising there (README, The benches).
   * - TR2
     - The lock rows said "transistors, schematic" for figures from the settling run with behavioural ring and divider. Since the deck grew, tt took the two-run route too, so no corner locked the whole transistor deck from preset, while ``make lock`` still said it locked on transistors and the datasheet's preface spoke of ten reference cycles of a run that lasts 69 to 82.
     - serious
     - At tt the lock run is always the whole transistor deck from preset, as the logic closes it, carried on past the edge on which the logic raises locked with track_en high, so that the onset checks, the power and its split come from the same run. It is made cheaper rather than shorter, with a step limit of a fiftieth of a ring period, repeated at 4 ps and then 3 ps where it stalls. Only ss and ff may take the two-run route. The datasheet builds each Source cell from the route that the loop bench printed at that corner.
     - The whole deck from preset at tt (main of ``edeclk/lock.py --corner tt_25C_0v70 --preset-cycles 32`` on the code of 1bd1d9f, fit and plan shared with the runs beside it, schematic): lock_error_ps 5.53, step_error_pct 2.23%, power_mw 1.384, 171 closed cycles, track_en on closed edge 130 as the logic's detector finds it on the run's own fb, 2811 s of CPU on a loaded machine. The settling run from the same closing state read 9.08 ps, and README (The benches) gives the 2.5 ps between the lock points. ``python3 -m edeclk.lock`` itself on 1bd1d9f stalled on node ref after 109 closed cycles, and its repeat was not run to the end. ``tests/test_datasheet.py`` gives the generator a log of each route and checks the cells.
   * - TR3
     - The tracking capacitor had not reset by the first band count. With a 36-cycle wait the first count opened 106 ns after track_en fell, while vtrack needs 220 ns at ss to come back within 2 mV from an end of its usable range.
     - moderate
     - The logic waits 96 cycles after a write, a recalibration or a loss of lock, which gives 256 ns from track_en's fall to the first count.
     - The blocks bench times the reset from both usable ends (``benches/track_reset.sp``, 148 / 221 / 91 ns at tt / ss / ff) and fails when it exceeds the wait. The cocotb case ``override_after_tracking`` writes a ratio with the band override on while vtrack sits at either end of its range and checks that the middle count and the closing level are those of a settled capacitor. Relock 2.495 / 2.583 / 2.328 µs before and 2.645 / 2.825 / 2.478 µs after, with the onset of TR4 (blocks bench, model).
   * - TR4
     - Switching the tracking path on was in no budget. The OTA integrates the band residual onto vtrack and the main loop follows the ramp with a standing pump offset, while relock is still judged.
     - moderate
     - The model's plant carries vtrack, with the OTA's measured gm, output limit and reset. Relock and the locked flag raise track_en at the logic's edge. The blocks bench prints the onset's greatest standing offset over ratios 4 to 8.
     - ``track_onset_offset_ps`` from the blocks bench, 7.69 / 6.74 / 6.83 ps at tt / ss / ff (model, clean-clone CI run on 31c040b), added to the pump bench's worst seed in ``doc/pump.md`` (under 18 ps against 25). relock and locked_flag rows with the onset (locked_us 2.6525 µs at every corner).
   * - TR5
     - The gain-step sink and source always ran, steered to a supply when idle, which took about 0.51 mW of the IP's 2.01 mW in lock, and the power row was measured with track_en low, so it also carried the reset divider.
     - moderate
     - The sink and source take their gates from a bias branch of their own in the filter, fed by a copy of the unit current from vbn, running only while preset is high, and the logic holds the gain level one cycle past closing so that the steering never releases the divider before the preset gates open. Power is measured in lock with track_en high, and the split by block comes from the same run.
     - ``benches/lpf_closing.sp`` at every corner and level (kick at 1 ns within 0.09 mV, vbn and vbpr within 0.4 mV at closing, schematic, ``doc/pump.md``), the filter's supply current in lock (735 µA to 0.17 µA at tt), and power_mw with its split from the loop bench at tt. The ratio of the gain step to the pump's current spreads over ±3% at tt over 30 seeds (``gain-step-ratio``).
   * - TR6
     - The slow cold crossings printed nothing. The crossings note on be36b7c passed 4 of 23 checks at ss, −40 °C, 0.665 V and 3 of 22 at 0.735 V and printed nothing for the bias, pump, filter, ring, phase buffers, divider and loop model, because the characterisation of a crossing stopped at its first failed run. A rerun stopped at ``benches/vco_tune.sp``, whose operating point failed at vctrl 0.3767 V with the tracking block in reset.
     - moderate
     - Each block's runs at a crossing stand apart, and a block prints its figures whenever its own runs finish. A tuning run whose operating point fails runs once more with vctrl and vtrack set ahead of it, and a stalled leg, preset, bias or start-up run once more with a finer step, as the corner benches repeat theirs. Circuits and decks are unchanged.
     - Both slow cold crossings rerun on the circuits of 27596b6 (``python3 -m edeclk.crossings --only ss_n40C_0v665 --only ss_n40C_0v735`` on 90692d5, schematic, loop rows from the model): 23 of 23 judged checks at 0.665 V and 22 of 22 at 0.735 V, every figure printed, with 16 tuning points repeated at 0.665 V and every leg run repeated with 100 ps steps at both, in the crossings note. The other crossings were not run again.
