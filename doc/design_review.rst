Design review
=============

The plan was reviewed twice before design work, by readers who were given only
the specification and the plan. Each finding below is a failing case worked
through the plan's own numbers. The table keeps the case, its severity, the fix
that was taken (or the reason for none) and the test or run that covers it.
Where that test belongs to a part that is not built yet, the part is named and
the case stands in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_cold and ratio 12 a lowest band of 1.8 GHz at typical runs at
       3.2 GHz, so no band reaches 3.0 GHz. The upward search stops on band 0
       without raising ``cal_fail`` and the integral pins at its end.
     - high
     - Lowest band at typical 1.65 GHz or below and highest between 6.5 and
       7.8 GHz. ``cal_fail`` is raised for a reference below the lowest band as
       well as above the highest.
     - ``osc`` rows range_low (ff_cold) and range_high (ss_hot); the logic
       bench's unreachable-reference cases (band search, not built yet).
   * - R2
     - On a change from ratio 12 to 18 the divider's reset acts on the next
       clock edge, but the clock is the held ring. The divider resumes from
       where it froze or loses a ring period, depending on a race.
     - high
     - Static reset that holds a defined count with the clock stopped,
       released one reference cycle before the ring.
     - ``divider`` bench: first feedback edge after release, in clock cycles,
       at every ratio, held by the project's row ``divider_restart`` at every
       corner. The restart run of ring and divider belongs to the model bench
       (not built yet).
   * - R3
     - One LSB's frequency step spreads 4.7 times over ratios and corners, so
       fixed gains that keep 20 MHz at ss_hot slew only 0.067 ps a cycle at
       ff_cold and relock takes over 5 µs.
     - high
     - Calibration measures each ratio's step per LSB from the band-search
       counts and stores both gears' gains in the code table.
     - ``model`` rows relock, bw_acquire and bw_track (model and code table,
       not built yet).
   * - R4
     - K_BB taken from the detector's jitter alone. With the ring inside the
       loop a 10 ppm step settles at 0.3 MHz and random jitter exceeds 5 ps at
       ss_hot.
     - high
     - K_BB from the whole jitter at the detector input, solved as a fixed
       point in the model. Tracking held between about 1.2 and 4 MHz.
     - ``model`` rows random_jitter and bw_track (model, not built yet).
   * - R5
     - A chopped comparator with a noiseless sign decision stops at the edge
       of its dead zone. With 15 mV of offset at 40% input the duty error is
       about 1%.
     - high
     - Remove the offset before the sign is taken, with an auto-zeroed
       preamplifier (see C4 below, which drops the two-code option).
     - ``dcc`` row duty with seeds whose offset exceeds 1% of duty (corrector,
       not built yet).
   * - R6
     - A 6-bit edge mover sized at typical covers only ±5% at ff_cold and
       3.0 GHz, and sized for ff_cold its LSB at ss_hot is 1.2%.
     - high
     - 9-bit edge mover, range at least ±12% at ff_cold and 3.0 GHz, LSB at
       most 0.25% at ss_hot and 4.5 GHz.
     - ``dcc`` bench range and LSB at 3.0 and 4.5 GHz (corrector, not built
       yet).
   * - R7
     - In tracking a run of 32 equal decisions corrects only 1.3 ps, and such
       runs occur about every microsecond, so a loss-of-lock flag based on runs
       chatters.
     - high
     - Loss of lock is judged in frequency only, never by runs.
     - ``lock_detect`` compares feedback and reference edge totals (see C3).
       The 1 ms noisy model run and the logic bench's frequency-step case are
       not built yet.
   * - R8
     - The detector's latch settles 25 to 45 ps after the reference edge,
       inside the capture window of flip-flops clocked on the same edge.
     - medium
     - ``early`` and ``late`` are captured on the falling edge of ``clk_ref``,
       and the filter updates on that edge.
     - The transistor loop run (``loop``) uses falling-edge capture in the RTL
       under d_cosim. The ``bbpd`` bench prints the clock-to-output that the
       flow will take as its input delay (flow not built yet).
   * - R9
     - The upward search stops at the first band above the target and leaves
       the integral up to 512 codes from its end, so a 0.1% drift saturates it.
     - medium
     - Choose the band that puts the target in the integral's middle half. At
       saturation, step the band and preload the integral by one coarse step.
     - ``loop_filter`` steps the band and preloads at saturation. The ±3% ramp
       case belongs to the model and logic benches (not built yet).
   * - R10
     - The proportional LSB is a few attofarads, so the switch's off
       capacitance and the wire load set its step, which breaks the binary
       weights.
     - medium
     - Each bit is built from parallel copies of one unit cell, wire load
       included (see C2), and the steps are measured, never taken as drawn.
     - ``osc`` bench prints the proportional and integral steps and the
       integral's major carries at each corner it runs.
   * - R11
     - About 15 CPU-hours of benches against CI's 120 minutes.
     - high
     - Loop run of about 400 devices and at most 600 ns, corrector started
       near its predicted code, oscillator sweep limited to the bands in use,
       faults on short benches.
     - Each bench's CPU time is recorded in the README. The transistor loop
       at tt takes over an hour of CPU (about 520 devices, a step held near
       1.4 ps by the detector's edges), so it misses the 30-minute target;
       that stands as an open item.
   * - R12
     - Ratio 18 to 12 at ff_cold with fixed gains and a 100 ps restart error
       relocks in 1.7 to 2.05 µs, and a lost ring period makes it about 8 µs.
     - high
     - R2 and R3 together.
     - ``model`` row relock over all 42 ratio pairs (model, not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Only the running ratio's table entry is refreshed while locked. After a
       5 mV supply drop the six other entries are about 1% off, so a ratio
       change starts with 40 ps of slip a cycle against 0.37 ps of
       correction, and may never relock. The relock row still passes because
       its switches use codes calibrated at the same supply and temperature.
     - high
     - When the running entry is refreshed, every other entry is shifted by
       the same capacitance change scaled by N_running / N_entry. The relock
       row is run with supply and temperature drift between calibration and
       the switch.
     - ``code_table`` and the model's relock run (not built yet; listed as
       pending).
   * - C2
     - With one wire load per bit, an integral bit's step C²/(C+Cp) is binary
       only at typical. At a cscale of 1.2 the major carry at code 512 moves
       the node the wrong way, so a locked loop drifting across it runs off.
     - high
     - Each bit of every array is 2^k copies of one unit cell (switch, unit
       capacitor and the unit inner net's wire load), so the step scales
       exactly with 2^k at every corner.
     - ``osc`` bench: every major carry of the integral array (codes 2^k−1 to
       2^k, k = 5 to 9) against the mean LSB, held between 0.5 and 1.5 LSB at
       every corner by the project's rows ``integral_carry_low`` and
       ``integral_carry_high``. The doubled wire-load rerun is not built yet.
   * - C3
     - The lock detector sees only the divided clock, so a window of 256
       reference cycles holds 256 feedback edges. A loop slipping 14 ps a cycle
       after a 0.35% frequency step counts 256 or 257 and never declares loss.
     - high
     - Running totals of feedback and reference edges since lock are
       compared, and loss is declared when they differ by two.
     - ``lock_detect``; the 0.35% frequency-step case belongs to the logic
       bench (not built yet; listed as pending).
   * - C4
     - The corrector option that settles one code per chop phase puts up to
       1.4% duty error on the live clock while it measures, and a code held
       after one measurement cannot follow a 10% change of the edge mover's
       delay.
     - high
     - Only the auto-zeroed preamplifier is kept, and the counter tracks
       continuously.
     - ``dcc`` bench with a supply step after settling (corrector, not built
       yet; listed as pending).
   * - C5
     - ``ring_hold`` is launched from ``clk_ref`` through the logic's clock tree
       and output cell, which the restart bench and the model leave out. At the
       slow corner 100 ps more restart error takes relock past 2 µs while the
       model reports about 1.3 µs.
     - medium
     - ``ring_hold`` is retimed in a kit flip-flop beside the ring, clocked
       directly by the reference, and the restart delay is measured from the
       reference pin through that flip-flop.
     - Restart run and model (not built yet; listed as pending).
   * - C6
     - Nothing can hold the output low while the ring is held, so a hold that
       arrives 30 ps into a 125 ps high phase sends a runt pulse into the CK
       and DQS trees, and the output may rest high.
     - medium
     - A clock gate before ``clkbuf``, its enable latched while the clock is
       low, is closed before ``ring_hold`` is asserted and opened after release.
     - Shortest output pulse over a ratio change (clock gate and sequencer, not
       built yet; listed as pending).
