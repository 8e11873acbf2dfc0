# Design notes

Each note is a failure met while the blocks and benches were built, with its cause and the fix that was taken.

## Simulator

### Transistor models give no step control
A two-inverter deck with a 50 ps maximum step jumped 12 ps across a 5 ps edge. The OSDI BSIM-CMG models contribute nothing to ngspice's truncation-error estimate, and the wire-load capacitors are too small to matter against the default `chgtol` of 1e-14 C. The step is therefore set by the maximum step and by Newton failures. Fast kit-cell outputs and the detector's regeneration then stalled the solver ("timestep too small", often with no node named), at a different edge for every small change of a deck. With `chgtol=1e-18` the wire loads bring the step control back, and trap resolves every edge, at a higher cost where edges are dense. The divider bench uses that setting. The loop uses gear with `reltol=1e-4`, which ran through the detector's edges at about half the cost.

### Kit cells
The kit's extracted cell netlists tripled the equations of the oscillator deck (3683 against 979) for the gate-line drivers alone, and the oscillator deck ran at half the speed. The kit's schematic netlists are used instead, with the extracted netlist's port order. Bare schematic cells then stalled the divider bench at the first clock edges at 0.9 GHz, on nodes with no capacitance at all. A wire load on every pin of a kit cell, as on every other local net, cleared it.

### d_cosim start and delays
d_cosim drives every output low until its first input event, whatever the reset state, so the ring runs free and the divider is out of reset until the first reference edge. The loop bench puts that edge at 0.5 ns. A logic output delay of 20 ps coincided with the detector's regeneration at the first reference edge and stalled the step there; 1 ps moved the stall to a later edge, which showed that the detector, not the delay, was the cause (see the first note).

### vlnggen
The stock Verilator shim tests output bits with `1 << i` on an int, which is undefined at bit 32, so the 33rd output bit (the gear) read back band[0]. `scripts/build_cosim.sh` builds with a copy of the shim that shifts 64-bit values. vlnggen also names the library only after a `.v` argument and exits 0 after a failed compile, so the wrapper is linked in as `coptra_cosim.v` and a missing library is the failure test.

### Kit buffers as gate drivers
The schematic copies of BUFx2 and BUFx3 failed the operating point, or crawled, with their input low, while every inverter converged. Each gate line of the oscillator is driven by an INVx1 followed by an INVx2 or INVx4 instead.

### Oscillator runs that end early
ngspice prints its closing line even after an aborted transient, so runs looked good that were not. The runner fails a run on the abort line, and the oscillator runs repeat a collapsed run once at 0.8 times the step.

## Loop bench

### Register writes lost in reset
The first preset write was placed on the reference edge at which the two-flop reset synchroniser releases, where the register block is still in reset and drops it. Writes start on the fourth reference edge.

### Reference phase step before the run write
The reference edge that meets the first feedback edge is moved to give the starting phase error. With the filter started by a separate write on that edge, a large negative move put the write row ahead of the row before it, and d_source then ignored the whole vector file: the 600 ns run went by with the ring held. The filter now starts with the same write that releases the ring, and the bench refuses a vector file whose times do not increase.

### Phase placed against the divider's first output edge
The divider's output rises on the first ring edge after release, about 180 ps after the reference edge that releases the ring, and the first divided edge follows sixteen ring periods later. The first loop bench placed the reference against that early edge. The shift then came out near -3.8 ns, which put PWL points out of order and a runt pulse on the reference, and the edge that the loop met first was the divided one, 25 to 40 ps from its placement. The phase is now placed against the first divided edge, the shift only lengthens the low phase before the first edge after release, and the bench fails on a start error more than 3 ps from its placement or on a reference pulse shorter than 40% of the period.

### Trim moves the first divided edge
The integral trim changes all sixteen ring periods before the first divided edge, so a phase placed from the untrimmed run is off by sixteen times the change of period. In the open-loop runs at tt the trim from 6668 ppm fast to 97 ppm slow moved that edge by 27.0 ps, against 26.9 ps predicted. The open-loop run measures the edge at its first code, and the bench moves it by the prediction for the trimmed code.

### Oscillator deck against the loop deck
At band 15 and integral code 431, tt, the oscillator bench's deck ran at 4.00005 GHz and the same deck with the loop's `reltol=1e-4` at 4.01332 GHz, 0.33% faster. The loop deck ran at 4.02667 GHz at the same codes, so the setting accounts for half of the 0.67% between the decks. The rest is the truncation-error tolerance: ngspice reduces `trtol` to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so the loop deck runs at trtol 1 while the oscillator deck runs at the default of 7. The oscillator deck at reltol 1e-4 and trtol 1 ran at 4.02626 GHz against the loop deck's 4.02667 GHz, and the analog top driven from sources at those settings at 4.02648 GHz, with the divider running or in reset; the buffer's load accounts for 64 ppm. The model's tuning points are therefore taken on the analog top at reltol 1e-4 and trtol 1, 48 ppm from the loop deck, and the loop's presets are still trimmed in the loop deck.

### Ring frequency drift after release
In the oscillator deck at band 15 and integral code 545, tt, the ring slowed by 113 ppm over the first 100 ns after release, 90 ppm of it in the first 20 ns. The floating node between an open coarse switch and its capacitor moved from 0.224 V to 0.233 V over the same time. A trim measured in the first nanoseconds after release therefore leaves the loop about 100 ppm slow a few tens of cycles later, which the first runs started in lock showed (110 to 220 ppm slow through their cycles, tt and ss_hot). The open-loop run measures the frequency at its second code 11 to 18 ns after release, and the rest of the drift is left to the integral path.

### Integral step of the loop deck
A trim by the oscillator deck's integral step left 97 ppm at tt, and the same trim at ss_hot left about 170 ppm, because the loop deck's step differs from the oscillator deck's by a few percent. The open-loop run writes a second integral code two cycles after release, at the code that the usual 0.65% offset between the decks predicts, and measures the loop deck's own step from the two frequencies. The second code is kept when it is within 120 ppm (tt: 57 ppm), and otherwise the code is moved by the loop deck's step (ss_hot: -721 ppm, ff_cold: 598 ppm at the second code).

### Trim measured too early
A sign-off run with the open-loop run cut to 3.5 cycles, its second code measured 7 to 14 ns after release, left the loop at ss_hot about 60 ppm slow by its own estimate and slower still once the ring had settled from release. The step run then moved 10.9 ps in its ten cycles instead of about 7, ended 3.4 ps past the flip point, and the bench had no settling time to compare the model with, so `model_agreement` had no figure at ss_hot. The integral LSB there is about 120 ppm, so the trim alone leaves up to 60 ppm either way. The second code is measured 11 to 18 ns after release again.

### Feedback and its complement
The divider's `fbb` drives the `fb` inverter, so `fbb` falls 5.1 ps before `fb` rises at tt (7.1 ps at ss_hot, 3.8 ps at ff_cold, loop deck). The detector's early side is driven from `fbb` and its late side from `fb`, so it flips with `fb` a few ps late. The whole transistor loop settled 1.55 ps late on `fb` at tt and 3.1 ps late at ss_hot, about half the lead each time. The detector bench drives both inputs from matched sources and does not see this. The offset is a constant phase of the lock point, inside the ±10 ps that lock is judged to, but it belongs in the model's detector offset.

### Stop and resume in ngspice
A run that ends 32 cycles after the lock flag rises halts on `stop when v(lock) > vdd/2`, sets a second stop at the end time and resumes. The first condition stays armed and halts the resumed run at once unless it is removed with `delete all` first. The runner accepts the two "simulation interrupted" lines that follow each "condition met" line and still fails on any other.

### Cost of the loop deck on this machine
On this project's 8-core machine (2.0 GHz Xeon) the loop deck costs about three times the figures first measured for it. With the ring held, a 20 ns run at tt took 75 s at the 5 ps maximum step (3.75 s a nanosecond), all of it at the maximum step with 2.6 Newton iterations a point. The running loop took about 15 s of CPU a nanosecond at tt and about 17 s at ff_cold in runs that shared the machine with six others. The whole loop from the 15 ps start is therefore well over an hour a corner, and CI runs the two-run form. On the loop's analog blocks alone with static codes, `xtrtol=7` at a 2.5 ps maximum step ran the 12 ns after release in 97 s against 175 s, but in the closed deck the smaller maximum step doubles the cost of the held ring, and that comparison was not run to its end.

### Reference shift and the retiming flop
With `ring_hold` retimed by a flop clocked by the reference, the ring leaves hold at the reference edge after the logic clears `ring_hold`. The loop bench lengthened the low phase before exactly that edge to place its phase error, so the release moved with the shift and the run started in lock began 203 ps off its placement at tt (the bench failed on its 3 ps check). The shift is now applied from the edge after the ring leaves hold, the open-loop run measures from that edge, the filter starts on the first edge that sees a running ring, and the bench fails when the ring does not leave hold at the expected edge. In the bench the logic's output changes about 12 ps after the reference pin while the flop's clock arrives after 18 ps, and the flop released on the next edge in every run here; the check guards that margin.

### Decision flop and acquisition gain
The filter acts on the registered decision, a cycle later than before, so a new code reaches the ring 1.5 reference cycles after its decision. In the behavioural loop at tt the limit cycle grew from 0.23 to 0.86 ps peak to peak and lock came at 384 ns. With 200 ppm of proportional step the acquisition gear's small-signal bandwidth was about 37 MHz in the model, against the specification's 20 MHz, so the acquisition targets were lowered.

### Bench time limits on a full machine
The loop bench's limit of 48 minutes came from the sign-off run before the detector, the retiming flop and the divider's reset changed, where its ff_cold run took about 30 minutes. In the next sign-off run the transistor run started in lock at tt took over 25 CPU minutes for the same number of time points (about 16 before), and the bench was stopped at tt and ff_cold; the oscillator bench at ff_cold was stopped at the default 30 minutes with eleven processes sharing eight cores.

The first 70 ns of that run (32.5 ns with the ring held, then 37.5 ns of running loop) were run again at tt, four at a time: as it was, with the earlier detector, without the detector's always-on device, and with an inverter in place of the retiming flop. All four took 958 to 1036 s, so neither block explains the rise. A profile puts about 80% of the time in the BSIM-CMG evaluation and the maths library under it, and the CPU time of a time point grows with the number of runs that share the machine. The same 70 ns at ff_cold took 1012 s, about the cost at tt. A 2 ps maximum step saved 15% at tt and cost 14% more at ff_cold, and `xtrtol=7` at 5 or 2.5 ps stalled at the first reference edge, so the deck's settings stay.

The bench now writes its registers at a 1 ns reference period while the ring is held (14.5 ns of held ring before a run started in lock instead of 36.5 ns), ends the open-loop run 4.5 cycles after release instead of 6, and runs the step and the forced tracking as two transistor runs side by side, beside the behavioural settling run. At ff_cold the transistor run of the step alone, 10 cycles, took 21 minutes in a loop bench run outside sign-off that shared the machine with six other runs, so the 22.5 running cycles of the single run would have taken over 40. Every ngspice run outside the loop bench runs at niceness 5, because the loop benches are the longest path of a sign-off run and start last.

### Pull onto the flip point
The tracking run starts at zero phase error and spends a few cycles in the acquisition gear before it is forced into tracking. With four such cycles it never reached the detector's flip point at tt, which sits about 2 ps late on `fb`: the decision acts 1.5 cycles after it is taken, four cycles at 0.8 ps a cycle carried the phase short of the flip, and every decision of both runs was early. The tracking window then held a slow slew, and the bench had no flip point to compare the model against. Six cycles carry it up to about 3.6 ps at tt and ss_hot and 2.4 ps at ff_cold, where the proportional step is smaller (estimates from the acquisition gains); in the last sign-off run the flip point sat at 2.17, 2.68 and 1.99 ps.

## Blocks

### Ring drive
The first ring, with 48/56-fin main inverters, ran at 1.15 GHz with 250 fF of bank on each node, about 3.4 ps a femtofarad. Tripling the main devices to 144/168 fins puts 4.0 GHz at about 185 fF of bank.

### Hold strength
With 240-fin PMOS hold devices, p4 sat at 0.48 V in hold, because the PMOS loses to the main NMOS and the header drops under the fight current. 480 fins hold it at 0.57 V.

### Range margin at ff_cold
With a 7.0 fF coarse unit the lowest band reached 1.65 GHz at tt but 2.9997 GHz at ff_cold, 0.3 MHz inside the range. A 7.8 fF unit gives 2.75 GHz at ff_cold, at the cost of band overlap at tt (50% to 44.5%). The corner spread of the ring is 0.59 and 1.73 times typical at ss_hot and ff_cold, wider than the 0.69 and 1.43 that the plan assumed.

### Detector sampling delay and hysteresis
A plain StrongARM sampled the feedback about 9.6 ps after the reference crossed half supply, so late errors of 2 to 9 ps read as early. A 2-fin inverter in each input matches that delay, and an slvt tail brings the flip point to about zero. With the NAND latch loading the sense nodes, the flip point moved 0.8 ps with the previous decision; an inverter between each sense node and the latch cut that to 0.006 ps.

### Divider operating point and reset buffer
The operating point failed with two or more divider instances in one deck, so the divider bench starts with `uic` and ramps the supply, reset and clock from 0 V together. One reset buffer shared by seven dividers stalled trap, so each instance has its own. The nine-transistor TSPC flop inverts, so the Johnson counter's taps alternate in polarity and the eight-state tap needs an inverter.

### Buffer bench input
With a fixed source edge and a fixed 250 fF node, the buffer's figures at 3.0 GHz came out equal to those at 4.5 GHz. The bench now scales the ring-node load and the source edge with the period. The first transition measure paired 20% and 80% crossings by index, across cycles; each 80% crossing is now paired with the last 20% crossing before it.

### Behavioural loop gains
With the placeholder gains (β 18, α 16) the behavioural loop did not lock within 600 ns from 15 ps and 200 ppm. The loop benches write β 40 and α 48 for acquisition until the model sets per-ratio gains.

### Detector regeneration
Near its flip point the detector resolved early decisions slowly, because the inverter in front of the late side's input device turned that device fully off after the reference edge, and that side of the latch had no path to the tail. An always-on one-fin device between the two stack nodes keeps both sides conducting, as in the improved sense-amplifier flip-flop. It moved the flip point from +0.11 to −1.46 ps at tt, because the late side's head start kept discharging through it, and lvt input buffers brought it back. Gating the short from a delayed reference left the flip at −1.26 ps and loaded the reference, so it was dropped. The slowest decision 50 fs or more from the flip point now crosses mid-supply within 55 ps at every corner, against about 2 ns before.

### Detector tail memory
At ff_cold a separate sweep disagreed with the bisection by 50 to 200 fs, and the floating tail's precharge level crept from 0.639 to 0.642 V over the cycles. A precharge device on the tail made sorted and paired sweeps identical, and the tail was widened from 12 to 14 fins to recentre the flip point. About 50 fs of dependence on the previous cycle remains, so the bench fits its resolution time on its own search samples and the model's sweep stays 200 fs or more from the flip point.

### Detector mismatch
With two-fin input buffers the buffers' trip spread was 0.42 of the 0.51 ps spread of the flip point at tt. Four-fin buffers were taken, but six seeds fix the spread only to about 30%, so the seeds do not show that they reduce it, and the larger gates slowed the feedback edge from 11.3 to 13.1 ps.

### Detector noise bias
A `.noise` run biased at fb = fbb = vdd/2 left the buffer outputs at 0.105 V and the pair off, which read as 21 mV of noise. The buffers are biased at their trip point instead. The metastable window extrapolated to the capture edge underflows a float, so its logarithm is printed too.

### Ring-noise bias points
With the divider inverter's output left free, the operating point at one of the 16 bias points at ss_hot diverged (about 1e4 A in its pmos, the output above the supply) and ngspice printed no error; only a negative node capacitance showed it. The divider input node is held at each bias point like the others, and node capacitances more than 50% from their median fail the run. The runner cannot see a diverged `.op`, `.ac` or `.noise` solution that prints no error line, so bias-point decks check their own results. A kick that landed while p0 sat near half supply added a crossing pair at ff_cold, so edges are paired by nearest time, and every edge must still match within a quarter period. The instant voltage step of a 4 fs kick sees only 97 of the node's 211 fF at tt, because the bank capacitors sit behind switches with picosecond time constants, so the node capacitance comes from an ac analysis.

### Tuning points
Proportional steps measured right after a band change ranged from 0.5 to 10.7 ppm, because the ring was still settling, and a change of the integral code's upper bits left one ring period about 1.8% long. The tuning deck waits 0.45 ns after such a change, measures the integral point first, and takes the proportional step from symmetric points (prop 0, 127, 0) that cancel a steady drift. The analog top without XSPICE stalled at the retiming flop's first clock edge at trtol 7 and runs at trtol 1, as the loop deck does.

### Restart delay
The first divided edge after a restart lands 266 ps late at tt (348 ps at ss_hot, 211 ps at ff_cold): 18 ps of reference buffer, 32 ps of flop, 71 to 78 ps to the first rise of p0, a first ring period 39 to 54 ps long, and 90 to 93 ps from p0 to the feedback. The plan holds it under 100 ps.

## Measurements

### Tone against the line fit
A reference tone over M periods projects onto a ramp, so a straight line fitted alone reads the tone low by 6/(πM)². The spur measurement fits the line and the tone together. The limit-cycle figure keeps the line fit alone and reads a slow pattern up to about 1.5/P high over P periods of it, which errs on the safe side.

## Logic and model

### Pull-in after the band search
Acquisition started at integral code 512 leaves the ring up to half a coarse step (about 1.4%) off after the search, which a bang-bang loop does not pull in, and ratio 15 was still unlocked after 450 000 cycles. Acquisition starts from an integral code interpolated from the search counts.

### Coarse step in integral LSBs
The filter and the code table took one band as 512 integral LSB. The integral unit's step is close to (ci·cscale)²/cp, because the wire load at each unit's inner node dominates its off capacitance, while the coarse unit's step is close to cb·cscale, so the coarse step in integral LSBs follows 1/cscale (about 575 at tt, 483 at ss_hot and 679 at ff_cold). A band change then left about 3600 ppm of error at tt, and relocks that changed band failed in the model. Calibration measures the coarse step at each ratio with three long counts, and the filter and the table use it. The plain count ratio read 2.5% high, because the period, not the frequency, is linear in capacitance, so the coarse step is taken from reciprocal counts.

### Code-table refresh
The refresh rounded each shift on its own, so slow drift moved every other entry by one LSB at each refresh and lost the N_running/N_entry scaling (ratio 12 moved 312 LSB instead of 416). Each entry keeps its calibrated base and takes the shift of the total change since calibration.

### Lock on a ring far off frequency
The quiet-count rule declared lock on a ring far off frequency, because the sampled level alternated and never made a run of eight equal decisions. Lock also needs exactly one feedback edge in every reference cycle of the quiet window.

### Model lock detector and release
The model's feedback-edge count skipped the first half cycle, so the 1 ms noisy run raised 2297 false losses of lock; the count runs from the rising edge. The stepping model gave a phantom feedback edge right after release, and only crossings at or after release count now. A quadratic tuning fit missed the measured tt points by up to 1%, so the fit is cubic with terms for the integral array's own weight, and a point missed by more than 1% fails.

### Icarus and unknown values
Icarus 13 reported `$isunknown` true on a concatenation of nets that had no X bits. The reset test assigns the outputs to a variable first.
