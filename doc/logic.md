# Loop logic

The loop logic is synthesisable SystemVerilog in `rtl/`, clocked by the 250 MHz reference `clk_ref`. The top `coptra_ctrl` contains the two-gear proportional-integral filter (`loop_filter`), lock and loss-of-lock detection (`lock_detect`), the band search (`band_search`), the code table (`code_table`), the sequencer (`sequencer`, with its gain divider `gain_calc`) and the register block (`regs`). The duty-cycle corrector counter will be added to the same top.

Every code output is a capacitance code. A set bit connects a capacitor, so a higher code gives a lower frequency.

The loop runs in one of two modes. After reset it is in manual mode, in which the registers at addresses 0 to 10 drive the filter, the ring and the divider directly, as the transistor loop benches require. Writing the start bit at address 11 hands the loop to the sequencer, which calibrates all seven ratios, then runs the loop at the requested ratio and restarts it on every ratio change.

## Clocking and reset

The detector decides early or late at the rising edge of `clk_ref` and holds the decision for the whole cycle. Near its flip point it can take most of the half cycle to resolve. The filter therefore captures `early` and `late` in two decision flops on the falling edge, and its accumulator, band, integral and proportional registers update on the next falling edge from those flops. A capture near metastability thus resolves in a single flop before any multi-bit state uses it. A new code reaches the oscillator 1.5 reference cycles after the decision it follows. Apart from the synchroniser below, everything else runs on the rising edge.

The feedback-edge counter is the only logic on `fb_clk`. Its count crosses into `clk_ref` in Gray code through a two-flop synchroniser clocked on the falling edge. A locked loop places the feedback edge on the rising edge, so a count sampled there would swing between 0 and 2 edges a cycle with the sign of the phase error. Sampled on the falling edge, a loop near lock shows exactly one edge in every cycle. The lock detector and the band search use the number of edges counted in each cycle (`fb_edges`). At rising edge k, `fb_edges` is the number of feedback edges between falling edges k − 3 and k − 2, where falling edge j lies half a cycle after rising edge j. The count must not advance by more than 7 in one reference cycle (a feedback clock below 1.75 GHz).

`rst_n` is asserted asynchronously and released through a two-flop synchroniser on `clk_ref`. Every output is defined from the first reference edge of reset on.

## Ports of coptra_ctrl

| port | direction | width | function |
|---|---|---|---|
| `clk_ref` | in | 1 | reference clock, 250 MHz |
| `rst_n` | in | 1 | reset, active low |
| `early` | in | 1 | feedback ahead of the reference (oscillator too fast) |
| `late` | in | 1 | feedback behind the reference |
| `fb_clk` | in | 1 | divider output |
| `reg_addr` | in | 4 | register address |
| `reg_wdata` | in | 16 | write data |
| `reg_we` | in | 1 | write enable, sampled at the rising edge of `clk_ref` |
| `reg_rdata` | out | 16 | read data of `reg_addr`, combinational |
| `band` | out | 6 | coarse-band code |
| `integ` | out | 10 | integral code |
| `prop` | out | 7 | proportional code |
| `ratio` | out | 5 | divide ratio |
| `div_rst` | out | 1 | static divider reset |
| `ring_hold` | out | 1 | ring held in its start state |
| `lock` | out | 1 | lock declared |
| `lock_lost` | out | 1 | lock lost in frequency |
| `gear` | out | 1 | 0 in acquisition, 1 in tracking |
| `cal_done` | out | 1 | calibration of all seven ratios complete |
| `cal_fail` | out | 1 | calibration or a later band search failed, loop open |

`cal_done` and `cal_fail` are registered and are cleared by reset and by the start bit.

## Registers

Writes take effect at the rising edge of `clk_ref` with `reg_we` asserted. Bits not listed read as 0 and are ignored on write.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | ctrl | [0] loop_run | 0 | filter runs when 1, codes held at their presets when 0 |
| | | [1] ring_hold | 1 | drives `ring_hold` |
| | | [2] div_rst | 1 | drives `div_rst` |
| | | [3] force_track | 0 | tracking gear without lock (testbenches) |
| 1 | band preset | [5:0] | 32 | band code while stopped, loaded into the filter when written |
| 2 | integ preset | [9:0] code, [15:10] fraction | 512, 0 | integral code while stopped and its fraction in 1/64 LSB, loaded into the accumulator (fraction in its top six fraction bits) when written; the sequencer loads whole codes with no fraction |
| 3 | prop mid | [6:0] | 64 | proportional code with no decision |
| 4 | acquisition gains | [7:0] β, [15:8] α | β 18, α 16 | gains of gear 0 |
| 5 | tracking gains | [7:0] β, [15:8] α | β 5, α 2 | gains of gear 1 |
| 6 | ratio | [4:0] | 16 | drives `ratio` in manual mode, requested ratio in sequencer mode |
| 7 | lock quiet count | [6:0] | 64 | decisions without a run of 8 that declare lock |
| 8 | status | [0] lock, [1] lock_lost, [2] gear, [3] cal_done, [4] cal_fail, [5] sequencer | 0 | read only |
| 9 | integ readback | [9:0] | | read only, the dithered `integ` output |
| 10 | band readback | [5:0] | | read only, the `band` output |
| 11 | calibration | [0] start, [1] stop | 0 | write 1 to [0] to start calibration in sequencer mode, 1 to [1] to return to manual mode; [0] reads 1 in sequencer mode |
| 12 | window | [15:0] | 1024 | reference cycles of one band count, also the target count |
| 13 | prop ratio | [11:0] | 22 | proportional LSB over integral LSB, in 1/256 |
| 14 | index | [7:0] | 0 | selects the word at address 15 |
| 15 | data | [15:0] | | the word selected by index, see below |

The words behind address 15 are listed below. Entry e holds ratio 12 + e (e = 0 to 6). Index values not listed read as 0, and writes to read-only words are ignored. Counts read back saturated at 65535.

| index | word | reset | access |
|---|---|---|---|
| 0 | acquisition proportional target, ppm of frequency | 20 | read and write |
| 1 | acquisition integral target, 1/64 ppm of frequency a cycle | 300 | read and write |
| 2 | tracking proportional target, ppm | 6 | read and write |
| 3 | tracking integral target, 1/64 ppm a cycle | 29 | read and write |
| 4 | count at the chosen band of the last search | 0 | read only |
| 5 | band step in counts of the last search | 0 | read only |
| 6 | coarse window, reference cycles of each band-step count | 8192 | read and write |
| 7 | manual band step, [9:0] integral LSB per band | 512 | read and write |
| 8 | acquisition limit, 1024 reference cycles, 0 for none | 391 | read and write |
| 9 | band-step count c0 of the last search | 0 | read only |
| 10 | band-step count c1 of the last search | 0 | read only |
| 11 | band-step count c2 of the last search | 0 | read only |
| 16 + 4e | entry e: [15:10] band, [9:0] integ | 0 | read only |
| 17 + 4e | entry e: [7:0] β, [15:8] α, acquisition | 0 | read only |
| 18 + 4e | entry e: [7:0] β, [15:8] α, tracking | 0 | read only |
| 19 + 4e | entry e: [9:0] band step (coarse) | 512 | read only |
| 48 + e | entry e base: [15:10] band, [9:0] integ | 0 | read only |

In sequencer mode the sequencer drives `loop_run`, `ring_hold`, `div_rst`, `ratio`, the presets and the four gains, and force_track is ignored. Writes to addresses 0, 1, 2, 4 and 5 are stored and read back but have no effect until the stop bit returns the loop to manual mode. The prop mid, quiet count, window, prop ratio and target registers are used in both modes. The manual band step is used only in manual mode. With calibration never started, addresses 0 to 10 behave as in the manual-only logic, and bits [5:3] of the status register read 0.

## Filter

At each falling edge with loop_run set, the decision captured at the previous falling edge steps both paths.

| decision | `prop` | accumulator |
|---|---|---|
| early only | mid + β | + α |
| late only | mid − β | − α |
| neither or both | mid | held |

`prop` saturates at 0 and 127 for every β up to 255. The accumulator has 10 integer bits and 8 fraction bits, so α is given in 1/256 of an integral LSB. A first-order delta-sigma modulator adds the fraction to a residue each cycle and carries into `integ`, which therefore dithers between k and k + 1 with a mean equal to the accumulator. `integ` never exceeds 1023.

One band is worth a band step of `coarse` integral LSB, which depends on the corner (near 575 LSB at tt, 483 at ss_hot and 679 at ff_cold). In sequencer mode `coarse` is the running entry's measured step, and in manual mode it is the manual band step word (512 at reset). When a step would take the accumulator past 1023 + 255/256, the band is raised by one and `coarse` LSB (`coarse` · 256 in accumulator units) are taken from the accumulator. Past 0 the band is lowered by one and `coarse` LSB are added. At band 63 or band 0 the accumulator is clamped instead. The frequency stays continuous across the step when `coarse` equals the oscillator's band step.

With loop_run clear the codes are held at the band preset, the integral preset and the mid code, the residue is cleared and both decision flops are cleared. The first update after loop_run is set therefore leaves the codes at their presets. A write to address 1 or 2 while the loop runs loads the band, or the accumulator with the written fraction and the residue cleared, at the next falling edge (manual mode only). A preset fraction is dithered by the delta-sigma modulator once the loop runs, so a trimmed start can sit between two integral codes.

## Gears and lock

The filter uses the acquisition pair in gear 0 and the tracking pair in gear 1. `gear` is `lock`, or force_track in manual mode.

A decision with exactly one of early and late counts toward lock. At each rising edge with loop_run set and `lock` clear, the quiet count is updated as follows:

1. A counting decision that completes a run of 8 equal decisions clears it, and any other counting decision raises it by one, up to the lock quiet count register.
2. When `fb_edges` is not exactly 1 at that edge, the quiet count is cleared, whatever the decision.

`lock` is asserted at a rising edge at which the quiet count, as it stood before the edge, equals the lock quiet count (64 at reset). A ring far off frequency samples a level that alternates and makes no run of 8, so the second rule is what keeps it from declaring lock. Once lock is asserted, runs and edge counts are ignored until lock is lost.

Loss of lock is judged in frequency only. From the cycle lock is asserted, each reference cycle adds `fb_edges` less one to a running difference, and the fixed latency of the count cancels. When it reaches +2 or −2, `lock` is cleared and `lock_lost` is asserted. In manual mode the filter drops back to acquisition and `lock_lost` stays asserted until lock is declared again or loop_run is cleared. In sequencer mode `lock_lost` stays asserted until lock is declared again or calibration is restarted.

## Restart

Every ratio change, every band search and every acquisition after a search starts from a held ring. The cycles are counted in rising edges of `clk_ref` from the edge at which the sequencer begins the restart.

| edge | action |
|---|---|
| 0 | `ring_hold` and `div_rst` asserted, loop_run cleared, ratio, presets, band step and gains set |
| 4 | `div_rst` released |
| 5 | `ring_hold` released, band search started when a search follows |
| 7 | loop_run set when an acquisition follows |

`ring_hold` is retimed by a kit flip-flop clocked by the reference inside the analog top, so the ring starts at edge 6. Its first feedback edge falls near edge 7, which is the first decision the filter uses.

## Calibration

Calibration starts when 1 is written to bit 0 of address 11. The code table is cleared, `cal_done` and `cal_fail` are cleared, and the ratios 12 to 18 are calibrated in turn. Each ratio is restarted at band 63 with integ 512, searched, its band step measured, its gains computed, acquired until lock and stored. After ratio 18 `cal_done` is asserted and the loop is restarted from the stored entry of the ratio register's ratio (or of ratio 18 when the register holds a value outside 12 to 18).

### Band search

The search starts at band 63 (every coarse capacitor on, the lowest frequency) with integ 512 and prop at mid, and steps the band down by one. At each band the filter is held, 8 reference cycles are allowed to settle, and the feedback edges are then counted over window reference cycles. A band takes window + 9 cycles in all. The target count equals the window.

The search stops at the first band whose count reaches the target (count ≥ window). Of that band and the one before it, the band whose count lies nearer the target is kept. A tie keeps the band that reached the target. The band step in counts S is the count of the band that reached the target less the count of the band before it, and the count C at the chosen band is kept for the integral start.

Band 63 has no band before it. When band 63 already reaches the target, band 62 is counted as well, only for the step, which is then the count of band 62 less that of band 63. Band 63 can also be chosen from band 62's count, when band 62 reaches the target and band 63, just short of it, is the nearer. Either way there is no band 64, so the band step of band 63 is measured against band 62 (see below).

The search fails, and `cal_fail` is asserted, in two cases:

| case | condition | meaning |
|---|---|---|
| band 63 reaches the target | 2 (count₆₃ − window) > S, or S ≤ 0 | reference below the lowest band |
| band 0 counts short of the target | 2 (window − count₀) > S, or S ≤ 0 | reference above the highest band |

After a failure the loop stays open with the ring held, `div_rst` asserted and loop_run clear, until the start bit or the stop bit is written. No acquisition is started. A search that fails at band 0 has counted all 64 bands and ends within its budget of 5 + 64 (W + 9) cycles from the restart. `cal_fail` is raised two edges after the last count, one for the search's done flag and one for the sequencer's flag. The logic bench counts from the write of the start bit, one edge before the restart. In the sign-off run at commit 5571726 it saw `cal_fail` 8776 cycles after that write with W = 128, which is the budget of 8773 and 3 more. A search that fails at band 63 ends after two bands.

### Band step

After the search has chosen band b, the filter stays held and three counts are taken over the coarse window CW, each after 8 settling cycles and followed by one cycle for the result:

| count | band | integ |
|---|---|---|
| c0 | b | 0 |
| c1 | b | 1023 |
| c2 | b + 1, or b − 1 when b is 63, however band 63 was chosen | 0 |

The period, not the frequency, is close to linear in the switched capacitance, so the band step is compared with the integral span in reciprocal counts. A ratio of the counts themselves would read about 2.5% high.

coarse = round(1023 · (c0 − c2) · c1 / ((c0 − c1) · c2)),

with c2 − c0 in place of c0 − c2 when c2 was counted at band b − 1, clamped to 256 to 1023. When c0 − c1 or the band step is not positive, or c1 or c2 is 0, `cal_fail` is asserted and the loop is left open as after a failed search.

### Gains and integral start

The integral LSB of the ratio is 2 (c0 − c1) / (1023 (c0 + c1)) in fractional frequency. With targets in ppm (proportional) and 1/64 ppm a cycle (integral) and PROP_RATIO in 1/256, the results are:

| result | value | clamped to |
|---|---|---|
| β, each gear | round(β_target · 1023 (c0 + c1) · 2⁷ / (10⁶ · (c0 − c1) · PROP_RATIO)) | 63 |
| α, each gear | round(α_target · 1023 (c0 + c1) · 2 / (10⁶ · (c0 − c1))) | 255 |
| integral start | 512 + round(coarse · (C − W) / S), rounded on the magnitude of C − W | 1 to 1023 |

W is the window, and coarse is the band step measured in the same search, which the divider computes just before the integral start, so the first search after reset does not use the reset value of 512. Each quotient n / d is rounded as floor((2n + d) / 2d) exactly in integers, which gives the same result for any common factor of n and d. A restoring divider computes the four gains while c2 is counted, and the band step and the integral start after it. Each item's products are formed on one shared 20 by 5 multiplier over four cycles, and the constant factors by shifts and adds, so `done` follows the end of c2 by 41 cycles, within the 60 of the table below. For example, c0 = 8305, c1 = 7832, c2 = 8031, C = 1008 and S = 34 with the reset targets give a band step of 578, β 4 and α 21 in acquisition, β 1 and α 2 in tracking, and an integral start of 512 − round(578 · 16 / 34) = 240. A unit test runs this example through `gain_calc` from reset and through the model.

The reset targets are 20 ppm and 4.7 ppm a cycle (300/64) in acquisition and 6 ppm and 0.45 ppm a cycle (29/64) in tracking. The model chose them so that both gears stay inside the specification's bandwidths, 20 MHz and 4 MHz, at every corner with the measured detector and ring noise (see the model's reference). Both gains are at least one code, so a target that rounds below one LSB still leaves its path working. The targets are read while c2 is counted, so they must be written before calibration is started or before a band search after loss of lock.

The integral start places the ring within about one count in W of the target (0.1% with the reset window). Note that a bang-bang loop started half a band step (1.25%) off frequency does not pull in, because the phase slips through half a reference period in about 40 cycles while the integral moves only about 0.02% in that time, and the decisions then average to zero. A short window raises the start error in proportion and can leave the loop outside its pull-in range.

### Cycle costs

The cycles of a search are counted in rising edges of `clk_ref` from the edge at which the restart that begins it asserts `ring_hold`. The sequencer waits a fixed time after the last count, so that the cost does not depend on the divider.

| step | reference cycles |
|---|---|
| restart to the start of the search | 5 |
| each band counted, band 62 included when it is counted | W + 9 |
| band step, three counts | 3 (CW + 9) |
| gains, from the end of the last count to the restart for the acquisition | 60 |
| restart to the release of the ring through the retiming flop | 6 |

### Acquisition and storing

After the gains the ring is restarted at the chosen band with the integral start code, the computed gains and the measured band step, and the loop runs in the acquisition gear until `lock`. The band, the whole part of the accumulator, the band step and the four gains are then written to the ratio's entry, the band and integ also as the entry's base, and the next ratio is started.

The sequencer waits for lock for at most the acquisition limit, counted from the cycle at which loop_run is set (391 · 1024 = 400 384 cycles at reset, or no limit when the word is 0). An acquisition that follows a band search, in calibration or after loss of lock, that reaches the limit asserts `cal_fail` and leaves the loop open. An acquisition from a stored entry (after a ratio change, or at the end of calibration) that reaches the limit starts a band search at the running ratio, as a loss of lock does.

## Running

After calibration the loop runs at the requested ratio. It acquires in gear 0 and tracks in gear 1 once `lock` is asserted.

### Ratio change

A write of a ratio from 12 to 18 that differs from the running ratio starts a ratio change at once while the loop is searching, acquiring or locked. During a restart or a table refresh the change waits until they end, and after a failed search it is ignored. Values outside 12 to 18 are ignored. The stored band, integ, band step and four gains of the new ratio become the presets, the filter's band step and the gains, the restart sequence is run, and the loop acquires from those codes. The requested ratio is only read after calibration, so a write during calibration takes effect when calibration ends.

### Table refresh

Every entry keeps its base, the band and integ stored at the end of its calibration. While locked, the table is refreshed every 256 reference cycles, counted from the assertion of `lock`. The running entry takes the live band and accumulator whole part, and its change since calibration is

delta = coarse_run · (band − base band_run) + (accumulator >> 8) − base integ_run.

Every other entry e, of ratio N_e, is then set from its own base, shifted by the same capacitance change scaled by N_run / N_e:

integ = base integ_e + sign(delta) · ((|delta| · N_run · RECIP[N_e] + 32768) >> 16),

with RECIP = 5461, 5041, 4681, 4369, 4096, 3855 and 3641 for N = 12 to 18 (round(65536 / N)). When integ lies above 1023, the band rises from the entry's base band by ceil((integ − 1023) / coarse_e), and when it lies below 0 the band falls by ceil(−integ / coarse_e), where coarse_e is the entry's own band step. The band is clamped to 0 and 63, and integ less coarse_e for each band moved is clamped to 0 and 1023. For example, base band 20, integ 1000 and coarse 575 shifted by +100 give band 21 and integ 525. The bases never change after calibration, so a slow drift does not collect the rounding of each refresh. The refresh edge writes the running entry, and delta is formed from its stored values on the cycle after. Each other entry then takes 10 cycles, and a refresh 62 cycles, well inside the 256 cycles between refreshes.

### Loss of lock

When lock is lost, the running ratio is searched again from band 63 as in calibration, its band step measured and new gains and a new integral start computed, and it is acquired with the entry's calibrated band step in the filter. At lock only the new gains are written to the running entry, followed by a refresh by the rule above. The entry's band step and base stay as calibrated, so that delta remains in one unit. A failed search or band step asserts `cal_fail` and leaves the loop open.

## Co-simulation

`rtl/cosim/coptra_cosim.sv` wraps `coptra_ctrl` for ngspice's d_cosim model. vlnggen lists the ports of the library by their C++ type, so the wrapper has one input vector and one output vector. `reg_rdata`, `cal_done` and `cal_fail` are not brought out, because the transistor loop runs in manual mode.

| vector | bits | signal |
|---|---|---|
| din | [0] | `clk_ref` |
| | [1] | `rst_n` |
| | [2] | `early` |
| | [3] | `late` |
| | [4] | `fb_clk` |
| | [5] | `reg_we` |
| | [9:6] | `reg_addr` |
| | [25:10] | `reg_wdata` |
| dout | [5:0] | `band` |
| | [15:6] | `integ` |
| | [22:16] | `prop` |
| | [27:23] | `ratio` |
| | [28] | `ring_hold` |
| | [29] | `div_rst` |
| | [30] | `lock` |
| | [31] | `lock_lost` |
| | [32] | `gear` |

The d_cosim instance lists its vectors most significant bit first, for example `[din25 ... din0] [dout32 ... dout0]`. The model's `delay` parameter defaults to 1 ns and must be set (the loop benches use 1 ps). The library drives every output low until its first input event, whatever the reset state, so a deck must toggle an input (the reference, or `rst_n`) before it relies on `ring_hold` or `div_rst`.

`scripts/build_cosim.sh` builds `build/cosim/coptra_cosim.so` with ngspice's vlnggen script and Verilator, and fails when no library results. The stock shim of vlnggen tests output bits with `1 << i` on an int, which is undefined for bit 32. With it, `dout[32]` reads back `band[0]`, and `dout[31]` reads as `lock_lost` or `gear`. The script therefore builds with a copy of the shim widened to 64-bit shifts.

## Settling run

The loop bench's settling run (`coptra/settling.py`) closes the loop around the library with the transistor detector behind the kit reference buffer, the kit retiming flop on `ring_hold`, and a behavioural ring and divider from `benches/models/` fitted at the corner. Each block is one deck fragment on the node names of the analog top (`ref`, `fb`, `fbb`, `early`, `late`, `hold`, `drst`, `b0` to `b5`, `i0` to `i9`, `q0` to `q6`), so that it can be replaced by its transistor netlist.

| block | model |
|---|---|
| reference | 250 MHz with 20 ps edges through 100 Ω, through the kit BUFx4 as in the analog top |
| oscillator | phase integrator whose period is linear in the three codes, fitted to the loop deck's open-loop frequency, its integral and proportional steps and the coarse step (`dco_phase.sp`) |
| divider | by 16 on the oscillator's phase, `fb` the fitted delay after every sixteenth ring edge and `fbb` the fitted lead ahead (`divider_phase.sp`) |
| detector | `bbpd` on transistors, with the logic's kit input inverters |

The run writes the presets and calibration's gains through the register port, releases the divider one reference cycle before the ring, sets loop_run on the edge after the ring leaves hold, and ends 32 judged cycles after the lock flag rises.

The figures below are from a run of this logic, with the decision flops ahead of the filter, in manual mode.

| figure (tt, behavioural loop run) | value |
|---|---|
| locked_flag | 1 |
| initial_phase_error_ps | −14.97 |
| lock_time_ns, from loop start | 384 |
| final_phase_error_ps, mean of the last 32 cycles | 0.61 |
| final_phase_pp_ps, last 32 cycles | 0.86 |
| final integ, mean | 516.2 |
| ngspice CPU time | 101 s |

The residual includes the lag of the behavioural sampler. The extra reference cycle of filter latency raised the limit cycle in the last 32 cycles from 0.23 ps to 0.86 ps peak to peak in this run. With the reset gains (β = 18, α = 16) the same start did not lock within the 600 ns run, because a 90 ppm proportional step cannot hold a 200 ppm error while the integral ramps, so the bench writes its own acquisition gains. Those gains give a proportional step of 200 ppm, above the roughly 90 ppm planned for acquisition, and the model must check them against the acquisition bandwidth limit before they enter the code table.
