# Logic

The logic in `rtl/` calibrates the loop and watches its lock. It runs on the 400 MHz reference, searches the band, measures the ring's gain, sets the pump code from that gain, closes the loop at the preset level nearest the target and then counts fb in short windows to report lock. Software sees it through a small APB register block. The only other clock is fb, which drives a 12-bit Gray counter.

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

Calibration starts when `enable` is set, on a write that changes the ratio, on a write of `recalibrate`, and after any loss of lock. While it runs, pfd_en is low, the pump code is 0 and preset is high. The ratio pin changes only in a cycle after restart is already high, so the divider never sees a new ratio while it runs.

| Step | Cycles | Pins |
|---|---|---|
| start-up wait after `enable` | 800 (`STARTUP_CYCLES`, 2 µs) | restart high, ratio loaded |
| wait after a ratio write, recalibration or loss of lock | 32 | restart high, ratio loaded |
| band search, five steps of settling and a count | 5 × (8 + 32) | restart low, band under test |
| gain count at vdd/2 - step | 32 + 256 | gain_dn high |
| gain count at vdd/2 + step | 32 + 256 | gain_up high |
| trim division | 16 | gain_up high |
| preset at the chosen level | 32 | restart high, gain_up or gain_dn as chosen |
| closing | 1 edge | restart low, pfd_en high, preset low, code applied |
| lock detection | 16 windows of 16 | loop closed |

From a ratio write to closing takes 856 cycles (2.14 µs), and from `enable` 889 cycles. The start-up wait must cover the bias start-up from a supply ramp, which the blocks bench measures at 917 ns at tt, 1442 ns at ss and 478 ns at ff (schematic, standalone runs of `python3 -m edeclk.blocks`). It is a parameter of `edeclk_logic`.

The band search is binary over the four bits, from band 8 down. A band whose fb count over 32 cycles is 32 or more is fast enough and its bit is kept. The search leaves a pair of neighbouring bands, one counted at 32 or more and one below, and the fifth step counts whichever of the pair was not counted in the fourth. The band whose count lies nearer 32 is chosen, and a tie keeps the faster band. A search that ends at band 0 with a count below 32, or at band 15 with a count above 32, sets cal_fail.

The count difference is the up count minus the down count. The code is K_trim divided by that difference and rounded, computed as floor((2 K_trim + Δ) / 2Δ) in 14 cycles. A difference of zero or less, or a code outside the least and greatest codes of the TRIM register, sets cal_fail and the loop stays open. With the code override set, the override replaces the trimmed code and the range test is skipped.

Before closing, preset holds one of three levels: vdd/2 (no gain step), vdd/2 - step or vdd/2 + step. We pick the one whose count lies nearest the 256-cycle target, taking the band search's 32-cycle count times 8 for vdd/2. A tie prefers vdd/2, then the lower level. gain_up and gain_dn are high only while preset is high, and both fall on the edge that closes the loop.

Lock is declared after 16 consecutive windows of 16 reference cycles with exactly 16 fb edges each. Before lock a window with another count restarts the run of 16. Once locked, any such window sets the sticky loss-of-lock bit, clears locked and starts a new calibration. A loop that has not locked 800 cycles (2 µs) after closing sets cal_fail and is opened again. The logic then waits in its failed state until software writes `recalibrate`, changes the ratio or clears `enable`.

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
| gain_up, gain_dn | out | 1 | gain step up or down, only with preset |
| restart | out | 1 | high holds the divider in its start state |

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

The reset test (`tests/logic/reset_test.sv`) holds reset for 16 cycles with every other input unknown, then 16 cycles with random inputs, and then releases it and drives random APB cycles and a randomly toggling fb for 4000 cycles. It counts the outputs that were unknown or floating at any sample.

The cocotb cases (`tests/logic/cases.py`) close the logic's loops around the loop model's plant (`edeclk/model.py`) fitted at each corner (`tests/cases/fit_*.json`). Each reference cycle the driver reads the pins, advances the plant by one period and toggles fb at the edge times it returns. Every case also checks that gain_up and gain_dn never rise while preset is low and that restart is high across every ratio change.

| Case | Plant | Checks |
|---|---|---|
| register access | none | TRIM and CTRL reset values, pslverr on a ratio above 4 and on an unmapped address with nothing written, an override written and read back |
| known gain and code | tt, ratio 8 | band as the model's, code within two counts of the model's, gain counts, code = K_trim / Δ rounded, again with K_trim 3675 |
| target between two bands | slower band 1.5% slow | the neighbour count picks the slower band |
| count on the boundary | chosen band exactly on the target | band kept, gain counts, code |
| 1% offset | ring held 1% fast after closing | never locked, cal_fail after the timeout |
| lock timeout | ring held 5% fast after closing | cal_fail exactly 800 cycles after closing, loop opened |
| 3% drift after lock | ring held 3% slow once locked | lock lost within two windows, sticky bit set and cleared by a write, calibration restarted |
| ratio 6 to 8 | tt | relock at ratio 8 in the model's band |
| each corner at ratios 4 and 8 | the three fitted rings | band and outcome as the model's, gain counts, code |
| highest fb | ff, band 0 by override, ring scaled to its window-top rate (at least 1.9 GHz at fb) with the gain step up | fb at that rate, gain counts |
| unreachable gain | gain scaled by 4 and by 1/4 | code outside 24 to 125, cal_fail, never locked, loop never closed |

A gain count must match within one the fb edges that the plant gave over 256 cycles. The count's sample is two falling edges old, so that span starts two cycles before the window opens. That check is blind to preset settling, so the case with the known gain also compares the code with the model's, which counts from the settled levels. A ring "held" at a frequency stands in for a railed control voltage. The case sets the plant's gain scale to zero when pfd_en rises, so the loop cannot pull it. unreachable_reported is 1 only when both unreachable cases reported their failure and never locked.

The fault `tests/faults/logic_neighbour_farther.patch` makes the neighbour check keep the farther count, which the case with the target between two bands catches.

## Results

The figures below come from one run of `signoff sim signoff/edeclk.toml logic --corner tt_25C_0v70`, with the RTL in Icarus 13 around the model fitted to the schematic at each corner (`tests/cases/fit_*.json` as generated by `make fits`). The corner names only the run, since the bench has no corners of its own.

| Figure | Value | Limit |
|---|---|---|
| failed checks (121 checks in 17 cases) | 0 | 0 |
| unreachable gain reported without lock | 1 | 1 |
| outputs unknown after reset | 0 | 0 |
| latches after yosys synthesis | 0 | 0 |
| yosys generic cells, of which flip-flops | 2077, 316 | |

| Corner and ratio | Band, logic and model | Count difference, logic and model | Code, logic and model |
|---|---|---|---|
| tt, 4 | 7, 7 | 76, 78 | 32, 31 |
| tt, 8 | 2, 2 | 73, 74 | 34, 33 |
| ss, 4 | 3, 3 | 86, 90 | 28, 27 |
| ss, 8 | 0, 0 | 83, 86 | 30, 28 |
| ff, 4 | 12, 12 | 65, 66 | 38, 37 |
| ff, 8 | 5, 5 | 61, 61 | 40, 40 |

Every corner's band matches the model's calibration. The logic's count difference is up to 4 counts below the model's, which counts from the settled preset levels. The preset network settles to 1% in 196 ns at tt and 256 ns at ss in the fits, so 32 cycles (80 ns) after each gain step both counts still carry part of the step. The difference reads low, and the code comes out up to two above the model's (up to 4% of bandwidth at ss). At tt the lock flag rose 2.83 µs after the write that changed the ratio from 6 to 8. That time includes the 16 windows that lock detection needs after the loop settles, and is not the relock figure of the specification, which the model gives. With the gain scaled by 4 the count difference was 207 (code 12), and with the gain scaled by 1/4 it was 19 (code 129). Both ended in cal_fail with the loop never closed. In the highest-rate case fb ran at 1.975 GHz, the rate of the fitted ff ring's band 0 at the window top, and the up count read 1264 edges in 256 cycles. Both counts matched the plant's edges.
