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
In the oscillator deck at band 15 and integral code 545, tt, the ring slowed by 113 ppm over the first 100 ns after release, and the loop deck drifted by about 200 ppm over the first 8 ns. The deck's settings were not the cause: the oscillator deck started from its operating point ran 256 ppm above its final frequency 1 to 4 ns after release at its own settings and 254 ppm at the loop deck's (reltol 1e-4, trtol 1), while the same deck started with `uic` and held for 15 ns stayed within 2 ppm from 1 to 98 ns after release. The cause is the plate between an open switch and its capacitor, whose only DC path was the switch. A held operating point leaves every open plate at 0 V, and after release the plates on p4 to p7 swing from -0.36 to 0.40 V, so the switch conducts on each negative half and pumps the plate up over tens of nanoseconds (a b4 plate on p4 averaged 0.03 V at release, 0.14 V 5 ns later and 0.20 V after 95 ns). A code change that opens a switch leaves its plate off level whatever the start: in the `uic` deck a band step from 15 to 16, which opens 15 coarse unit cells, left the ring 19.5 ppm fast 5 ns later. The loop deck changes codes from the register reset values to the presets while the ring is held, which opens switches in the same way.

A resistor from each plate to vss now holds an open plate at a defined level, and the switch shorts it when it is on. Every unit cell has one (100 kohm coarse, 3 Mohm integral, 5 Mohm proportional, scaled by `rscale`), for plate time constants of 0.9, 0.64 and 0.9 ns at tt and 1.44 times these at ss_hot. The first set sat across each capacitor, which held the plate at the node's mean level but loaded the node through every switch that was on and, at ff_cold, shrank the integral span toward the slow bands from 2.81% to 1.63% of frequency, so the least band overlap fell to 20.05% against the specification's 25% (oscillator bench runs at tt and ff_cold, schematic). From plate to vss the resistor is 11 times the impedance of the integral plate's wire load at 4 GHz, and the overlap came back to 44.57% at tt and 33.85% at ff_cold. The dco decks start with `uic` and hold the ring for 2 ns, because the held operating point with the resistors failed to converge at ff_cold with every capacitor on, and the ring carries a `.nodeset` at its held state.

The oscillator bench prints `settle_ppm`, the largest distance from the final frequency 5 ns after release and after the band's lowest bit, the integral MSB and the proportional MSB are switched off in turn, each code held 15 ns. The early frequency is fitted over 5 to 8 ns after each event and the final one over the last 6 ns of its code, both as the mean over all eight phases and both edges. A settled ring still wanders by about 5 ppm over 10 ns in these decks (tt after the coarse change, ss_hot after release), so the two halves of the final window are held to the row's own 10 ppm. The bench gave 1.58 ppm at tt. In the loop deck at tt the ring's frequency 1 to 8 ns after release now stays within about 10 ppm over 2 ns windows (a loop bench run with the first set of resistors).

### Integral step of the loop deck
A trim by the oscillator deck's integral step left 97 ppm at tt, and the same trim at ss_hot left about 170 ppm, because the loop deck's step differs from the oscillator deck's by a few percent. The open-loop run writes a second integral code two cycles after release, at the code that the usual 0.65% offset between the decks predicts, and measures the loop deck's own step from the two frequencies. That prediction missed by 57 ppm at tt but by -721 ppm at ss_hot and 598 ppm at ff_cold, so the trim is taken from the second code along the loop deck's step, and the fraction of the trimmed code is written to the INTEG register. The twin of the step run measures the ring at the whole code next to the trim.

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

### Tracking window after a pull
The tracking run of the earlier bench started at zero phase error and spent six acquisition cycles reaching the detector's flip point before it was forced into tracking, and its spur and limit cycle came from nine tracking cycles after a start that could be 120 ppm off, with a line fitted out of the limit cycle. A window that slewed 5.3 ps then read 0.00 ps. At calibration's gains a pull of that kind needs over a hundred acquisition cycles after a 120 ppm start. The tracking run now starts near the flip point from a trim with the integral fraction, in the tracking gear from its first decision, and judges 25 edges. The limit cycle is the peak to peak of feedback minus reference at the detector with nothing fitted out, and the bench fails when the window's phase drifts by more than 2 ps or its mean feedback period is off by more than one integral LSB.

### Settling run on a fitted ring and divider
The settling run keeps the transistor detector behind the kit reference buffer, with the wire loads and the logic's input inverters of the analog top, and `ring_hold` reaches the ring through the kit retiming flop clocked by the buffered reference, so the ring leaves hold on the same edge as in the transistor runs. Only the ring and the divider are behavioural (`benches/models/dco_phase.sp`, `benches/models/divider_phase.sp`). The ring is a phase integrator in ring cycles whose period is linear in the three codes. It is fitted at the corner to the loop deck's open-loop frequency at the preset codes (the integral register holds the preset's whole code there), the integral and proportional steps per LSB and the coarse step in integral LSB. The divider is a function of that phase. `fb` rises the fitted delay after every sixteenth ring edge and is high for half of the ratio, and `fbb` is its complement, the fitted lead ahead on both edges. Both have 15 ps edges (20 to 80%). A 20 fF capacitor on each gives ngspice charge to control its step on, and it loads nothing, because ideal sources drive both nodes. The ring's `p0` is a sine that drives nothing and only marks the ring edges for the open-loop run. The open-loop run must give back the fitted frequency within 5 ppm and the divider delay and `fbb` lead within 0.5 ps, or the run fails.

The deck holds 67 transistors: the detector (33), the reference buffer (4), the retiming flop (24) and three INVx1. The flop is about a third of the device evaluations, and it was kept so that the release timing matches the transistor runs.

Runs with the test fit values below (not yet the loop bench's), calibration's gains (β 4, α 21 in acquisition, β 1, α 2 in tracking), band 15, integral preset 480.25 and a start 15 ps early on `fb`, on a machine shared with five other workers (load average 7 to 8):

| figure | tt | ff_cold |
|---|---|---|
| fitted frequency at the whole code | 4.0003 GHz | 4.0002 GHz |
| integral, proportional step | 58.3, 5.0 ppm | 42, 3.6 ppm |
| coarse step | 575 LSB | 679 LSB |
| divider delay, `fbb` lead | 92, 7.4 ps | 70, 5.5 ps |
| start phase error | −15.66 ps | −15.38 ps |
| lock flag after the start | 2044 ns | 2504 ns |
| running cycles | 544.5 | 659.5 |
| worst judged phase error | 2.65 ps | 1.49 ps |
| mean of the 32 judged cycles | 2.49 ps | 1.17 ps |
| largest overshoot | +18.6 ps (cycle 95) | +15.9 ps (cycle 105) |
| CPU time, both ngspice runs | 1640 s | 1883 s |

Both runs start about 60 and 40 ppm fast with the fraction, so the phase first runs further early, crosses zero after about 50 cycles, overshoots and rings for about 300 cycles before it settles late on `fb`, near the detector's flip point, which `fbb`'s lead moves late. At a 10 ps maximum step the run at tt took 798 s and locked at 1932 ns, but it settled 1.96 ps late against 2.49, so the run keeps the 5 ps step of the transistor deck.

### Hold glitches stop the phase ring
The first phase ring scaled its speed by the share of supply below its hold input, and its pull toward the held phase grew with the phase. The retiming flop's output moves by about 2 mV at every clock edge, and once the phase had reached 25 cycles the pull outran the drive, so the phase ran backwards for a few ps at every reference edge and the open-loop ring read 6570 ppm slow. The ring now runs or holds on a tanh of the hold input that switches within about 30 mV of half supply.

### Step correction against the filter's own codes
The first check of the step run took each decision as β proportional LSB for one cycle plus α/256 integral LSB from then on. At tt the correction against the twin read 0.60 of that prediction, with an integral step of 91 ppm from two adjacent codes measured 10 ns apart after release, and 0.78 with the loop deck's step of 59 ppm over the open run's span of codes. The integral path reaches the ring through the first-order delta-sigma modulator, which holds the whole code until the fraction carries, five decisions after the start at α = 21, so the integral acted later than a continuous accumulation. The prediction now runs the decisions through the model's filter, which is bit-exact with the RTL, and counts the codes that it applies; the same run then read 0.90 (development runs of the loop bench at tt, schematic).

### Cost of the loop bench at calibration's gains
At calibration's gains the loop bench at tt took 6136 CPU s and 61 minutes of wall time with a separate open-loop check of the two whole codes around the trim, and 5347 CPU s and 51 minutes without it, on a machine shared with five other workers (development runs, schematic). The tracking run, 25 judged edges after 14 ns of held ring, took 38 minutes of that, the step run and its twin about 17 minutes each, and the settling run 907 CPU s. The check run is dropped, because the twin measures the ring at the step's whole code from its mean feedback period and the trim lies within half an integral LSB of it.

### Niced benches behind the loop benches
In the sign-off run at commit 7181684 the three loop benches started first, each with three ngspice runs at niceness 0, so nine runs shared eight cores for about an hour with the model and oscillator benches' runs at niceness 5. The oscillator bench at tt, 15.5 minutes alone, was stopped at its 45-minute limit after printing only its range, and the model bench at ff_cold at its 55-minute limit. The limits of the niced benches were then raised to cover the loop benches' hour as well as their own run (90 minutes for the oscillator and model benches, 60 for the divider bench), and after the sign-off run at commit 91117f5, where the loop benches took 44 minutes at most, they were set from that run's wall times.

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

### Divider bench cost
The divider deck's cost is set by the number of time points and the number of devices, and seven dividers in one deck took about as many points as one. At tt and 5.0 GHz, run to 38 input cycles after the clock starts, the seven-divider deck took 403 CPU s for 7151 points, and the same deck with the ratio-18 divider alone took 50 s for 6033 points. At 0.9 GHz the ratio-18 divider alone took 75 s for 11870 points. These runs shared the machine with six to eight other processes. Every ratio in the seven-divider deck also ran as long as ratio 18 needed, and a separate run at 4.0 GHz measured a power figure that no row or document used.

The bench now runs one divider a deck, one deck at a time, and drops the power run. Each run ends two input cycles after the second divided edge is due (START plus 2N + 1 input cycles), which covers the divider's delay and a reset state one count later. A run fails when its log shows an abort, when its last time point falls short of the stop time written in the deck, or when the second divided edge is missing.

Run this way, the bench took 1281 CPU s at tt and 1363 at ff_cold (1601 and 1715 s of wall time, the two corners side by side on a machine with a load of about eight), against 1754 and 1948 CPU s in the last sign-off run. Both ended with no wrong ratio, a reset spread of 0 cycles and the first divided edge 17 input cycles after the clock starts for ratio 18 (schematic). Duty ran from 49.53 to 53.76% at tt and from 49.67 to 53.79% at ff_cold, and the feedback latency was at most 86.3 and 64.6 ps.

The divider decks then spent most of their points on the clock edges, where chgtol at 1e-18 holds the step near 0.5 to 1 ps, and at 0.9 GHz on the 5 ps cap between edges. Each deck now runs first in a quick form: chgtol at 1e-17, points on the supply just after its ramp and, at 0.9 GHz, points along each clock ramp with a step of a fiftieth of the period. The added points lie on the unchanged waveforms and restart the step where the detector regenerates at power-up and where the kit inverter switches halfway along a long ramp, the two places where longer steps stalled trap in trial decks. A quick run that stalls is repeated in the safe form and says so on stderr. At ff_cold the bench took 362 CPU s against 654 s before (`SIGNOFF_CORNER=ff_cold python3 benches/divider.py` outside sign-off, on commit 9da6dbc with and without the quick form), with 41% fewer time points and every count and duty figure unchanged; the latency moved by at most 0.63 ps, and against runs with a 1 to 2 ps step the quick form reads it up to about 0.4 ps late. At tt and ss_hot the quick form took 338 and 272 CPU s in the same kind of run, and its figures matched those of the sign-off run at commit 7181684 within 0.01 duty points and 0.5 ps of latency. In the sign-off run at commit 91117f5 the bench took 409, 329 and 405 CPU s.

### Buffer bench input
With a fixed source edge and a fixed 250 fF node, the buffer's figures at 3.0 GHz came out equal to those at 4.5 GHz. The bench now scales the ring-node load and the source edge with the period. The first transition measure paired 20% and 80% crossings by index, across cycles; each 80% crossing is now paired with the last 20% crossing before it.

### Behavioural loop gains
With the placeholder gains (β 18, α 16) the behavioural loop did not lock within 600 ns from 15 ps and 200 ppm. The loop benches then wrote an acquisition gear of 200 ppm, about 40 MHz in the model, which showed lock in a test setting only. Every loop run now writes the gains that calibration's arithmetic gives from the band's two integral ends at the corner (β 4, α 21 and β 1, α 2 at tt), and the behavioural loop with its own detector was removed.

### Detector regeneration
Near its flip point the detector resolved early decisions slowly, because the inverter in front of the late side's input device turned that device fully off after the reference edge, and that side of the latch had no path to the tail. An always-on one-fin device between the two stack nodes keeps both sides conducting, as in the improved sense-amplifier flip-flop. It moved the flip point from +0.11 to −1.46 ps at tt, because the late side's head start kept discharging through it, and lvt input buffers brought it back. Gating the short from a delayed reference left the flip at −1.26 ps and loaded the reference, so it was dropped. The slowest decision 50 fs or more from the flip point now crosses mid-supply within 55 ps at every corner, against about 2 ns before.

### Detector tail memory
At ff_cold a separate sweep disagreed with the bisection by 50 to 200 fs, and the floating tail's precharge level crept from 0.639 to 0.642 V over the cycles. A precharge device on the tail made sorted and paired sweeps identical, and the tail was widened from 12 to 14 fins to recentre the flip point. About 50 fs of dependence on the previous cycle remains, so the bench fits its resolution time on its own search samples and the model's sweep stays 200 fs or more from the flip point.

### Detector mismatch
With two-fin input buffers the buffers' trip spread was 0.42 of the 0.51 ps spread of the flip point at tt. Four-fin buffers were taken, but six seeds fix the spread only to about 30%, so the seeds do not show that they reduce it, and the larger gates slowed the feedback edge from 11.3 to 13.1 ps.

### Detector noise bias
A `.noise` run biased at fb = fbb = vdd/2 left the buffer outputs at 0.105 V and the pair off, which read as 21 mV of noise. The buffers are biased at their trip point instead.

### Ring-noise bias points
With the divider inverter's output left free, the operating point at one of the 16 bias points at ss_hot diverged (about 1e4 A in its pmos, the output above the supply) and ngspice printed no error; only a negative node capacitance showed it. The divider input node is held at each bias point like the others, and node capacitances more than 50% from their median fail the run. The runner cannot see a diverged `.op`, `.ac` or `.noise` solution that prints no error line, so bias-point decks check their own results. A kick that landed while p0 sat near half supply added a crossing pair at ff_cold, so edges are paired by nearest time, and every edge must still match within a quarter period. The instant voltage step of a 4 fs kick sees only 97 of the node's 211 fF at tt, because the bank capacitors sit behind switches with picosecond time constants, so the node capacitance comes from an ac analysis.

### Detector metastable window
The model bench wrote a metastable window of 1.88e-319 s at tt and 0 at ff_cold. It was the band about the flip point that the resolution-time fit, t = t0 − τ·ln d, leaves unresolved at the capture edge 2 ns after the sampling edge, and neither the form of the fit nor its constants were at fault. In the bbpd bench at tt the fit gives τ = 2.59 ps and t0 = 50 ps at 1 fs, and the bench measured 50.6 and 52.7 ps at 1 fs on the two sides, so a decision is still open at capture only within exp(−(2000 − 50)/2.59) fs, about 1e-327 fs, of the flip point (1e-526 fs at ff_cold, with τ = 1.62 ps). That is below the smallest float. The setup time of the capture flop moves it by about three decades and a τ twice as long at the balance point by about 160, and with 76 fs of input noise a decision falls inside it about once in 1e329 cycles. No decision is therefore unresolved at capture, and the bench prints only the logarithm (`unresolved_log10_fs`).

The model needs instead the band in which the noiseless detector's decision is not set by the sign of its input. The bench takes it from the bisection after both presets and the sweep toward each flip point, from the last early decision below every other outcome to the first late decision above every other outcome, so it holds the flip point's dependence on the cycles before and the last bracket of the search (0.98 fs). The model receives the wider of that band and the unresolved band, formed from their logarithms. At tt no sample near the flip point followed its preset, and the window is half the last bracket, 0.49 fs, which is an upper bound rather than a measured width. At ff_cold the sweep samples 50, 20, 5 and 1 fs past the late side's flip point kept the early decision of their preset, and the window is 39.6 fs. The detector noise (76 fs at tt and 54 fs at ff_cold, estimates with the simulator's default device noise) is drawn separately in the model and is larger than both. The model's detector runs now bisect the flip point after both presets, as the bbpd bench does, in place of the bisection after early presets alone. The bbpd bench and the model's detector runs fail on a window below 1e-3 fs, the resolution to which the sources place the feedback edges, and on one wider than the time to capture. The figures are from `benches/bbpd.py` at tt (234 CPU s) and ff_cold (380 CPU s) and from `detector.for_model` at tt (window 0.49 fs, 125 CPU s), all on the schematic netlist on a busy machine.

### Tuning points
The model bench's band survey reads bands 0 and 20 at integral code 512 on the analog top. It read them on the oscillator deck before, which runs about 0.65% fast of the analog top (50 to 250 integral codes over the corners), so at tt the first span of step points lay about 100 codes from the lock code at every ratio. The oscillator deck now only sets the windows' expected frequencies, and at tt the survey on the analog top predicted the band of every ratio and its code within 78 codes of the lock codes of a model bench run at tt before it (survey run at commit d63d9ab, outside sign-off). A ratio whose lock code falls more than 16 codes outside the 128-code span it was measured over is measured again about that code, because the integral step is not linear across the array's carries. At tt the ratio-16 lock code 646, 102 codes beyond its span, put the model's ring 30.4 ppm (0.51 integral LSB) fast of the loop deck at the step run's codes (loop bench, signoff sim at commit b68eae0), and measured about that code the same ring sat 12.5 ppm slow (0.21 LSB, tuning runs at commit cf69ad9 outside sign-off, against the same loop run). Proportional steps come from symmetric points (prop 0, 127, 0) that cancel a steady drift. The analog top without XSPICE stalled at the retiming flop's first clock edge at trtol 7 and runs at trtol 1, as the loop deck does. The divider leaves reset while the ring is held and counts through these runs at the ratio nearest each point's expected frequency, as in the running loop. Held in reset, it left the ring 1.9 ppm fast at tt (band 15, code 645), 0.8 ppm at ss_hot (band 4, code 438) and 0.5 ppm at ff_cold (band 38, code 859). A divider that was never reset, its flops started from the deck's zero state, put the ring 8.7 ppm fast at ff_cold at the same codes (tuning runs outside sign-off at commit eca4f63).

### Tuning steps in the calibrated band
The model places its ring at each ratio on the period measured at that ratio's lock codes, and the model's calibration runs the ratio in the band that its band search picks. Where the two bands differed, the model ran its ratio in a band that it knew only from the fitted curve. In the sign-off run at commit d480b8b that was so for ratio 17 at tt and for ratios 13, 14, 16 and 18 at ff_cold, whose first measurements put their lock codes low in a band (77 to 177) where the search picks the band below at a code near 800; at ff_cold the model's ring at ratio 16 sat 1.81 integral LSB (48 ppm) slow of the loop deck's at the step run's codes, band 38, code 859. The tuning runs now measure each ratio again in the band that the product's band search picks on the model's ring from the points so far, at the code where that ring runs at N x f_ref, as well as about a lock code that falls outside its span, for at most three passes. At ff_cold ratio 16 took all three: band 39 about code 389, band 39 about code 177, then band 38 about code 859 (the loop bench's copy of the tuning runs in the sign-off run at commit d9d046d, read from its decks). The model bench's `measured_band_misses` counts ratios still measured in another band than calibration picks. 

### Restart delay
The first divided edge after a restart lands 266 ps late at tt (348 ps at ss_hot, 211 ps at ff_cold): 18 ps of reference buffer, 32 ps of flop, 71 to 78 ps to the first rise of p0, a first ring period 39 to 54 ps long, and 90 to 93 ps from p0 to the feedback. The plan holds it under 100 ps.

### Bank settling rule
Every oscillator deck that gives a figure waits by one rule before its timing window opens and is read by one reader, both in `coptra/dco.py`. The wait after release or a code change is 1.5 ns and 0.5 ns more for each doubling of the capacitance switched, counted in coarse LSB from the weights of the bits that change, with release counted as the whole bank: 1.5 ns after a proportional change, 2.3 ns after the integral's full scale, 4.5 ns after release or a change from band 31 to 32. A window holds a set number of ring periods, so that runs that are compared hold the same number of edges, and lasts at least 2 ns, because the cubic edge times carry errors of a small fraction of a picosecond, which a 0.5 ns window at 8.4 GHz read as 114 ppm at tt.

The rule came from one stepped oscillator run a corner at commit 531db20, outside sign-off, released at the fastest code and then moved to the slowest code, band 31, band 32, integral code 0, integral code 1023 and proportional code 0, each held 30 ns. A window opened by the rule read within 4 ppm of the same window 14 ns later at tt, ss_hot and ff_cold, where 2 ns windows opened 1 ns after release at the fastest code read 127, 345 and 612 ppm off. An opening switch disturbs the ring far more than a closing one (after the integral's full scale opened, the ring read 0.9 ppm off 1 ns later at tt), but the rule counts both. In the oscillator bench at ss_hot (signoff sim at commit b68eae0) the window that the rule opens read within 1.01 ppm of the same number of periods 100 ns later, after release at the fastest code, a change to the slowest code, a change from band 31 to 32 and a full-scale integral change that opened every switch (`osc_settled_ppm`). In the same run the fastest code read 5.5975 GHz both in its window and 100 ns later, so the 5.676 GHz that the third review reports for a settled ring at ss_hot comes from a deck outside the project that differs from this one, not from settling.

The oscillator bench's extremes, band sweep, steps, ripple run and settling row, the model bench's survey, tuning, restart and drift runs and the loop bench's open-loop trim all follow the rule. The restart runs keep the first divided edge, which times the restart itself, and take the ring period that the restart delay is measured against from a settled window after it, because the model runs its ring at the settled period; at ss_hot ratio 18 that period is 222.25 ps against 222.48 ps from the edges before the first divided edge, and the restart delays moved by 1 to 4 ps. The drift runs hold the same number of periods, and the supply sensitivity at tt reads 250.6 %/V, where the former runs, with four edges against three, read 256.5 (model bench runs at tt and ss_hot during the work of commit b68eae0).

### Reference distance of the settled check
The settled check (`osc_settled_ppm`) reads each case's window against the same number of periods 20 ns later, and its run is 136 ns long. It held each of its four codes for 100 ns before commit 99660e1, and that 456 ns run took about half of the bench's CPU. The distance was chosen from the 100 ns run of the check at each corner, outside sign-off (the bench's `settled` deck with `SIGNOFF_CORNER` set, at commit af39abe for ss_hot and ff_cold and with `LATER` set back to 100 ns at commit 3ce4fe7 for tt), with each case's window read against windows 2 to 100 ns later on the same trace, every 2 ns. At 100 ns the three runs gave 0.32, 1.01 and 1.37 ppm, the figures of the sign-off run at commit d9d046d. The table gives each case in ppm at five of those distances.

| corner | case | 10 ns | 20 ns | 30 ns | 50 ns | 100 ns | 10 to 100 ns |
|---|---|---|---|---|---|---|---|
| tt | fastest | 2.27 | 7.56 | 0.46 | -0.19 | -0.09 | -0.19 to 9.21 |
| tt | slowest | 0.00 | 0.00 | 0.01 | 0.01 | 0.00 | 0.00 to 0.01 |
| tt | band | 0.08 | -0.05 | -0.12 | -0.15 | 0.20 | -0.21 to 0.20 |
| tt | integ | 0.37 | 0.47 | 0.27 | 0.48 | 0.32 | 0.19 to 0.52 |
| ss_hot | fastest | -0.10 | -0.09 | -0.16 | -0.14 | -0.06 | -0.16 to 0.01 |
| ss_hot | slowest | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.01 to 0.00 |
| ss_hot | band | 0.03 | 0.04 | 0.05 | 0.09 | 0.07 | 0.03 to 0.09 |
| ss_hot | integ | 1.02 | 1.02 | 1.02 | 1.02 | 1.01 | 1.01 to 1.03 |
| ff_cold | fastest | -0.36 | 0.00 | -0.39 | 0.05 | -0.02 | -0.40 to 0.05 |
| ff_cold | slowest | 0.06 | 0.04 | -0.05 | 0.06 | 0.00 | -0.05 to 0.10 |
| ff_cold | band | 0.40 | 0.01 | 0.17 | 0.40 | 0.04 | -0.65 to 1.43 |
| ff_cold | integ | -1.05 | -1.32 | 0.59 | 3.49 | 1.37 | -1.88 to 3.49 |
| ff_cold, doubled wire | fastest | -28.3 | -71.7 | 10.7 | 37.4 | 43.3 | -135 to 97 |

No case shows a trend after the first 4 ns: the mean over 10 to 30 ns and over 70 to 100 ns differ by less than 0.3 ppm in every case with nominal wire. At ss_hot the integral case reads 1.00 to 1.03 ppm at every distance from 4 to 100 ns, so the ring moves only in the first few nanoseconds after its window, as plate time constants of about 1.3 ns predict, and 20 ns is about 15 of them. Elsewhere the readings wander from window to window. At tt the fastest case swings between 0 and 9.2 ppm with a period of about 16 ns, its mean 4.5 ppm over 10 to 30 ns and 4.6 ppm over 70 to 100 ns. Every time step in that stretch is the 5 ps maximum, and single periods spread by 247 ppm rms, so the edges walk slowly over the simulator's time grid. The fastest code alone, released and held 40 ns at tt at a 4 ps and a 2.5 ps maximum step (outside sign-off at commit 5070e77), read within 0.11 and 0.06 ppm of its window at every distance from 1 to 40 ns, so the swing belongs to the 5 ps step. The same runs put the fastest code at 8.4878 and 8.5855 GHz against 8.4192 GHz at 5 ps, so the step also moves that frequency by up to 2%. The integral case at ff_cold wanders by 1.6 ppm rms. A figure at any one distance is a sample of that wander, so at tt it can read anywhere from 0 to 9.2 ppm against the row's 10 ppm, at 20 ns as at 100 ns.

The bench with the 20 ns distance gave 7.56, 1.16 and 3.28 ppm at tt, ss_hot and ff_cold (outside sign-off at commit 99660e1, tt stopped after the settled check), from the fastest case at tt and the integral case elsewhere. The fastest case's run is the same in both forms up to its later window, so the tt figure is the 20 ns sample of the swing above. At ss_hot the integral case reads 1.15 to 1.17 ppm from 4 to 20 ns on the new trace, and its first window reads 0.13 ppm above the same window of the 100 ns run. The change to integral code 0 now comes 240 ns earlier, so that 0.15 ppm comes from the run's history and not from the distance. At ff_cold the integral case reads -4.09 to 1.00 ppm from 1 to 20 ns on the new trace, the same wander about another history. Every figure of the bench at ss_hot outside the settled check was the same in both forms.

The same 100 ns deck at ff_cold with every wire load doubled (`COPTRA_WIRE=double`) gave the 43.3 ppm of the fastest case that the doubled-wire sign-off run reports. Its readings run from -135 to 97 ppm over 4 to 100 ns with no trend, and its single periods spread by 189 ppm rms against 23 ppm with nominal wire, so that miss is not a plate that settles late. A single later window finds such a spread only by chance, at 100 ns as at 20 ns (it read 10.7 ppm at 30 ns and 3.1 ppm at 62 ns). The cause of the spread has not been analysed.

Run side by side at ss_hot at commit 99660e1 (outside sign-off, `SIGNOFF_CORNER=ss_hot`, the 100 ns form with `LATER` set back), the bench took 640 CPU s against 1087 s, and the settled deck 157 s against 555 s. The other four decks took 482 s against 529 s. At ff_cold the 20 ns form took 1236 CPU s, 338 s of it in the settled deck, where the 100 ns deck alone had taken 1056 s beside another corner's.

### Integral step across the bands
Timed on the settled ring, the integral step in time (the fractional step times the period at each ratio's lock codes) spreads 0.74% over the seven calibrated bands at tt, 14.68 to 14.79 fs, with every ratio within 0.28% of its neighbours. The 6.9% spread and the low band 15 that the third review found came from the early timing. At ss_hot the spread is 3.55%, with no single band out of line: the step falls smoothly from 30.37 fs at band 9 (ratio 12) to 29.31 fs at band 2 (ratio 18), faster toward the top, so ratio 18 reads 2.0% below ratio 17. The cause of that trend has not been analysed. (Model bench runs at tt and ss_hot during the work of commit b68eae0, `integ_step_spread_pct`.) In the sign-off run at commit d480b8b the spread read 1.06, 3.46 and 0.93% at tt, ss_hot and ff_cold.

### Detector deck step
The model bench's detector noise moved by about a third with whether the resolution deck's 2 ps attempt stalled and was repeated at 1 ps. At ff_cold 9 of the 22 detector decks stalled at 2 ps ("timestep too small", 10 to 15 ps after a reference edge), and gear at 2 ps stalled the same way. Every detector deck now runs once at a 1 ps maximum step with trap, which ran through at tt, ss_hot and ff_cold, and a stall fails the run. Against a 0.5 ps step at ff_cold the noise moved by 0.3% (0.03018 against 0.03010 ps), the regeneration time constant by 1.5% and the offset sigma by 4%, so the figures are the circuit's. The 2 ps resolution deck had given a time constant of 2.28 ps against 2.54 ps, and so a noise 16% higher. The detector runs took 80, 101 and 93 CPU s at tt, ss_hot and ff_cold (`detector.for_model` outside sign-off), and the bbpd bench's rows held at all three corners (slowest decision 43.5, 58.7 and 32.9 ps). The metastable window is 0.488 fs at every corner, half the last bracket of the flip-point search, an upper bound as before.

### Detector sign at the slow cold crossing
At slow transistors, -40 °C and 0.665 V (`make crossings`), the bbpd bench gave one wrong decision. Mismatch seed 4 flips 2.49 ps late, past the 2 ps that `detector_sign` judges, on a mean offset of 1.11 ps and an offset sigma of 0.89 ps over the six seeds (1.19 and 0.86 ps in a second run, the same decision). At the three corners and the other three crossings every decision was right, with mean offsets of -0.59 to 0.15 ps. The detector is not mended yet, and the case stands in `signoff/pending`.

### Integral span against the wire load
With every wire load doubled (`make wire2` at commit d9d046d) the band overlap fell from 44.6, 52.9 and 33.9% to 4.6, 18.5 and -14.7% at tt, ss_hot and ff_cold, and at ff_cold 182 MHz of 3.0 to 4.5 GHz fell between bands. The bank's fine arrays take their step from the open switch: an open unit leaves its capacitor in series with its plate's wire and the switch's own capacitance, so it steps by ci^2/(ci+cp). The integral unit is 52 aF against about 160 aF on its plate, so doubling the wire cut its step to 0.57, 0.58 and 0.56 of itself at tt, ss_hot and ff_cold (oscillator bench, 26.8 to 15.1 ppm per LSB at ff_cold), and the proportional step to 0.53 of itself at every corner, while for the coarse unit, 7.8 fF, the same formula with an estimated 0.4 fF of plate wire and switch gives a change of about 2% (an estimate, not a run). The integral span then no longer covers a coarse step. The loop bench found no band with 4.0 GHz in the middle half of its span at tt and ss_hot, and at ff_cold its preset fell outside the array, so the doubled run measured no loop row, and the model's calibration failed at ff_cold. A span that holds its overlap would need a plate capacitance that the wire does not dominate, for example a drawn capacitor on each plate several times the wire's, with the unit raised to keep the step; this has not been designed yet, and the rows stand in `signoff/pending`.

In the same run the settled-ring row read 43.3 ppm at ff_cold after release at the fastest code: the plates carry twice the wire capacitance through the same plate resistors, and the wait rule counts the capacitance switched, not the plates' time constant. At ss_hot the divider divided ratios 13, 15 and 17 wrongly at 5.0 GHz and its restart count spread by one cycle; the divider's waveforms in that run have not been read, so which stage runs out of time is not known.

### Preset search of the loop bench
The loop bench finds the band for 4.0 GHz on the oscillator deck by moving the band by the target's offset in coarse steps, taking a coarse step as half the integral span. With doubled wire a coarse step is nearly the whole span, and the search moved back and forth between bands 32, 0, 27, 2, 25, 4, 23 and 5 at tt without ending (oscillator deck runs outside sign-off at commit d9d046d). Once bands either side of the target have been measured, a move is now at most half the bands between them. At nominal wire the paths are unchanged (32, 13, 15 at tt; 32, 4 at ss_hot; 32, 40, 37, 38 at ff_cold, the same runs), because no move there left half its bracket.

## Measurements

### Tone against the line fit
A reference tone over M periods projects onto a ramp, so a straight line fitted alone reads the tone low by 6/(πM)². The spur measurement fits the line and the tone together. The limit-cycle figure fits nothing out: it is the peak to peak of feedback minus reference at the detector, and a window that slews is refused by its own check.

## Logic and model

### Pull-in after the band search
Acquisition started at integral code 512 leaves the ring up to half a coarse step (about 1.4%) off after the search, which a bang-bang loop does not pull in, and ratio 15 was still unlocked after 450 000 cycles. Acquisition starts from an integral code interpolated from the search counts.

### Coarse step in integral LSBs
The filter and the code table took one band as 512 integral LSB. The integral unit's step is close to (ci·cscale)²/cp, because the wire load at each unit's inner node dominates its off capacitance, while the coarse unit's step is close to cb·cscale, so the coarse step in integral LSBs follows 1/cscale (about 575 at tt, 483 at ss_hot and 679 at ff_cold). A band change then left about 3600 ppm of error at tt, and relocks that changed band failed in the model. Calibration measures the coarse step at each ratio with three long counts, and the filter and the table use it. The plain count ratio read 2.5% high, because the period, not the frequency, is linear in capacitance, so the coarse step is taken from reciprocal counts.

### Band 63 chosen from band 62's count
The band search measured the band step of its chosen band against the band above it, except when band 63 had reached the target by itself. When band 62 reached the target and band 63, just short of it, was the nearer, the step was counted at band 64, which wraps to band 0, the step came out negative and calibration ended in cal_fail with the reference half a band inside the range. Band 63's step is now measured against band 62 however band 63 was chosen. The logic bench's `top_band` case puts band 63 at 0.995 of the first ratio's target with the typical parameters: the search chose band 63 from band 62's count, its counts C, S, c0, c1 and c2 came within one of the model's, and ratio 12 was stored at band 63 (logic bench in the sign-off run at commit 5571726).

### Integral start from the reset band step
The integral start was divided at the edge that stores the band step, from the band-step register, so it took the previous search's step, 512 after reset, and the model took 512 at every ratio. At ff_cold, where the step is about 679 LSB, the first search started up to 84 LSB off. The start now takes the step measured in the same search, in the RTL and in the model. In the model, on the block files of the sign-off run at commit 759aca0, the cycles from release to lock in calibration fell from up to 19 129 to 5 072 at tt, from 96 696 at ratio 12 to 18 574 at ss_hot, and from up to 51 628 to 6 295 at ff_cold; the stored entries moved by at most one LSB and the printed rows by under 4%.

### Failure cases that could not fail
Both unreachable-reference cases of the logic bench passed with the search's failure rules deleted and with the planted fault, because the acquisition that followed a wrong search still ended in cal_fail after 400 000 cycles. The calibration case compared capacitance only, which the acquisition makes equal whichever band the search keeps. The unreachable cases now want cal_fail within the search's budget of 5 + 64 (W + 9) cycles and 3 more, with no acquisition released and the loop open after. The calibration case wants each stored band equal to the model's and each integral start within half a band step of mid-code, the filter case takes its gear from its own writes, and the reset test samples every output during reset as well as after it. `make logic-faults` runs the logic bench in copies with three deliberate bugs. Run outside sign-off at commit c26a0e5 and again at cda8132, with the same cases failing in both:

| bug in the copy | cases that failed |
|---|---|
| the planted reversed comparison | unreachable_high, unreachable_low (no cal_fail within the budget), first_search, calibration (cal_fail at ratio 12 after 427 127 cycles), relock, drift_switch, drift, frequency_step |
| the search's two failure rules deleted | unreachable_high, unreachable_low (no cal_fail within the budget; in the low case an acquisition was released) |
| the middle-half rule inverted | top_band, first_search, calibration (3 of 7 stored bands differ from the model's, integral starts up to 511 LSB from mid-code) |

At cda8132 the three copies took 101, 347 and 343 CPU s, run side by side on a shared machine (77, 287 and 285 s at c26a0e5).

### Code-table refresh
The refresh rounded each shift on its own, so slow drift moved every other entry by one LSB at each refresh and lost the N_running/N_entry scaling (ratio 12 moved 312 LSB instead of 416). Each entry keeps its calibrated base and takes the shift of the total change since calibration.

### Lock on a ring far off frequency
The quiet-count rule declared lock on a ring far off frequency, because the sampled level alternated and never made a run of eight equal decisions. Lock also needs exactly one feedback edge in every reference cycle of the quiet window.

### Model lock detector and release
The model's feedback-edge count skipped the first half cycle, so the 1 ms noisy run raised 2297 false losses of lock; the count runs from the rising edge. The stepping model gave a phantom feedback edge right after release, and only crossings at or after release count now. A quadratic tuning fit missed the measured tt points by up to 1%, so the fit is cubic with terms for the integral array's own weight, and a point missed by more than 1% fails.

### Icarus and unknown values
Icarus 13 reported `$isunknown` true on a concatenation of nets that had no X bits. The reset test assigns the outputs to a variable first.

### Model bench on one core
The model bench ran two ngspice processes at a time (the detector runs beside the tuning decks, the two tuning decks, the two restarts, the drift runs, and the kicked and reference runs of the ring noise), while sign-off counts every bench as one core. The runs now go one after the other. The tuning points are still split over two decks, so every point keeps its place after release, and at tt the block file's tuning points and steps came out the same as the stored typical parameters to within 3e-14. No run was dropped, because each one feeds the block file or a printed figure.

Running in series does not lower the CPU time. At tt the bench took 1484 CPU s and 32 minutes of wall time (`SIGNOFF_CORNER=tt python3 benches/model.py`, on a machine with a load average of about 8 from other runs). The two tuning decks took 17.4 of those minutes, the restarts 5.6, the drift runs 2.0, the detector 2.3, the ring noise 3.7 (178 CPU s) and the model 0.75. A run of this length at ff_cold, with its ngspice runs yielding to the loop bench's, can come near the bench's 40-minute limit.

### Model bench's ring in the loop bench
The loop bench compares the transistor step run with the model fed from the model bench's parameters, the ones that every other model row uses. Benches share no results, so the loop bench runs the model bench's survey and tuning runs again in its own folder and builds the model's ring at ratio 16 from them. The model places its fitted curve on the period measured at each ratio's lock codes (the model reference, "Oscillator"), because the cubic misses single points by up to about 200 ppm, and at tt the curve alone put the ring 39 ppm fast at the step run's codes. Both comparisons take the flip point from the transistor runs' decisions. At tt (signoff sim at commit b68eae0) the row read 7.58% with the model bench's parameters and 9.02% with the loop's own, and the model's ring sat 0.51 integral LSB fast of the twin's, before the tuning runs measured again about the lock code. In the sign-off run at commit d480b8b the row read 8.1, 9.0 and 5.7% at tt, ss_hot and ff_cold, and the ring sat 0.19, 0.06 and 1.81 integral LSB from the twin's. At ff_cold the model bench chose band 39 for ratio 16 and the step runs at band 38, so the ring there came from the fitted curve. With the tuning steps measured in the calibrated band ("Tuning steps in the calibrated band"), the sign-off run at commit d9d046d read 0.10, 0.08 and 0.44 integral LSB (-6.2, +9.9 and -11.6 ppm) at tt, ss_hot and ff_cold, and the row `model_ring_offset` holds it within half an LSB. The 11.6 ppm left at ff_cold is between two decks at the same codes, the analog top and the loop deck, with the divider counting in both; its cause has not been found. The tuning runs now start with the step, twin and tracking runs rather than after the settling run, because they are the longest chain of the bench at ff_cold, which took 65 minutes of wall time before.

### Limit cycle before the tracking gear settled
With the block parameters of a sign-off run at ss_hot the model's random jitter read 7.11 ps, against 1.88 ps a run earlier, all of it at ratio 12. The fixed point of K_BB there took the noiseless limit cycle as 14.5 ps: it was the rms of the second half of a 2048-cycle run of the tracking gear from the table entry, and at ratio 12 the tracking gear was still taking up the entry's whole-code frequency error (47 ps peak to peak over the last 1024 cycles). Run for 8192 cycles, the tail is a 0.126 ps limit cycle and the random jitter at ss_hot is 2.06 ps. The measurement now runs 8192 cycles and refuses a tail whose two halves differ by more than half.

### Preset fraction in the logic bench
The filter case of the logic bench steps its model from the preset at the first compared cycle. With a fraction in the integral preset, the delta-sigma residue moves in the cycles between the write that sets loop_run and that cycle, and 3916 of the 42000 cycles differed from the RTL. The model now takes three steps without a decision first, the write's own falling edge and those of the two cycles after it, and the case passes with every cycle equal.

### CPU time of one run among a bench's threads
The settling run took its CPU time from the totals of the bench's finished children, which also took in the step run when that ended first, so the sign-off run at commit 7181684 printed 2100 CPU s for the settling run at tt against 907 s in a development run. The runner now waits on each ngspice run itself and keeps that run's own user and system time.


### Start-up file shared by a bench's threads
Every ngspice run rewrote `.spiceinit` in its run folder in place, and the loop bench starts up to four runs in one folder. A run starting while another thread had just truncated the file would have read no OSDI line and failed on its first kit device. No run failed this way, and the fault was found in the runner's code when the step run and its twin were moved onto threads of their own. The file is now written beside its place and renamed over it under the lock that guards the kit-cell copy.

### Step run and twin on their own threads
The step run and its twin went one after the other beside the tracking run, so at ff_cold the pair took as long as the tracking run (27 and 21 minutes against 47 in the sign-off run at commit 7181684). They now run side by side, and the loop bench at ff_cold took 39 minutes of wall time and 5236 CPU s on a machine where three other benches ran one ngspice each (`SIGNOFF_CORNER=ff_cold python3 benches/loop.py --form two-run`), with every printed figure equal to that sign-off run's. The tracking run is now the bench's longest path, 32 of the 39 minutes.

### Model bench cost
At ff_cold the model bench took 973 CPU s (`SIGNOFF_CORNER=ff_cold python3 benches/model.py`, with other benches on the machine), 55% of it in the two tuning decks. Their cost follows the ring periods simulated, and none of that time is idle: the windows hold one to two periods, single periods 0.75 to 1 ns after a band change still differ from their point's mean by 20 to 200 ppm, and cutting the proportional windows from 3.1 to 2.2 periods moved the proportional step by up to 5.5% on the same waveforms. Leaving trtol at its default halved the points of a drift deck but moved the frequency by 0.2%, about 75 integral codes. So the bench keeps its runs. The ring-noise decks, which start from the held operating point, now release the ring at 0.2 ns instead of 2 ns, because no probed node moved by more than 1 nV over the longer hold; their figures moved by 0.02%.

Two weaknesses of the bench were seen on the way and have since been mended: the detector's noise figure moved by about a third with whether the resolution deck's 2 ps attempt stalled and was repeated at 1 ps (see Detector deck step), and the drift runs were timed 0.4 to 1.2 ns after release with different edge counts in the runs compared (see Bank settling rule).

### Oscillator bench cost
The band sweep released the ring afresh at each of the 34 to 58 band ends, each after a 2 ns hold, and took 42% of the bench's CPU at tt and 57% at ff_cold. It now releases the ring once and steps it through the codes, with the integral ends alternating so that a band change switches coarse bits only. The wait after a band change grows with the coarse weight switched, because from band 31 to 32 at ff_cold the ring was still 260 ppm off 0.5 ns after the change and within 5 ppm after 1.5 ns. The first form waited 0.5 ns after the integral's full scale closed, and at ss_hot the ring moved by 367 ppm across the following window of band 0, so that change now waits as long as two coarse steps. A window whose frequency moves by more than 100 ppm fails the run. The step points are still released one by one, because a common history makes the solver's error cancel in single-LSB differences, and their windows are 0.6 ns from 1 ns after release. Frequencies come from all sixteen edge trains of the ring's eight phases with cubic crossing times, which cut the spread of 1 ns readings in settled stretches from 2.9 to 0.7 ppm rms. The band ends now read the settled ring, within 9 ppm of a long-settled probe run at tt outside sign-off, where the former 2.5 ns windows sat in the release transient and read 40 to 160 ppm low. The integral step now agrees with the band's mean LSB within 0.2%, where the former figure was 2.7% high. Rerun deck by deck outside sign-off, before the longer wait after the integral's full scale, the bench took 339 against 611 CPU s at tt and 392 against 831 at ff_cold. In the sign-off run at commit 91117f5 it took 452, 424 and 537 CPU s. The waits and windows are now those of the bank settling rule, and the bench took 851 CPU s at ss_hot alone (signoff sim at commit b68eae0), about half of it in the settled check's 474 ns run. With the settled check's reference 20 ns on, that run is 136 ns long, and the bench took 640 CPU s at ss_hot beside another bench run (see Reference distance of the settled check).

### Longer step in the settling run
The settling run's fitted ring drives nothing at the ring's own rate, so its steps sit at the 5 ps maximum between edges, and a longer maximum step was tried to shorten it (the first 400 ns of the sign-off run's settling decks at commit 7181684, run alone). At tt a 10 ps step took 71 CPU s against 119 s, moved the buffered reference edges by up to 0.28 ps and the feedback edges by up to 0.15 ps, and changed no decision in 104 cycles. At ff_cold the same step aborted 72 ps into the run with the timestep too small, after singular-matrix warnings at the retiming flop's internal node, and `rshunt` at 1e12 did not help; at 20 ps tt aborted the same way. At 7 ps ff_cold ran through in 120 against 143 CPU s, but its feedback edges drifted away from the 5 ps run's by up to 2 ps over the first 100 cycles while every decision still had the same sign, so the phase integration itself depends on the step at the ppm level. The settling run keeps the 5 ps step.

### First tuning pass one band off
The model bench's first tuning pass placed each ratio from two survey bands at integ 512, 0 and 20, on a straight line in period, with 512 integral codes to a band. At ff_cold every ratio but one landed one band above the one that the band search picks, with the lock code 200 to 300 codes into the band, and a ratio's span missed its lock code by more than the margin at the other corners, so the bench took three tuning passes at ff_cold and two at tt (sign-off run at commit a317f6d). The period over 0 to 63 bends away from a line, and the codes to a band run from 497 to 684 over the corners. The survey now reads bands 0, 16, 32, 48 and 63 at integ 512 and band 32 at full scale, on the analog top in two decks side by side, and a quartic through the five periods gives the band and the codes to a band. Checked against the model's tuning fit of that run, the quartic placed every lock code within 13 codes of the fit's, where a parabola through three bands left 50 to 207 codes. The survey's end bands are now the points that anchor the fit, in place of the two anchor points the first pass used to carry. At ff_cold the bench then needed one pass, and took 21 minutes of wall time and 1960 CPU s with up to three runs at once (signoff sim outside sign-off, on the tree committed as 3dade25 before the survey's two decks ran side by side), against 31 minutes and 3284 CPU s with three passes on the same machine.

### Tuning passes at a band tie
Ratio 16 at ff_cold locks about halfway between two bands, at code 177 of band 39 or code 859 of band 38, where the band search's counts at integ 512 lie 9.0 and 9.5 counts either side of the window on the survey's curve. The search floors each count, so within about two counts of a tie its pick follows the phase at which each window opens and moves with small changes of the model's ring. In the sign-off run at commit d9d046d the pick moved after the second pass had measured band 39 about a lock code extrapolated from the first, and a third pass measured band 38. On the tree of commit af39abe the survey placed the first pass at band 39, code 177, the search on the model's ring from that pass picked band 38, and a second pass ran band 38 alone in one deck, 4.5 of the bench's 32 minutes at ff_cold.

A ratio whose two bands' counts lie within three counts of a tie (two for the floors and one for the change of the model's ring as points are added) is now measured in both bands. The first pass takes the rival where the survey's curve shows the tie and the rival fits beside the other jobs, because seven ratios leave one of the two decks a job short, so the pass is no longer than before. A later pass takes it wherever a ratio measured again shows the tie. Of the bands measured at a ratio within their spans, the tuning keeps one that the search picks on the ring placed in it, the lower one where both are, as the search keeps the faster band on a tie, and no band already among them is measured again. Once every point is in, a ratio whose searched band is another band measured within its span takes that band's steps where the search agrees with them.

At ff_cold the bench now takes one pass, with ratio 16 measured in bands 39 and 38 in the first and kept in band 38 at code 859, as before (`SIGNOFF_CORNER=ff_cold python3 benches/model.py` at commit def053a, outside sign-off, with up to three runs of other worktrees on the machine). It took 26.6 minutes of wall time and 3143 CPU s, against 32.3 minutes and 3336 CPU s for two passes at commit af39abe on the same machine. Every band and code is the same, and so are every step but ratio 16's and the figures that do not depend on them. Ratio 16's integral step moved by 0.004% and its proportional step by 0.37%, because its span in band 38 now starts at code 794 rather than 795 and runs in a deck with other ratios. The bandwidths, the random jitter and the detector gains moved by less than 0.1%, the simulated acquisition and tracking sigmas by 1.0 and 3.6%. The model's worst relock moved from 18.4 to 13.8 µs, and it moved the same way with only the four tuning points of that span exchanged in the baseline's parameters (the model run again outside the bench), so the relock figure follows single tuning points at the ppm level; it does not meet the specification either way. A first form kept the first band where the search agreed with both and ended at band 39, code 177, also with no ratio off the calibrated band, so the two bands are a tie on the model; the loop bench's step run at ff_cold ran in band 38 in the sign-off run at commit d9d046d.

On a linear ring with a 10-code carry at integral code 256 and a survey 1% slow, the former passes took three and left ratio 17 off the searched band, and the new ones take two (`tests/test_blocks.py`). Over 102 such synthetic cases outside the tests (carries of -20 to 40 codes, surveys 2% slow to 2% fast) the passes fell from 223 to 196 and the three-pass cases from 26 to 3, for 11% more step points. A ratio was still left off the searched band in 19 cases against 21, 17 of them the same ratio of the 20-code carry, which the former passes also left off.

### Model bench as a fault's target
The planted fault on the proportional unit capacitor was first caught by the tracking bandwidth row, which ran the model bench again at every corner after the spec rows, so the bench's longest chain added directly to CI's time. The tuning decks of a pass, the survey's two decks, the detector's runs and the restart, drift and ring-noise runs now run side by side, at most three at a time, and the first pass is placed well enough that one pass serves (see "First tuning pass one band off"). With the fault applied at tt (signoff sim in a patched copy of the tree committed as 3dade25) the proportional step at ratio 16 read 8.64 ppm against 5.03 ppm in the sign-off run at commit d9d046d, 1.72 times, as cq²/(cq+cp) predicts for 18.3 against 13.8 aF beside about 160 aF of plate wire and switch. The tracking bandwidth read 4.46 MHz against its 4 MHz limit and the acquisition bandwidth 24.5 MHz against 20, where the same corner gives 2.56 and 13.6 MHz without the fault. The random jitter fell to 1.22 ps and the worst relock to 2.88 µs, against 2.62 ps and 7.50 µs, so a proportional step above the calibration targets helps both; the targets are held by the two bandwidth rows.

### Tracking bandwidth check of the proportional unit
In the `.ci/run` at commit b44aebb the fault's rerun of the model bench took 1632, 1361 and 1934 CPU s at tt, ss_hot and ff_cold. The fault now names its own command, `benches/track_bandwidth.py` (`make track-bandwidth`), which computes the model's tracking bandwidth at tt from one deck. It reads the model parameters from the committed typical set that the logic bench uses, calibrates the model on them and takes the ratio with the highest tracking bandwidth. That is ratio 12 (2.57 MHz), the only ratio whose tracking β rounds to 2 rather than 1. The ratio's four step points are measured at its calibrated codes on the analog top by the model bench's tuning code, and they replace the ratio's steps and its band's tuning points. The model is then calibrated again, and the bandwidth is taken at calibration's gains with the committed detector noise, ring noise and offsets. A bandwidth over the row's limit prints `tracking bandwidth over its limit` and exits 1. A missing or unreadable parameter file or limit, a failed run or an unread frequency exits 2 without that line.

One ratio is enough and a second would add no catch. With every committed proportional step scaled by 1.72 the model gives 4.43 MHz at ratio 12 and at most 3.28 MHz at the other ratios, because their β stays at 1.

The check was run at commit 7dfbca2, tt, outside sign-off (`python3 benches/track_bandwidth.py` in the tree and in a copy with the fault's patch applied, the two side by side with four other ngspice runs on the machine). The steps are from the schematic netlists and the bandwidth is the model's.

| run | integral step | proportional step | lock code | tracking β, α | tracking bandwidth | exit | CPU time |
|---|---|---|---|---|---|---|---|
| clean | 44.22 ppm | 3.80 ppm | band 25, 513 | 2, 3 | 2.61 MHz | 0 | 210 s |
| fault applied | 44.26 ppm | 6.38 ppm | band 25, 471 | 2, 3 | 4.42 MHz | 1 | 211 s |

The proportional step grew 1.68 times. The committed set gives 3.72 ppm at ratio 12, measured over integral codes 496 to 624 where the check measures over 449 to 577. The larger open-unit capacitance moved the lock code down by 42 codes, about 0.19% of the period, which calibration absorbs. The deck simulates 22 ns and takes about 200 of the CPU seconds; the model's calibrations and bandwidths take the rest.

### Logic arithmetic in the stock flow
The first pass of the logic through the stock flow (commit f361c6d) stalled in Yosys's ABC pass for over 12 CPU minutes, and without ABC it gave 29,292 cells and missed setup at the slow corner by 0.76 ns. The gain divider formed its products of three operands at 64 bits in one cycle, and the code table formed a coarse times band-difference product, a multiply by 12 + N and a negation in the half cycle after the filter's falling-edge band register. The divider now forms each item's two products on one shared 20 by 5 multiplier over four cycles each, with the constant factors as shifts and adds, and ends 41 cycles after the third count, inside the sequencer's 60. The code table forms delta from the running entry's stored values a cycle after the refresh edge and folds its two multiplies into one registered 16 by 17 product, so a refresh takes 62 cycles of the 256 between refreshes. Both are bit-exact with the earlier revision in equivalence benches (4000 cases of the divider and 6000 refreshes of the table, fixed seeds, `tests/test_logic_units.py`), and the logic bench and reset test gave the same figures. Synthesis with ABC then took 40 CPU s and gave 17,634 cells and 2,050 µm². On RVT cells alone the half-cycle paths from the rising-edge lock and gain registers into the filter's falling-edge integral flops still missed by 170 ps after global routing, and with LVT cells allowed for repair the flow met setup after global routing.

### Synthesis stall in ABC
Three sign-off runs of the flow stopped in synthesis, at the first technology mapping of the flattened logic: the spec run in the `.ci/run` at commit c2d421c, and both the spec run and the constraint fault's run in the `.ci/run` at commit 4bae652, where the flow ran with unbuffered output. Each time Yosys sat in a read of its pipe from yosys-abc while yosys-abc waited in a poll on its input, both at no CPU time. In both runs at commit 4bae652 ABC had written its output netlist, so it had finished its script; in the fault's run the last chunk that Yosys had read, taken from the process's memory, began with ABC's end marker, `YOSYS_ABC_DONE`, and ended with ABC's next prompt. So the marker reached Yosys and was not recognised where it began a read. Outside the sign-off run the same synthesis was run 57 times with the stock buffering (in parallel with a sign-off run, with the sign-off environment and ignored signals copied, at a lower priority under ten busy processes) and stalled in none; 78 times with unbuffered output, with one stall at the sign-off run's path length and none at lengths one either side; and 8 times through `signoff sim` of the flow bench, 4 with each, with no stall. During a synthesis at most one yosys-abc ran at a time. A trace of a healthy run outside sign-off (strace) shows the protocol: ABC writes the empty line of its script's `echo;` and the marker line as two writes, Yosys reads the empty line alone, the marker line at the start of its next read, and then ABC's prompt. In the stalled runs the empty line and the marker came in one read (`\nYOSYS_ABC_DONE \n`, read from the stalled process's memory), and a marker that does not begin a read is not taken. Whether the two writes are read apart depends on how soon Yosys is woken after the first, which is why the stall comes and goes with the machine's state; why the sign-off runs hit it so much more often has not been found. In the `.ci/run` at commit b44aebb (82 minutes, every other row as before) all five tries of the watch below stalled, so the bench failed. Synthesis now runs on one CPU (`taskset`), so that the empty line's write wakes Yosys on the CPU that ABC is running on and Yosys, which has slept through ABC's work, reads it before ABC writes the marker; Yosys and ABC take turns, and a pinned synthesis took the same 45 s outside sign-off. In the `.ci/run` at commit 987b64a, the first sign-off run read for it, the pinned synthesis did not stall in the flow bench or in the two short flow runs of the faults check (`synthesis_stalls` 0), so one sign-off run has shown it; the watch is kept. The bench no longer sets unbuffered output, and it watches the CPU time of the flow's whole process tree: a synthesis that uses none for 120 s is stopped, cleaned and run again, five tries in all, with the stalled processes written to the flow's log, and the bench prints how many it stopped (`synthesis_stalls`). A later step that stops the same way fails the bench. The watch is tested on a tree that waits on a pipe, a busy tree and a tree whose CPU time is used by a grandchild (`tests/test_flow.py`).

### Constraint fault caught after floorplan
The planted fault in the flow's constraints (the code outputs' maximum output delay typed 3500 for 1500 ps) was caught by the flow's setup row, so the faults check ran the whole flow a second time after the spec rows, 2812 CPU s and about 20 minutes. The fault now names its own test, `python3 benches/flow.py --until floorplan`. It runs the same flow configuration through synthesis, pinned to one CPU and watched for a stall as in the whole flow, and through the floorplan's first step, and stops there, before macro placement, tap cells and the power grid. The worst setup slack is read from the floorplan's metrics and from the worst path in the floorplan's timing report. The two must agree within 0.5 ps and the path must be at the slow corner, where the SDC's 5% late derate applies as in the whole flow. A slack below zero fails the test, which then prints "setup slack at the slow corner after floorplan is below zero" and the figure. A missing or unreadable report, a path without a corner or a slack, or a worst path at the fast corner stops the test with an error and no verdict.

At floorplan the clock is ideal, the nets carry no wire load and the reset net's fanout of 1481 is not yet buffered. The figure is therefore a check of the constraints' budgets against the mapped and resized logic, and is not the routed design's slack. Placement was not needed, because the floorplan met on the clean tree and the fault's slip shows there at nearly its routed size. Runs outside sign-off on the tree committed as 48b317e, the fault applied with `patch -p1` to a copy, with three to five of the eight cores busy with other benches:

| tree | setup slack, slow corner, after floorplan | worst path | CPU | wall |
|---|---|---|---|---|
| clean | +0.119 ns | `detector.lock` to `filter.integ[7]`, half cycle | 105 s | 1 min 39 s |
| code outputs' budget fault applied | −1.689 ns | `filter.band[1]` to the `band[1]` output | 113 s | 1 min 48 s |

Earlier runs at commit cccd833 gave the same slacks in 119 and 115 CPU s. The option also takes `place`, which stops after detailed placement. On the clean tree at commit 48b317e it gave +0.069 ns in 574 CPU s and 7 minutes of wall time, five times the floorplan run's cost, so the fault uses the floorplan. The whole flow with the fault, on commit 3dade25 with the next commit's settings, gave −1.83 ns after routing (Coptra, "Logic flow"). A run of the whole flow bench at commit cccd833 (`signoff sim signoff/coptra.toml flow`, 4119 CPU s and 25 minutes of wall time with about five cores busy) wrote synthesis and floorplan databases with the same SHA-1 as the clean short run's, so the short run is exactly the whole flow's first steps. After routing that run gave +0.048 ns of setup slack at the slow corner, against +0.119 ns after floorplan, and no synthesis stall.

### Detailed routing to a clean route
The flow bench used to end detailed routing at `DETAILED_ROUTE_END_ITERATION = 1`, which runs two passes (iterations 0 and 1), on the claim that each later pass costs as much as the first. Routed to the stock limit once (commit 2cc39b4, `benches/flow.py` at tt with the limit at 64, outside sign-off, four threads), the route converged after five passes and stopped itself with no violation left.

| pass | violations after it | CPU | wall |
|---|---|---|---|
| 0 | 4130 | 18 min 23 s | 4 min 48 s |
| 1 | 592 | 20 min 44 s | 5 min 23 s |
| 2 | 452 | 11 min 58 s | 3 min 9 s |
| 3 | 7 | 4 min 55 s | 1 min 21 s |
| 4 | 0 | 8 s | 4 s |

Pin access and track assignment before the passes took about 5 CPU minutes. The three passes after the old limit cost 17 CPU minutes, a third of detailed routing's 56. The slack did not move: +0.0474 ns of setup at the slow corner and +0.0197 ns of hold at the fast corner, against +0.0476 and +0.0191 ns after two passes. The whole flow took 4809 CPU s against 3340 s for the two-pass run of the same tree (`signoff sim signoff/coptra.toml flow`, 20 minutes of wall time). The flow now routes to the stock limit in sign-off, and `route_passes` and the violations after each pass are printed from the route step's log.

The flow bench also runs on every core of the machine rather than four, because it starts last in sign-off and its routing is the run's tail. Sign-off sets `OMP_NUM_THREADS` to 1 for each bench and `nproc` follows it, so the stock flow's own default would run every step on one thread; the configuration takes the count of online processors instead. On eight threads, beside two other benches' ngspice runs, the configuration of commit 2b4c87a routed clean in the same five passes with the same slacks, in 5703 CPU s and 24 minutes of wall time; detailed routing took 59 CPU minutes and 10 minutes of wall time. In the sign-off run at commit 2b4c87a the flow bench routed clean in the same five passes, with the same slacks, in 5594 CPU s and 22 minutes of wall time, starting 47 minutes into the spec check.

### CPU time of a shared machine
A 4 ns deck of the analog top (the model bench's survey deck at ff_cold) was run in copies side by side on the idle 8-core machine: 19.3 CPU s a copy with 4 copies, 19.6 and 20.6 s with 8 (two tries), and 21.0 and 22.4 s with 16. Running twice as many ngspice as there are cores cost 7 to 9% more CPU a run. Earlier in the same session, with other benches running, one copy alone took 23.5 s and eight copies 31.5 s, so the host's own state moved the cost by up to half, more than the number of runs did. The loop bench at ff_cold took 6401 CPU s run alone beside the model bench (`signoff sim`, commit 2cc39b4), against 8312 s in the sign-off run at commit 987b64a with 26 ngspice on the machine, and the model bench 3076 s against 3915 s.
