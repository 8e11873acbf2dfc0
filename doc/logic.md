# Loop logic

The loop logic is synthesisable SystemVerilog in `rtl/`, clocked by the 250 MHz reference `clk_ref`. It contains the two-gear proportional-integral filter (`loop_filter`), lock and loss-of-lock detection (`lock_detect`) and the register block (`regs`), joined in the top `coptra_ctrl`. The sequencer, band search, code table and duty-cycle corrector counter will be added to the same top and will take over the register fields that a testbench drives today.

Every code output is a capacitance code. A set bit connects a capacitor, so a higher code gives a lower frequency.

## Clocking and reset

The detector decides early or late at the rising edge of `clk_ref` and holds the decision for the whole cycle. Its latch settles 25 to 45 ps after that edge, which is inside the capture window of flops on the same edge. The filter therefore captures `early` and `late` on the falling edge and updates its registers on that edge, so a new code reaches the oscillator half a reference cycle after the decision. The registers and the lock detector run on the rising edge.

The feedback-edge counter is the only logic on `fb_clk`. Its count crosses into `clk_ref` in Gray code through a two-flop synchroniser.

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
| `lock_lost` | out | 1 | lock lost in frequency since the loop was started |
| `gear` | out | 1 | 0 in acquisition, 1 in tracking |

## Registers

Writes take effect at the rising edge of `clk_ref` with `reg_we` asserted. Bits not listed read as 0 and are ignored on write.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | ctrl | [0] loop_run | 0 | filter runs when 1, codes held at their presets when 0 |
| | | [1] ring_hold | 1 | drives `ring_hold` |
| | | [2] div_rst | 1 | drives `div_rst` |
| | | [3] force_track | 0 | tracking gear without lock (testbenches) |
| 1 | band preset | [5:0] | 32 | band code while stopped, loaded into the filter when written |
| 2 | integ preset | [9:0] | 512 | integral code while stopped, loaded into the accumulator with its fraction cleared when written |
| 3 | prop mid | [6:0] | 64 | proportional code with no decision |
| 4 | acquisition gains | [7:0] β, [15:8] α | β 18, α 16 | gains of gear 0 |
| 5 | tracking gains | [7:0] β, [15:8] α | β 5, α 2 | gains of gear 1 |
| 6 | ratio | [4:0] | 16 | drives `ratio` |
| 7 | lock quiet count | [6:0] | 64 | decisions without a run of 8 that declare lock |
| 8 | status | [0] lock, [1] lock_lost, [2] gear | 0 | read only |
| 9 | integ readback | [9:0] | | read only, the dithered `integ` output |
| 10 | band readback | [5:0] | | read only, the `band` output |

The reset gains are placeholders until the model sets them per ratio. The behavioural loop writes β = 40, α = 48 for acquisition and β = 5, α = 2 for tracking (see below).

## Filter

At each falling edge with loop_run set, the captured decision steps both paths.

| decision | `prop` | accumulator |
|---|---|---|
| early only | mid + β | + α |
| late only | mid − β | − α |
| neither or both | mid | held |

`prop` is clamped to 0 and 127. The accumulator has 10 integer bits and 8 fraction bits, so α is given in 1/256 of an integral LSB. A first-order delta-sigma modulator adds the fraction to a residue each cycle and carries into `integ`, which therefore dithers between k and k + 1 with a mean equal to the accumulator.

When a step would take the accumulator past 1023 + 255/256, the band is raised by one (one coarse step more capacitance) and 512 LSB are taken from the accumulator. Past 0 the band is lowered by one and 512 LSB are added. One coarse step equals 512 integral LSB, so the frequency is continuous across the step. At band 63 or band 0 the accumulator is clamped instead.

With loop_run clear the codes are held at the band preset, the integral preset and the mid code, and the residue is cleared.

## Gears and lock

The filter uses the acquisition pair in gear 0 and the tracking pair in gear 1. `gear` is `lock` or force_track.

A decision with exactly one of early and late counts toward lock. `lock` is asserted after the lock quiet count of such decisions (64 at reset) with no run of 8 equal decisions among them. A run of 8 restarts the count. Once lock is asserted, runs are ignored.

Loss of lock is judged in frequency only. From the cycle lock is asserted, each reference cycle adds the number of feedback edges seen in it, less one, to a running difference. The difference is taken from the synchronised Gray count, whose fixed latency cancels. When it reaches +2 or −2, `lock` is cleared, `lock_lost` is asserted and the filter drops back to acquisition. `lock_lost` stays asserted until lock is declared again or loop_run is cleared.

## Co-simulation

`rtl/cosim/coptra_cosim.sv` wraps `coptra_ctrl` for ngspice's d_cosim model. vlnggen lists the ports of the library by their C++ type, so the wrapper has one input vector and one output vector. `reg_rdata` is not brought out.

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

The d_cosim instance lists its vectors most significant bit first, for example `[din25 ... din0] [dout32 ... dout0]`. The model's `delay` parameter defaults to 1 ns and must be set (the loop benches use 20 ps). The library drives every output low until its first input event, whatever the reset state, so a deck must toggle an input (the reference, or `rst_n`) before it relies on `ring_hold` or `div_rst`.

`scripts/build_cosim.sh` builds `build/cosim/coptra_cosim.so` with ngspice's vlnggen script and Verilator, and fails when no library results. The stock shim of vlnggen tests output bits with `1 << i` on an int, which is undefined for bit 32. With it, `dout[32]` reads back `band[0]`, and `dout[31]` reads as `lock_lost` or `gear`. The script therefore builds with a copy of the shim widened to 64-bit shifts.

## Behavioural loop

`benches/behavioural_loop.py` closes the loop around the library with behavioural blocks from `benches/models/`. Each block is one deck fragment on the node names of the analog top (`ref`, `fb`, `fbb`, `early`, `late`, `hold`, `drst`, `n0` to `n4`, `b0` to `b5`, `i0` to `i9`, `q0` to `q6`, `p0`), so that it can be replaced by its transistor netlist.

| block | model |
|---|---|
| reference | 250 MHz pulse with 20 ps edges through 100 Ω |
| oscillator | phase integrator at f = f0 (1 − 0.025 Δband − 50 ppm Δinteg − 5 ppm Δprop), read from the code nodes |
| divider | four master-slave toggle stages, by 16 only, reset to all ones |
| detector | master-slave sampler of fb − fbb at the rising reference edge |

The bench writes the presets through the register port, releases the divider one reference cycle before the ring and sets loop_run one cycle after the ring. The ring starts 200 ppm fast with its first feedback edge 15 ps ahead of the reference. It runs 600 ns at a 5 ps maximum step.

| figure (tt, behavioural loop run) | value |
|---|---|
| locked_flag | 1 |
| initial_phase_error_ps | −14.97 |
| lock_time_ns, from loop start | 380 |
| final_phase_error_ps, mean of the last 32 cycles | 0.40 |
| final_phase_pp_ps, last 32 cycles | 0.23 |
| final integ, mean | 516.0 |
| ngspice CPU time | 64 s |

The residual of 0.4 ps is the lag of the behavioural sampler. With the reset gains (β = 18, α = 16) the same start did not lock within the 600 ns run, because a 90 ppm proportional step cannot hold a 200 ppm error while the integral ramps, so the bench writes its own acquisition gains. Those gains give a proportional step of 200 ppm, above the roughly 90 ppm planned for acquisition, and the model must check them against the acquisition bandwidth limit before they enter the code table.
