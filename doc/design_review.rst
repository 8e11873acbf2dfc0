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
       bench's cases with a reference above the highest band and below the
       lowest (``cal_fail`` read back, loop open).
   * - R2
     - On a change from ratio 12 to 18 the divider's reset acts on the next
       clock edge, but the clock is the held ring. The divider resumes from
       where it froze or loses a ring period, depending on a race.
     - high
     - Static reset that holds a defined count with the clock stopped,
       released one reference cycle before the ring.
     - ``divider`` bench: first feedback edge after release, in clock cycles,
       at every ratio, held by the project's row ``divider_restart`` at every
       corner. The model bench measures the restart from the reference pin
       through the retiming flop (12 to 18 and 18 to 12) at every corner.
   * - R3
     - One LSB's frequency step spreads 4.7 times over ratios and corners, so
       fixed gains that keep 20 MHz at ss_hot slew only 0.067 ps a cycle at
       ff_cold and relock takes over 5 µs.
     - high
     - Calibration measures each ratio's step per LSB from the band-search
       counts and stores both gears' gains in the code table.
     - ``model`` rows relock, bw_acquire and bw_track at every corner; the
       logic bench's calibration case compares the RTL's gains with the
       model's.
   * - R4
     - K_BB taken from the detector's jitter alone. With the ring inside the
       loop a 10 ppm step settles at 0.3 MHz and random jitter exceeds 5 ps at
       ss_hot.
     - high
     - K_BB from the whole jitter at the detector input, solved as a fixed
       point in the model. Tracking held between about 1.2 and 4 MHz.
     - ``model`` rows random_jitter and bw_track at every corner.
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
       The model bench runs 1 ms of noisy tracking at every ratio and corner
       (``lock_lost_events``), and the logic bench's frequency-step case
       raises the flag.
   * - R8
     - The detector's latch settles 25 to 45 ps after the reference edge,
       inside the capture window of flip-flops clocked on the same edge.
     - medium
     - ``early`` and ``late`` are captured on the falling edge of ``clk_ref``,
       and the filter updates on that edge.
     - The transistor loop run (``loop``) uses falling-edge capture in the RTL
       under d_cosim. The ``bbpd`` bench prints the clock-to-output, and the
       flow's SDC takes its worst figures of the sign-off run at commit
       a317f6d (97 ps at ss_hot as the maximum, 31 ps at ff_cold as the
       minimum) as the input delay of ``early`` and ``late`` against the
       rising edge, captured on the falling edge. The ``flow`` bench's rows
       flow_setup and flow_hold time them at the slow and the fast corner
       (+0.047 and +0.020 ns in the sign-off run at commit 2b4c87a).
   * - R9
     - The upward search stops at the first band above the target and leaves
       the integral up to 512 codes from its end, so a 0.1% drift saturates it.
     - medium
     - Choose the band that puts the target in the integral's middle half. At
       saturation, step the band and preload the integral by one coarse step.
     - ``loop_filter`` steps the band and preloads at saturation by the
       coarse step that calibration measures at each ratio (one band is 483
       to 679 integral LSB over the corners, not 512). The logic bench's ±3%
       ramp case steps the band without losing lock.
   * - R10
     - The proportional LSB is a few attofarads, so the switch's off
       capacitance and the wire load set its step, which breaks the binary
       weights.
     - medium
     - Each bit is built from parallel copies of one unit cell, wire load
       included (see C2), and the steps are measured, never taken as drawn.
     - ``osc`` bench prints the proportional and integral steps and the
       integral's major carries at each corner it runs. The planted fault
       ``prop_unit_digits_swapped`` (18.3 aF for 13.8 aF) shows what the
       calibration cannot absorb: the step measured on transistors grew 1.72
       times at tt and the model's bandwidth rows failed (``model`` bench
       in a patched copy, signoff sim at tt). The fault is now caught by its
       own check, the model's tracking bandwidth on the worst ratio's steps
       measured at tt (4.42 MHz with the fault, 2.61 MHz without, outside
       sign-off at commit 7dfbca2, and in the faults check of the sign-off
       run named under R11).
   * - R11
     - About 15 CPU-hours of benches against CI's 120 minutes.
     - high
     - Loop run of about 400 devices and at most 600 ns, corrector started
       near its predicted code, oscillator sweep limited to the bands in use,
       faults on short benches.
     - Each bench's CPU time is recorded in the README. The whole transistor
       loop takes 86 to 155 CPU minutes a corner, so CI runs the two-run form;
       that stands as an open item. The buffer fault runs the ``buffer``
       bench and the logic's the logic bench. The fault that must move a
       model row and the flow's constraint fault each name a short check of
       their own: the model's tracking bandwidth from one deck at tt (about
       210 CPU s) in place of the ``model`` bench at every corner, and the
       flow through floorplan (about 110 CPU s) in place of a second whole
       flow. The model bench measures a ratio whose lock code lies between
       two bands in both at once, so one tuning pass serves at ff_cold.
       ``.ci/run`` at commit 2b4c87a caught all four faults in a
       faults check of 5.1 minutes and took 76 minutes in all.
   * - R12
     - Ratio 18 to 12 at ff_cold with fixed gains and a 100 ps restart error
       relocks in 1.7 to 2.05 µs, and a lost ring period makes it about 8 µs.
     - high
     - R2 and R3 together. The divider resets one count on, which takes a
       ring period off the restart.
     - ``model`` row relock over all 42 ratio pairs at every corner. It is
       not met: the gains that keep the acquisition bandwidth under 20 MHz
       slew about 0.08 ps a cycle, and the restart is still up to 128 ps
       (listed as pending).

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
     - ``model`` row relock (drift of 5 mV and 10 °C held at the first ratio
       before each switch) and the logic bench's drift-then-switch case. The
       shift is taken from the total change since calibration, because a
       shift rounded at each refresh lost the scaling.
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
     - Logic bench: a 0.35% frequency step raises ``lock_lost`` and the loop
       searches and relocks.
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
     - The model bench's restart run through the flop. The flop is in
       ``coptra_analog.sp``; the restart is still over 100 ps at two corners
       (listed as pending).
   * - C6
     - Nothing can hold the output low while the ring is held, so a hold that
       arrives 30 ps into a 125 ps high phase sends a runt pulse into the CK
       and DQS trees, and the output may rest high.
     - medium
     - A clock gate before ``clkbuf``, its enable latched while the clock is
       low, is closed before ``ring_hold`` is asserted and opened after release.
     - Shortest output pulse over a ratio change (clock gate and sequencer, not
       built yet; listed as pending).

Review of the first loop
------------------------

The first transistor loop was read as a netlist and run at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The running transistor loop costs several seconds of CPU for each
       simulated nanosecond, so a 600 ns run takes over an hour a corner and
       ends without a figure inside the time that CI gives it.
     - high
     - The whole run ends 32 reference cycles after the lock flag rises, with
       the lock quiet count written to 32. It still takes over an hour here,
       so every corner in CI runs the two-run form and the whole run is
       ``make lock``. In the two-run form the registers are written at a 1 ns
       reference period, and the step and the forced tracking are two
       transistor runs side by side; the loop bench at ff_cold still takes
       50 minutes, and the whole ``.ci/run`` 70 at that revision (76 at
       commit 2b4c87a).
     - ``loop`` bench CPU time at every corner in the README; ``make lock``
       record.
   * - L2
     - The transistor loop bench imported another bench for its d_cosim
       library, vector files and event reader.
     - low
     - They are in ``coptra/cosim.py``.
     - Read in this revision.
   * - L3
     - No bench applies mismatch, so the detector's offset over devices is
       unknown to the model and to ``detector_sign``.
     - medium
     - A fixed-seed ``delvtrand`` run in the detector bench, σ = 30 mV/√nfin
       on every device, six seeds; the offset's mean and spread go to the
       model.
     - ``bbpd`` row detector_sign over the seeds at every corner.
   * - L4
     - The behavioural oscillator and divider used nominal gains, so a
       settling run with them would not stand for the corner.
     - medium
     - The loop bench fits the behavioural oscillator at each corner: its
       integral and proportional steps from the oscillator deck, and its
       start frequency from the loop deck's trimmed open-loop run. The
       divider's delay is taken up by the phase placement, which each view
       takes from its own open-loop run. The behavioural detector is not
       fitted (listed as pending).
     - ``loop`` bench settling run at every corner.
   * - L5
     - The loop deck's ring ran 0.66% faster than the oscillator bench's at
       the same codes, while acquisition from 15 ps needs the start within
       about 120 ppm.
     - high
     - Presets are trimmed in an open-loop run of the loop deck itself, at
       two integral codes, which gives the loop deck's own step. Half of the
       difference is the simulator setting (``reltol`` 1e-4 in the loop
       against the default in the oscillator deck); the rest is ``trtol``,
       which ngspice lowers to 1 in any deck with XSPICE devices. The model's
       tuning points are taken on the analog top at the loop's settings, 48 ppm
       from the loop deck.
     - ``loop`` bench: open-loop error and start frequency error at every
       corner; the bench fails above 120 ppm.
   * - L6
     - Fixed bench gains at ff_cold, where the proportional LSB is about half
       of its tt value, slow lock to about 100 cycles.
     - high
     - The bench computes both gears' gains from the steps it measures at the
       corner.
     - ``loop`` bench gains and lock time at every corner.
   * - L7
     - At a two-run corner the model would be compared with a behavioural run
       fitted from the same measurements, so an error in a gain would cancel.
     - high
     - The model is compared with the transistor cycles of the run started
       in lock, on the 4 ps step, at the loop deck's own trimmed frequency
       and integral step, about the detector flip point that the decisions
       of the two runs started in lock show.
     - ``model_agreement`` at every corner.
   * - L8
     - Nine closed walks of the corrector's counter need over an hour a
       corner.
     - high
     - Brackets of two short runs, one closed walk a corner (corrector not
       built yet).
     - ``dcc`` bench CPU time (listed as pending).
   * - L9
     - A redefinition of ``cwire`` reaches only some decks, so a half-applied
       doubling of the wire load looks like margin.
     - medium
     - One wire factor set by a variant's include (not built yet).
     - ``make wire2`` and ``make crossings`` (listed as pending).
   * - L10
     - The lock flag rose at 497 ns, so the 32 judged cycles of a fixed-length
       run straddled it. The start error was 38.7 ps, not 15, because the
       phase was placed before the integral trim and against the divider's
       first output edge, which rises on the first ring edge out of reset.
     - high
     - Every settling run ends 32 cycles after the lock flag rises. The phase
       is placed from the first divided edge, moved by the trim's change of
       sixteen ring periods, and the bench fails when the start error is more
       than 3 ps from its placement.
     - ``loop`` bench: start error and lock time at every corner.
   * - L11
     - The reference source had PWL points out of order where the phase was
       shifted, which put a 170 ps runt pulse on the reference.
     - medium
     - The shift lengthens one low phase, and the bench fails on any
       reference pulse shorter than 40% of its period (1 ns while the
       registers are written, 4 ns after).
     - ``loop`` bench: shortest reference pulse of every run.
   * - L12
     - Near its flip point the detector resolves early decisions slowly, and
       within about 20 fs neither output is decided at the capture edge, so a
       metastable capture can leave the filter's registers half updated.
     - high
     - An always-on device between the detector's two stack nodes keeps both
       sides conducting, and the filter acts on the decision registered on the
       falling edge, a cycle later.
     - ``bbpd`` resolution time against offset on both sides at every corner,
       held by the project's row ``detector_resolution`` (500 ps).

Review of the logic, the model and the two-run loop
---------------------------------------------------

The logic, the model and the two-run loop bench were read as code, netlists
and run logs, the logic bench was run with faults planted in a copy, and the
model was run with its own tt parameters.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The loop bench wrote an acquisition gear of 200 ppm and a tracking gear
       of 25 ppm, about 40 and 10 MHz by the model, so no transistor or
       settling run showed lock at the gains that calibration computes.
     - high
     - Every loop run writes the gains that calibration's arithmetic gives
       from the band's two integral ends at the corner; the test gears are
       gone.
     - ``loop`` bench at every corner: ``lock_every_corner``, ``ref_spur``,
       ``lc_jitter``, with the gains printed.
   * - M2
     - The settling run replaced the detector with a behavioural one without
       offset, noise or metastability, and its divider was not fitted.
     - high
     - Transistor ``bbpd`` behind the kit reference buffer and the kit
       retiming flop; ring and divider behavioural, fitted to the loop deck's
       open-loop run at the corner (frequency, both steps, coarse step,
       divider delay, fbb lead), checked by the run's own open-loop run.
     - ``loop`` bench settling run at every corner; ``tests/test_settling.py``.
   * - M3
     - ``step_correction`` counted phase moved toward zero, drift included,
       so an open loop with the ring 60 ppm slow passed.
     - high
     - A twin from the same start with loop_run clear; the correction is the
       difference of the two trajectories toward the flip point, held to
       0.5 to 1.5 times what the filter's own codes predict from the
       decisions.
     - ``step_correction`` at every corner;
       ``test_step_correction_recorded_runs`` fails the frozen twin alone.
   * - M4
     - Spur and limit cycle came from nine tracking cycles after a start up
       to 120 ppm off, with a line fitted out of the limit cycle.
     - high
     - 25 judged edges in the tracking gear from a fractional trim; limit
       cycle as the peak to peak of feedback minus reference; the bench fails
       on a drift over 2 ps or a mean period off by more than one integral
       LSB.
     - ``lc_jitter``, ``ref_spur`` at every corner;
       ``test_tracking_window_refuses_a_slewing_window``.
   * - M5
     - The model on the step was fed a trimmed frequency predicted by a linear
       step over up to 721 ppm.
     - medium
     - The step run's frequency is measured by its twin; the model is also run
       with the model bench's own measurement of the ring at those codes.
     - ``model_agreement`` at every corner, ``step_error_model_bench_pct``.
   * - M6
     - The ring slowed by 113 ppm over the 100 ns after release, spoiling the
       trim and the tracking window.
     - medium
     - A held operating point leaves every open plate at 0 V and the switch
       pumps it up over tens of ns, and a code change that opens a switch
       leaves its plate off level; a resistor across every unit capacitor
       holds an open plate at the node's mean level.
     - ``osc`` project row ``bank_settling`` at every corner.
   * - M7
     - ``band_search`` choosing band 63 from band 62's count measured its band
       step at band 64, which wraps to band 0, so a reference half a band
       inside the range ended in ``cal_fail``.
     - high
     - Band 63's step is measured against band 62 however band 63 was chosen.
     - Logic bench case ``top_band``: band 63 at 0.995 of the target, chosen
       from band 62's count, its counts against the model's, the ratio stored.
   * - M8
     - ``gain_calc`` divided the integral start with the previous band step,
       512 after reset, so the first search started up to 84 LSB off at
       ff_cold, and the model did the same.
     - medium
     - The integral start takes the band step measured in the same search,
       in the RTL and in the model.
     - ``tests/test_logic_units.py`` runs the logic reference's worked example
       through ``gain_calc`` from reset, ``tests/test_model.py`` through the
       model; logic bench case ``first_search``.
   * - M9
     - Both unreachable-reference cases passed with the search's failure rules
       deleted and with the planted fault, because ``cal_fail`` still came
       from the acquisition limit; the calibration case compared capacitance
       only.
     - medium
     - ``cal_fail`` within the search's budget of 5 + 64 (W + 9) cycles and a
       margin of 3, with no acquisition released; stored bands compared
       exactly with the model's and each integral start within half a band
       step of mid-code; the filter case's gear taken from the writes it
       drives; the reset test samples every output during reset too.
     - Logic bench; ``make logic-faults`` runs the bench in copies with the
       planted fault and with the failure rules deleted, and both are caught
       by the two unreachable cases (see the design notes).
   * - M10
     - The block files' metastable window underflowed (1.88e-319 s at tt, 0 at
       ff_cold), so the model had none.
     - medium
     - The noiseless detector's unresolved band at capture is that small; the
       model now takes the band in which the decision does not follow the
       input's sign, and the detector runs fail below 1e-3 fs.
     - ``bbpd`` bench's ``metastable_window_fs`` at every corner.
   * - M11 to M13
     - Relock after drift, tracking-gear damping and supply steps.
     - high, medium
     - With the relock work, after the specification's parts are built.
     - Listed in ``signoff/pending``.
   * - M14
     - CI took 70 minutes, with 14 to 16 ngspice runs on eight cores.
     - high
     - The loop rows lead the limits; every bench but the loop's runs one
       ngspice at a time; the divider judges one ratio a deck and stops at
       its last judged edge, in a quick form; the oscillator's band ends come
       from one stepped run; the step run and its twin go side by side;
       unused runs dropped.
     - ``.ci/run`` at commit 91117f5 took 48 minutes, each bench's CPU in the
       README (``ci_time`` in ``signoff/pending`` while it was over the aim). The
       run at commit 987b64a took 95 minutes with the faults check on short
       checks, and its spec check ended with the flow, which started last;
       the run at commit 2b4c87a took 76 minutes with the flow on every
       core.
   * - M15
     - Two threads of the divider bench raced on a kit-cell copy under /tmp,
       and CI failed on a machine that had no copy yet.
     - high
     - Each run folder gets its own copy of the kit cells.
     - ``.ci/run`` in a fresh clone with an empty HOME.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A band step in the tracking gear, preloaded by a whole-LSB coarse code
       measured upward, swings the phase by hundreds of ps at ss_hot.
     - high
     - Fractional coarse steps for each direction, acquisition gear after a
       band step (with the relock work).
     - Listed in ``signoff/pending``.
   * - N2
     - Lowering the tracking integral alone narrows the loop and raises the
       random jitter past its limit at tt.
     - high
     - Tracking gains set by corner from a quantity that the logic measures
       (with the relock work).
     - Listed in ``signoff/pending`` (``tracking_peaking``).
   * - N3
     - Relock after a larger drift since calibration takes 7.7 µs with a
       fixed restart trim.
     - high
     - Trim refreshed in operation (with the relock work).
     - Listed in ``signoff/pending``.
   * - N4
     - At calibration's gains a tracking window started after a pull needs
       125 to 289 acquisition cycles on transistors.
     - high
     - Settling run on the fitted ring and divider with the transistor
       detector; tracking run from a fractional trim.
     - ``loop`` bench CPU at every corner in the README.

Third review: the loop at calibration's gains
---------------------------------------------

The loop, the model and the logic were read as code, decks and run logs, with
the loop's raw waveforms read edge by edge, and the model was run with the
block files of two revisions. P5 to P7 go with the relock work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``model_agreement`` compared the transistors with the model fed from
       the loop deck's own measurement, so it checked the model's equations
       but not the parameters that every model row uses; with the model
       bench's parameters the step's correction differed by 9.3, 117 and
       7.0% at tt, ss_hot and ff_cold.
     - high
     - The row's figure is the model on the step run's edges with the model
       bench's tuning points and steps, measured by the model bench's own code
       in the loop bench's folder; the comparison with the loop's own
       parameters is printed beside it (``step_error_loop_pct``). The model's
       ring at a ratio is placed on the period measured at that ratio's lock
       codes, and a ratio whose lock code falls outside the span measured about
       it, or that was measured in a band other than the one calibration
       picks on the model, is measured again there.
     - ``model_agreement`` at every corner; project rows ``model_ring_offset``
       (0.10, 0.08 and 0.44 integral LSB at tt, ss_hot and ff_cold) and
       ``model_band`` (0 at every corner), sign-off run at commit d9d046d.
   * - P2
     - The model bench timed the ring 0.1 to 0.8 ns after release or a code
       change while the bank plates settle for nanoseconds, so its ring sat
       161 to 681 ppm slow of the loop deck and its integral step spread 6.9%
       over the calibrated bands at tt.
     - high
     - One wait rule and one edge reader in ``coptra/dco.py`` for every
       oscillator deck (the oscillator bench, the model bench's tuning,
       restart and drift runs, the loop bench's open-loop trim): the wait grows
       with the capacitance switched, and each window holds a set number of
       periods and at least 2 ns.
     - Project row ``osc_settled`` (the window that the rule opens against the
       same window 20 ns later) at every corner; the model bench's
       ``integ_step_spread_pct``.
   * - P3
     - The refresh scales every other entry by N_run / N_e, exact only if an
       integral LSB is the same time step in every band; relock rose to
       74.5 µs at tt and never ended at ss_hot and ff_cold.
     - high
     - With the relock work. The spread of the step that it exposed came from
       P2's timing and is gone (see the design notes).
     - ``relock`` at every corner, listed in ``signoff/pending``.
   * - P4
     - ``tests/cases/blocks_tt.json`` still held the underflowed metastable
       window that its generator no longer writes.
     - low
     - Every generated case file is written again by its generator after P2.
     - The model tests on the regenerated files.

Fourth review: the settled ring, doubled wire, faults and flow
--------------------------------------------------------------

The landed oscillator, model, doubled-wire, crossing, fault and flow work was
read as netlists, code and the logs of a fresh-clone sign-off run. The other
findings of this review go with the carry, layout-margin and logic work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S6
     - The logic is 17,360 cells after synthesis, 1,483 of them set-reset
       flops (flow bench, sign-off run at commit af39abe); the flow puts it at 8.0 mW at its default activity against the
       plan's 1 mW; detailed routing stopped after two passes with 592
       violations, on the unmeasured claim that each later pass costs as much
       as the first.
     - medium
     - The stock route was run to its end once and each pass timed (design
       note "Detailed routing to a clean route"): five passes, the last three
       17 of 56 CPU minutes, so sign-off now routes to the stock limit, on
       every core. The cut of the logic and its power from its own switching
       go with the logic work.
     - ``flow_violations`` (0) in the sign-off run at commit 2b4c87a; the
       logic's size and power in ``signoff/pending`` until the cut.
   * - S7
     - On the 511/512 carry the limit cycle reads 52.2 ps at tt (carry
       tracking run): one INVx4 drives bit 9's 4096 fins. The README stated
       no such condition.
     - high
     - README rows qualified; drivers not yet resized.
     - ``carry_kick`` in ``signoff/pending``.
