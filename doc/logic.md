# Logic

The logic in `rtl/` calibrates the loop and watches its lock. It runs on the 400 MHz reference, searches the band, measures the ring's gain, sets the pump code from that gain, closes the loop at the preset level nearest the target and then counts fb in short windows to report lock. Once locked, it turns the tracking path on. Software sees it through a small APB register block. The only other clock is fb, which drives a 12-bit Gray counter.

| Module | Function |
|---|---|
| `edeclk_logic` | top level |
| `reset_sync` | asserts reset at once and releases it on the second reference edge |
| `fb_counter` | Gray counter on fb and its crossing into the reference domain |
| `sequencer` | start-up, band search, gain measurement, trim, preset choice, lock detection |
| `trim_divider` | restoring divider for the pump code, one quotient bit a cycle |
| `apb_registers` | APB slave and registers |

Every register has an asynchronous reset (`rst_n`, active low), and every output pin is a flip-flop output, so the analog blocks never see a glitch or an unknown level.

## Sequence

Calibration starts when `enable` is set, on a write that changes the ratio, on a write of `recalibrate`, and after any loss of lock. While it runs, preset is high, track_en is low, and pfd_en and the pump code stay low until the preset step before closing. The ratio pin changes only in a cycle after restart is already high, so the divider never sees a new ratio while it runs.

| Step | Cycles | Pins |
|---|---|---|
| start-up wait after `enable` | 800 (`STARTUP_CYCLES`, 2 µs) | restart high, ratio loaded |
| wait after a ratio write, recalibration or loss of lock | 96 (`RELOCK_CYCLES`) | restart high, ratio loaded, track_en low |
| band search, five steps of settling and a count | 5 × (8 + 32) | restart low, band under test |
| gain count at vdd/2 - step | 36 + 256 | gain_dn high |
| gain count at vdd/2 + step | 36 + 256 | gain_up high |
| trim division | 16 | gain_up high |
| preset at the chosen level | 32 | restart high, gain_up or gain_dn as chosen, code applied, pfd_en high in the last cycle |
| closing | 1 edge | restart and preset fall |
| first closed cycle | 1 | the gain step falls at its end |
| lock detection | the first fb edge, then 8 windows of 16 | loop closed, track_en rises with locked |

From a ratio write to closing takes 928 cycles (2.32 µs), and from `enable` 1632 cycles. The model's relock follows the same sequence. With its relock wait at the sequencer's 96 cycles it gives 2.645 µs at tt, 2.7325 µs at ss and 2.4775 µs at ff against the specification's 3 µs, and locked_us 2.6525 µs at every corner (model on the fits committed in `tests/cases`, made by the blocks bench on the schematic, `python3 -c "from edeclk import model; model.RELOCK_WAIT = 96; [print(c, model.relock(f := model.Fit.from_json(f'tests/cases/fit_{c}.json'))[0], model.locked_flag(f)[0]) for c in ('tt_25C_0v70', 'ss_125C_0v665', 'ff_n40C_0v735')]"` on commit 58746dc). Each is 60 cycles (150 ns) later than with the earlier wait of 36, and none of them takes the tracking onset. The start-up wait must cover the bias start-up from a supply ramp, which the blocks bench measures at 47 ns at tt, 67 ns at ss and 26 ns at ff since the bias core was replaced (schematic, clean-clone CI run on commit d4d6adb), so 800 cycles leave a wide margin. It is a parameter of `edeclk_logic`.

Every count waits for the preset to settle. The blocks bench times each step of the preset sequence (down, down to up, release) on both filter nodes to 1% of its own step, and the fit keeps the slowest, which is the down step at every corner: 73.7 ns at tt, 81.0 ns at ss and 61.8 ns at ff, time constants of 16.0, 17.6 and 13.4 ns (schematic, the fits in `tests/cases`). The slowest step at ss is within 1% of its level after 32.4 reference cycles, so the gain counts wait 36 cycles. The first band count waits longer, because the tracking capacitor must be back at its reset level when it opens (see Tracking enable below). A count's span opens 1.5 cycles before its state starts, because the fb count is sampled on a falling edge and passes a second flip-flop. What matters is the count, not the level where it opens. The preset settles exponentially, so whatever is left of a step when a count opens adds the frequency error at that moment times the settling time constant, over the divider ratio, to that count. The logic bench finds at most 0.69% of the step left where a count opens and a count moved by at most 0.012 of an edge. The later band steps change only the band while preset holds vdd/2, so their 8 cycles carry no preset settling.

The waits were 72 cycles while the preset's divider was five times its present resistance. That preset needed 140 reference cycles to 1% at ss, and its time constant had been fitted from a 1 mV criterion on a 58 mV step divided by ln 100 (see the failure notes).

The preset wait before closing stays at 32 cycles. No count follows it, and the model runs those 32 cycles through its plant, so logic and model agree on the level where the loop starts. At ss the loop closes from the upper gain level to the lower one, and the loop bench measured vctrl 1.3 mV from the closing level at closing (about 1% of the 116 mV move), where the earlier preset left 37 mV.

The band search is binary over the four bits, from band 8 down. A band whose fb count over 32 cycles is 32 or more is fast enough and its bit is kept. The search leaves a pair of neighbouring bands, one counted at 32 or more and one below, and the fifth step counts whichever of the pair was not counted in the fourth. The band whose count lies nearer 32 is chosen, and a tie keeps the faster band. A search that ends at band 0 with a count below 32, or at band 15 with a count above 32, sets cal_fail.

The count difference is the up count minus the down count. The code is K_trim divided by that difference and rounded, computed as floor((2 K_trim + Δ) / 2Δ) in 14 cycles. A difference of zero or less, or a code outside the least and greatest codes of the TRIM register, sets cal_fail and the loop stays open. With the code override set, the override replaces the trimmed code and the range test is skipped.

Before closing, preset holds one of three levels: vdd/2 (no gain step), vdd/2 - step or vdd/2 + step. We pick the one whose count lies nearest the 256-cycle target, taking the band search's 32-cycle count times 8 for vdd/2. A tie prefers vdd/2, then the lower level. gain_up and gain_dn rise only while preset is high, and they fall one edge after the edge that closes the loop.

Lock detection starts at closing. The first window opens on the reference edge where the fb count first differs from its value at closing, which is the restart's first fb edge read through the crossing. From there the logic counts fb in back-to-back windows of 16 reference cycles, and locked rises on the edge that ends the eighth consecutive window with exactly 16 fb edges. The 128 cycles are longer than the 100-cycle slip period of a loop 1% off. Before lock a window with another count restarts the run of 8. Once locked, any such window sets the sticky loss-of-lock bit, clears locked and starts a new calibration. A loop that has not locked 800 cycles (2 µs) after closing sets cal_fail and is opened again. The logic then waits in its failed state until software writes `recalibrate`, changes the ratio or clears `enable`.

### Closing

Every pin is a flip-flop output, so it changes just after the reference edge that writes it, and the PFD compares an edge only if pfd_en was already high before that edge. The loop therefore closes in this order:

- The trimmed code is applied on the first preset cycle. The PFD is held and the legs dump into vdump, so the replica's bias recovers from the legs' gate charge before closing.
- pfd_en rises on the last preset cycle, which takes the PFD out of reset with restart still high, so neither clock reaches it in that cycle.
- restart and preset fall on the next edge. That edge is the first one the PFD compares, and the divider released on it gives its first fb edge three ring cycles and its own delay later, about 1 ns.
- gain_up or gain_dn, whichever the closing level needs, falls one edge later. The filter's gain-step steering takes its level from these pins, and while they are high it keeps the preset divider's current until the preset gates onto the filter have opened. When the gain step fell on the closing edge with preset, the divider's released current kicked vctrl at closing.

The loop thus starts with fb lagging by the divider's restart delay. The first sequencer raised pfd_en on the same edge as restart fell. The PFD was then still in reset on that edge and first compared the next one, after fb's first edge, so the loop started with fb about 1.5 ns early. A restart request, loss of lock, cal_fail or a cleared `enable` drops pfd_en and the code on the next edge, in the last preset cycle too.

The model's plant (`Plant.cycle`) takes each cycle's pins as written on the edge that starts it. Its PFD takes that edge only if pfd_en was high in the cycle before, and a divider released on it counts ring cycles from that edge. The preset, code and restart pins also act from the edge, which ignores the logic's clock-to-output delay. The plant reads the gain step only while preset is high, so the gain step's extra closed cycle does not move it. In this order that delay touches only the first UP pulse, which starts on the closing edge while preset is still high for that delay. The model's relock starts the filter at the upper gain level, where the trim leaves it, and steps the pins through the 32 preset cycles and the closing edge as the logic does.

| Corner | Relock before, µs | Relock after, µs | On the fresh fits, µs |
|---|---|---|---|
| tt | 2.645 | 2.645 | 2.643 |
| ss | 2.802 | 2.802 | 2.825 |
| ff | 2.585 | 2.585 | 2.590 |

The first two columns are the model on the fits then committed in `tests/cases`, which predated the per-leg pump, from `python3 -c "from edeclk import model; [print(c, round(model.relock(model.Fit.from_json(f'tests/cases/fit_{c}.json'))[0] * 1e6, 3)) for c in ('tt_25C_0v70', 'ss_125C_0v665', 'ff_n40C_0v735')]"`. "Before" is commit cd35183, where relock started the loop from a formula for the divider's restart lag, and "after" is commit a0b3d90, where the preset and closing run through the plant. They agree because the formula already assumed the order the logic now builds. The last column is the same command at commit ded94dc, on the fits regenerated by `make fits` and the model that takes the pump at the lock point's vctrl and the PFD's measured gain.

### Locked flag

A window that spans the divider's hold always comes up short. Restart holds the divider through the 32 preset cycles, and the first fb edge comes about 1 ns after the closing edge, so a window opened on that edge would count only 15. Waiting for the first edge costs the two or three cycles that the crossing needs to show it.

In lock the fb edges sit near the reference's rising edges while the count is sampled on its falling edges, so a window is exact once the phase error is under half a reference period and fb runs at the reference rate. The windows do not see the phase error that the relock row judges. Locked therefore rises before the error is within 25 ps at ss and after it at tt and ff, as the table shows. Note that the model's relock counts from the sequencer's restart and leaves out the 3 cycles of the write, which locked_us includes.

The model runs the same detector (`model.lock_rise`) on the fb edges of the closed loop that its relock runs, from the same preset cycles and closing edge. The count read on reference edge k holds the fb edges before the falling edge 1.5 cycles earlier. As for relock, the lock point is put 15 ps late and 15 ps early, and the later rise is kept. locked_us adds the 3 cycles that a CTRL write takes to reach the sequencer and the cycles of the sequence up to closing, which come from the model's wait constants, so it moves with them cycle for cycle. The blocks bench prints it as locked_us, the figure of the locked_flag row.

| Corner | locked_us, model | Cycles from closing to locked | STATUS.locked, logic bench | Relock, model |
|---|---|---|---|---|
| tt | 2.5025 µs | 130 | 1001 cycles (2.5025 µs) | 2.495 µs |
| ss | 2.5025 µs | 130 | 1001 cycles (2.5025 µs) | 2.5825 µs |
| ff | 2.5025 µs | 130 | 1001 cycles (2.5025 µs) | 2.3275 µs |

Both model columns count from the write. They come from the blocks bench at each corner on commit b11bb06, whose runs made the fits committed there (`python3 -m edeclk.blocks --corner C --fit tests/cases/fit_C.json`, model fitted to the schematic), with the waits of 36 cycles. The logic bench column is the ratio case of `make logic` on commit 45fa997, the RTL in Icarus around the model's plant on the same fits. The two agree to the cycle at every corner. With the relock wait at 96 cycles, the ratio case read STATUS.locked 1061 cycles (2.6525 µs) after the write at every corner (logic bench on commit 58746dc), 60 cycles after the table, as the model's locked_us with the same wait. At ff the logic chose band 5 where the model's floored counts choose band 4 (see the band search note in `doc/failures.md`), and the rise did not move.

The same run covers the two cases that a lock detector on count windows must get right. With each corner's ring held 1% fast or 1% slow after closing, the longest run of exact windows was 6 at every corner, so locked never rose and the timeout set cal_fail. With the lock point held 20 ps late and 20 ps early, every corner locked and kept lock for the 200 cycles that followed, with fb at +20.0 and −20.0 ps at tt, +20.12 and −19.88 ps at ss and +20.0 and −20.0 ps at ff in the last cycle.

### Tracking enable

track_en is a flip-flop output that is high only in the locked state. It rises on the edge where locked rises, or `TRACK_WINDOWS` exact lock windows later if that parameter of `sequencer` and `edeclk_logic` is set above its default of 0. It falls on the edge that starts a calibration after a ratio write or a recalibration request, on the edge that ends a missed lock window, with `enable` cleared and under reset, and it stays low in the failed state. STATUS bit 4 reads it.

While track_en is low, the tracking path holds vtrack at its reset level, and the band and gain counts rely on that. After a write or a loss of lock vtrack may sit anywhere in its usable range, so the first band count must not open before the reset has brought it within 2 mV of its level at the slowest corner. The blocks bench measures that reset as track_reset_ns, about 220 to 250 ns at ss from either end of the range on the schematic, and the relock wait of 96 cycles with the first band step's 8 gives 260 ns. The wait was 36 cycles while it had only the preset to cover, which left vtrack tens of millivolts from its level at ss when the first band count opened. The search's neighbour recount hid that, but with the band override the middle count and the closing level come from that one count.

The model's plant takes track_en each cycle. While it is high, the OTA integrates vctrl's offset onto vtrack, and the ring moves with vtrack. While it is low, vtrack decays to its reset level with the fit's reset time constant, and a fit without one resets it at once.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | 400 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divided clock from the loop |
| psel, penable, pwrite | in | 1 | APB control |
| paddr | in | 8 | byte address |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data |
| pready | out | 1 | always high, no wait states |
| pslverr | out | 1 | unmapped address, or a ratio above 4 |
| band | out | 4 | band code, 0 is fastest |
| code | out | 7 | pump code, 0 turns the pump off |
| ratio | out | 3 | N - 4 |
| pfd_en | out | 1 | low holds the PFD in reset |
| preset | out | 1 | preset vctrl to vdd/2 |
| gain_up, gain_dn | out | 1 | gain step up or down, raised only with preset and held through the first closed cycle |
| restart | out | 1 | high holds the divider in its start state |
| track_en | out | 1 | low holds the tracking capacitor at its reset level |

## Registers

Read data and the error flag are registered in the setup phase and valid in the access phase. A write with an error changes nothing.

| Address | Register | Access |
|---|---|---|
| 0x00 | CTRL | read and write |
| 0x04 | STATUS | read, bit 3 write 1 to clear |
| 0x08 | BAND | read, override field read and write |
| 0x0C | CODE | read, override field read and write |
| 0x10 | GAIN | read |
| 0x14 | GAIN_COUNTS | read |
| 0x18 | TRIM | read and write |

| Register | Bits | Field | Reset |
|---|---|---|---|
| CTRL | 0 | enable | 0 |
| CTRL | 6:4 | ratio, N - 4, 0 to 4 | 4 |
| CTRL | 8 | recalibrate, reads 0 | 0 |
| CTRL | 12 | band override enable | 0 |
| CTRL | 13 | code override enable | 0 |
| STATUS | 0 | locked | 0 |
| STATUS | 1 | calibrated, loop closed with the trimmed code | 0 |
| STATUS | 2 | cal_fail | 0 |
| STATUS | 3 | loss of lock, sticky | 0 |
| STATUS | 4 | track_en, tracking path on | 0 |
| STATUS | 11:8 | sequencer state | 0 |
| BAND | 3:0 | chosen band | 0 |
| BAND | 19:16 | band override | 0 |
| CODE | 6:0 | chosen code | 0 |
| CODE | 22:16 | code override | 0 |
| GAIN | 31:0 | count difference, two's complement | 0 |
| GAIN_COUNTS | 11:0 | down count | 0 |
| GAIN_COUNTS | 27:16 | up count | 0 |
| TRIM | 11:0 | K_trim | 2450 |
| TRIM | 22:16 | least code | 24 |
| TRIM | 30:24 | greatest code | 125 |

The overrides take effect at the next calibration. With the band override set, the search is replaced by one count of the override band, which still feeds the preset choice.

| State | Code |
|---|---|
| idle | 0 |
| start-up or relock wait | 1 |
| band settling, band counting | 2, 3 |
| down step settling, counting | 4, 5 |
| up step settling, counting | 6, 7 |
| trim | 8 |
| preset | 9 |
| acquiring lock | 10 |
| locked | 11 |
| failed | 12 |

## fb counter and its crossing

fb clocks a 12-bit binary counter, and a second register holds that count in Gray code one edge later, so the register that crosses changes one bit per fb edge and its only path is one XOR. Its longest path is the 12-bit increment. It must run at the highest fb that band search can meet, band 0 at ff at ratio 4. The first ring put that near 1.9 GHz, and the present ring's ff fit reaches about 1.97 GHz at the window top, so we design for 2 GHz (500 ps). The Gray value is sampled on the reference's falling edge through two flip-flops, because in lock the fb and reference rising edges coincide. A sample taken during a change reads either the old or the new count, so each window count is exact to one. The reference domain converts the sample to binary and takes the difference of two samples, so a window of N cycles counts the fb edges between two falling edges N cycles apart. 12 bits cover the 1280 edges that a 256-cycle window holds at 2 GHz.

The counter's reset is released without regard to fb. From reset only the binary counter's lowest bit can change on the first edge, so a release close to an fb edge costs at most one count in a count that only enters as a difference.

## Verification

`make logic` runs the bench that signoff runs as `logic` (`edeclk/logic_bench.py`). It synthesises the RTL with yosys and counts latches, runs the reset test and the cocotb cases in Icarus, and prints every failed check by name.

The reset test (`tests/logic/reset_test.sv`) holds reset for 16 cycles with every other input unknown, then 16 cycles with random inputs, and then releases it and drives random APB cycles and a randomly toggling fb for 4000 cycles. It counts the outputs that were unknown or floating at any sample, and apart from them the samples with track_en not low, under reset and over the first 800 cycles after it, before which no lock can come. The bench fails on either.

The cocotb cases (`tests/logic/cases.py`) close the logic's loops around the loop model's plant (`edeclk/model.py`) fitted at each corner (`tests/cases/fit_*.json`). Each reference cycle the driver reads the pins 1 ps after the rising edge, advances the plant by one period and toggles fb at the edge times it returns. The plant takes the DUT's track_en too. Every case also checks that gain_up and gain_dn are high with preset low only in the first closed cycle, at the level they held under preset, that track_en is high only while locked, and that restart is high across every ratio change. A closing is counted on the edge where restart falls with pfd_en already high.

| Case | Plant | Checks |
|---|---|---|
| register access | none | TRIM and CTRL reset values, pslverr on a ratio above 4 and on an unmapped address with nothing written, an override written and read back |
| known gain and code | tt, ratio 8 | band as the model's, code within two counts of the model's, gain counts, code = K_trim / Δ rounded, preset settled to under half an edge at every count, again with K_trim 3675 |
| target between two bands | slower band 1.5% slow | the neighbour count picks the slower band |
| count on the boundary | chosen band exactly on the target | band kept, gain counts, code |
| 1% offset | each fitted ring held 1% fast and 1% slow after closing | never locked, cal_fail after the timeout |
| lock timeout | ring held 5% fast after closing | cal_fail exactly 800 cycles after closing, loop opened |
| 3% drift after lock | ring held 3% slow once locked | lock lost within two windows, loop opened as the lock flag falls, sticky bit set and cleared by a write, calibration restarted |
| ratio 6 to 8 | the three fitted rings | relock at ratio 8 in the model's band, closing after the model's sequence, preset settled to under half an edge at every count, STATUS.locked within one cycle of the model's locked_us from the write |
| static offset | the three fitted rings, with a steady filter current from the edge that enables the PFD, which puts the lock point 20 ps late or 20 ps early | lock point within 2 ps of the offset, locked, and held for 200 cycles |
| closing edge order | the three fitted rings, locked at ratio 6, relocked at 8, then a recalibration cut in its last preset cycle | order of code, pfd_en, restart, preset and the gain step at every closing, the plant's first compared edge and fb's lag behind it, the pins at the cut and with `enable` cleared |
| tracking enable | tt, locked at ratio 6, then a ratio write, a ring held 3% slow, a recalibration, a ring that does not tune, and `enable` cleared | track_en low out of reset, rising on the edge where locked rises and high while locked, shown in STATUS, falling with the restart after the ratio write and the recalibrations, on the missed window and with `enable` cleared, low in the failed state |
| band override after tracking | the three fitted rings, locked at ratio 6 with tracking on, vtrack put at either end of its usable range just before a write of ratio 8 with the band override | relock in the override band, middle count within one of the count with vtrack at its reset level, closing level as that count chooses |
| each corner at ratios 4 and 8 | the three fitted rings | band and outcome as the model's, gain counts, code, count difference and code within two counts of the model's, preset settled to under half an edge at every count |
| highest fb | ff, band 0 by override, ring scaled to its window-top rate (at least 1.9 GHz at fb) with the gain step up | fb at that rate, gain counts |
| unreachable gain | gain scaled by 4 and by 1/5 | code outside 24 to 125, cal_fail, never locked, loop never closed |

A gain count must match within one the fb edges that the plant gave over 256 cycles. The count's sample is two falling edges old, so that span starts two cycles before the window opens. That check is blind to preset settling. The cases therefore follow the plant's vctrl, and where each band or gain count's span opens they take the part of the last preset step still left, as a frequency error times the preset's time constant over the ratio, and require it to move the count by under half an edge. The corner cases and the case with the known gain also compare the count difference and the code with the model's, which counts from the settled levels. The ratio case requires the loop to close exactly the model's sequence of cycles after the write, plus the 3 cycles that the write takes to reach the sequencer. A ring "held" at a frequency stands in for a railed control voltage. The case sets the plant's gain scale to zero when the loop closes, so the loop cannot pull it. unreachable_reported is 1 only when both unreachable cases reported their failure and never locked.

The closing case checks every closing in its run. The code must be 0 in the cycle before the first preset cycle and equal the trimmed code from that cycle on. pfd_en must rise exactly one cycle before restart and preset fall, and the pins must change at the times of those two reference edges. The gain step must hold its preset level through the closing edge and fall on the next one, at that edge's time. In the plant, the first edge compared from the last preset cycle on must be the closing edge, and fb's first edge must lag it by 0.9 to 1.02 times the divider's restart delay, taken as three ring cycles at the closing level plus the divider's fitted delay. A second recalibration request is timed to reach the sequencer in the last preset cycle, and there pfd_en and the code must drop with restart and preset still high and no edge compared. Clearing `enable` after the last lock must open the loop.

The tracking case counts a fall of track_en on the first cycle after the event whose pins show it: restart high after a write, locked low with restart high after the missed window, and the idle state after `enable` is cleared. The case of the band override after tracking compares the middle count with 32 cycles of the ring at the preset level with vtrack at its reset level, and takes the reset time constant from the fit. The committed fits carry none, so the plant resets vtrack at once and the case cannot yet show a slow reset.

The model's detector has its own unit tests in `tests/test_model.py`: edge trains with a known rise, an edge on the falling edge itself, a window one edge short or long, a first window after a held divider and after a stray edge, loops 1% fast and slow, the timeout, and garbled edges, which must fail.

The fault `tests/faults/logic_neighbour_farther.patch` makes the neighbour check keep the farther count, which the case with the target between two bands catches.

## Results

The figures below come from one run of `signoff sim signoff/edeclk.toml logic --corner tt_25C_0v70` on commit 2b4bd08, with the RTL in Icarus 13 around the model fitted to the schematic at each corner (`tests/cases/fit_*.json` as generated by `make fits`). The corner names only the run, since the bench has no corners of its own.

| Figure | Value | Limit |
|---|---|---|
| failed checks (405 checks in 40 tests) | 6 | 0 |
| unreachable gain reported without lock | 1 | 1 |
| outputs unknown after reset | 0 | 0 |
| samples with track_en not low out of reset | 0 | 0 |
| latches after yosys synthesis | 0 | 0 |
| yosys generic cells | 2191 | |

The six failed checks are the ratio case's two comparisons with the model at each corner. The loop closed 931 cycles after the write and STATUS.locked rose 1061 cycles after it, against 871 and 1001 from the model, whose relock wait on this commit is still 36 cycles. Both differences are the 60 cycles of the longer wait, and the model's relock and locked_us move with it (see Sequence above).

| Corner and ratio | Band, logic and model | Count difference, logic and model | Code, logic and model |
|---|---|---|---|
| tt, 4 | 7, 7 | 51, 52 | 48, 47 |
| tt, 8 | 2, 2 | 49, 50 | 50, 49 |
| ss, 4 | 3, 3 | 65, 66 | 38, 37 |
| ss, 8 | 0, 0 | 63, 63 | 39, 39 |
| ff, 4 | 12, 12 | 41, 42 | 60, 58 |
| ff, 8 | 5, 4 or 5 | 38, 39 | 64, 63 |

Every corner's band is one that the model's calibration chooses, every count difference lies within one of the model's, which counts from the settled preset levels, and every code within the two counts that the case allows. Where each count opened, the plant had at most 0.43% of the last preset step left at tt, 0.85% at ss and 0.14% at ff, which moved a count by at most 0.005, 0.017 and 0.001 of an edge.

In the closing case, fb's first edge at ratio 8 lagged the first compared edge by 917.5 ps at tt, 990.9 ps at ss and 970.4 ps at ff, and at each of the nine closings the gain step held through the closing edge and fell on the next. Seven of them closed from a gain level, gain_dn at ratio 6 and at ss, gain_up at ratio 8 at tt, and the two at ratio 8 at ff closed from vdd/2. The same case on a copy of commit 0396e55 with the sequencer of commit cd35183 failed every order check at every corner (`python3 tests/logic/runner.py DIR closing_edge_order`, model plant). There the plant first compared the edge after the closing one, and fb led it by 1510 ps at tt, 1529 ps at ss and 1516 ps at ff at ratio 8.

In the tracking case, track_en rose on the edge where locked rose at each of the five locks and fell on the expected edge at each of the five events. In the case of the band override after tracking, vtrack was put 302 mV below and 284 mV above its reset level at tt, 230 below and 251 above at ss and 332 below and 319 above at ff, and the middle count and closing level came out as with vtrack at its reset level. The fits' reset time is zero, so vtrack had reset at once and none was left where the count opened.

With the gain scaled by 4 the count difference was 142 (code 17), and with the gain scaled by 1/5 it was 10 (code 245). Both ended in cal_fail with the loop never closed. In the highest-rate case fb ran at 1.900 GHz, and the up count read 1216 edges in 256 cycles. Both counts matched the plant's edges.
