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
- **The corner spread is wider than planned.** Band 15 runs 1.77 times faster at ff than at tt, and band 0 at ss runs at 0.75 of tt, so the bank needs at least 4.7:1 at tt against the 3.4:1 planned. At ss bands 0 and 1 now leave an 87 MHz gap, and 3.2 GHz sits 32 mV above the window bottom in band 0. This is still open.

## PFD and divider

- **Reset onset depended on which input fired last.** A single NAND4 reset gate gave 35 ps against 43 ps and bent the transfer. A NAND2 on each side into a NOR2 with mirrored pull-up stacks replaced it.
- **A short reset gave degenerate pulses.** At 28 ps of overlap the lagging output's pulse never reached full swing, which gave 5 to 7 ps of fall skew and a slope of 1.5 near zero. Two delay stages now give 42 ps.
- **The enable polarity was inverted after the reset rework.** With en low the reset was released instead of held. The enable NAND now sits inside the inverting delay chain.
- **The twisted-ring divider had a second cycle at ratio 4.** A plain four-stage twisted ring also has an 8-state cycle with three edges a period, and N = 8 could lock into it. An extra feedback term leaves one cycle at every ratio.
- **The operating point failed at ff_n40C_0v735.** The TSPC dynamic nodes float and cold leakage is too small to define them. Decks that hold the divider set `rshunt=1e9`.
- **The reset pulse spreads 2:1 over corners.** A gate-delay reset gives 30.6 ps at ff and 59.5 ps at ss, so it cannot stay inside 30 to 50 ps at all three corners. This is still open.

## Loop bring-up

- **The PFD stalled the time step with a behavioural pump.** At the first reset after the loop closed, ngspice stopped with "timestep too small", because the B-source pump put no gate load on the PFD outputs. The behavioural pump now carries 2 fF on each of up, upb, dn and dnb, as the transistor pump's switch gates do.
- **The TSPC divider stalled the time step behind an ideal buffer.** In bring-up step 3 the transistor divider was clocked from the behavioural B-source divbuf, and ngspice stopped 0.3 ns into the run. The step now takes the transistor divbuf with the divider, which is also the load it was designed for.
- **The bias had not started when the loop closed.** The first lock runs ramped the supply from zero under `uic`. The constant-gm bias then needed well over 60 ns to charge its decoupling (vbn was 0.157 V against 0.369 V at 59 ns), the pump delivered almost nothing, and bring-up step 3 slipped cycles with 996 ps of error. The lock run now starts from the operating point with preset, restart and the PFD reset held, which is the state in which the sequencer closes the loop. The bias start-up time from a supply ramp is still to be measured.
- **The closed loop stalled the time step.** Runs stopped with "timestep too small", blaming gate-only nodes such as ref, band0 and code0: at the first time point at ss, within 1 ns at ff, and after 77 ns at tt. Pad and pin capacitance (20 fF on ref, 10 fF on each driven pin) and a smooth reference source did not cure it. Two changes did. The operating point at ss converged once vntol was 10 µV and abstol 100 pA, because those nodes carry only gate leakage through their source resistance. The ring start at ff ran once the step limit was 4 ps instead of 6 ps, which was checked on 3 ns runs of the ring alone and of the whole deck. The pad and pin capacitance stays as the bench's model of the wiring.
- **A helper subcircuit vanished from the sign-off netlist.** signoff passes each listed cell with only the subcircuits that it uses, so divbuf_load, defined beside divbuf, was dropped and the ring runs failed on an unknown subcircuit. divbuf_load is now a leaf cell in its own file.
- **The behavioural PFD's flip-flops switched 1 ns late.** XSPICE d_dff outputs default to 1 ns rise and fall delays, which the first model left unset. From the operating point the loop then settled with fb falling edges on the reference edges. Both delays are now 1 ps.
- **The typical lock missed 25 ps after 85 cycles.** On transistors at tt the phase error fell from 436 ps with a time constant of about 55 ns, about three times slower than a 9.5 MHz loop, and the last 20 of 85 closed cycles still held 34.4 ps. At tt the ring starts 1.04% slow, so the frequency error adds to the start lag, while at ff (2.95% fast) the same run left 9.8 ps. The run now lasts 100 closed cycles. Why the decay is slower than a linear estimate of the trimmed loop is not yet known.
- **The lock run read a relative gain step as a voltage.** The filter bench prints the gain step relative to the preset level, and the loop bench took it as the control voltage, so both gain counts fell near 0 V and the count difference was 0. The loop bench now adds the step to the preset level.
