# Coptra

Coptra is the clock source of a DDR PHY: a 4.0 GHz bang-bang digital PLL on ASAP7 FinFETs at 0.7 V, from a 250 MHz reference, with a divider of 12 to 18 (3.0 to 4.5 GHz). The ring oscillator is tuned in the capacitance domain only. Coarse-band, integral and proportional binary-weighted capacitor arrays hang in parallel on each of the ring's eight nodes, so the two paths of the loop filter add as capacitance, with no DAC and no voltage adder. The control logic is SystemVerilog, simulated inside ngspice through d_cosim with Verilator, under cocotb in Icarus around the loop model, and alone in Icarus for the reset test. This is a pre-layout design on the kit's predictive models.

```
 ref 250 MHz ──► bbpd ──early/late──► coptra_ctrl (SystemVerilog, clk_ref)
                  ▲ fb, fbb             │ band[5:0] integ[9:0] prop[6:0]   ratio, div_rst, ring_hold
                  │                     ▼ (kit standard cells drive every gate line)
               divider ◄──p0── ring ══ 8 × cap_bank (coarse, integral, proportional)
                                 │ p4      ▲ hold, retimed by a kit flip-flop on the reference
                                 ▼
                              clkbuf ──► 20 fF CK/DQS tree
```

The logic calibrates itself. After reset the sequencer searches the bands upward from the lowest at each of the seven ratios, measures the coarse step and the integral step from feedback-edge counts, computes both gears' gains from them, locks, and stores band, integral code, gains and coarse step in the code table. A ratio change restarts the ring from the stored entry, releasing the divider one reference cycle before the ring, and the running entry's drift is passed on to the other entries while locked. `doc/logic.md` is the logic's reference, `doc/model.md` the model's and `doc/ring_noise.md` describes the ring's phase-noise estimate.

Every loop run writes the gains that calibration's arithmetic gives at its corner: the bench measures the ratio-16 band's two integral ends in the oscillator deck, turns them into calibration's feedback-edge counts and takes β and α from the same rounding as `gain_calc` (β 4, α 20 in acquisition and β 1, α 2 in tracking at tt in the last sign-off run). The lock quiet count keeps its reset value of 64. The transistor loop is shown at every corner in the specification's two-run form, because at these gains the lock flag rises about 500 reference cycles after a 15 ps start (settling runs), which is several CPU hours a corner on the whole transistor loop. The loop deck is trimmed in an open-loop run at two integral codes, and the trim keeps its fraction in the INTEG register, so that the delta-sigma modulator puts the start within a few ppm. Three transistor runs started in lock then go beside the settling run:

| run | what it shows |
|---|---|
| step | a 4 ps phase step in the acquisition gear for ten cycles, beside its twin |
| twin | the same start with loop_run clear, so that the correction is the difference of the two trajectories; its mean feedback period measures the ring at the step's code |
| tracking | 25 judged edges in the tracking gear from the fractional trim, for the spur, the limit cycle (peak to peak of feedback minus reference at the detector) and power; it fails on a drift over 2 ps or a mean period off by more than one integral LSB |
| settling | the transistor detector behind the kit reference buffer and the kit retiming flop, with the ring and divider behavioural and fitted to the loop deck's open-loop run at the corner, from the preset codes and a 15 ps phase error until 32 judged cycles after the lock flag rises |

The tracking run forces the tracking gear from its first decision through the control register's force bit, a test setting, because the lock detector's quiet count would take 64 more cycles. The model is compared with the step run on the same edges with the parameters that the model bench measures at that corner (the bench runs the model bench's tuning runs again in its own folder, because benches share no results), and with the loop's own measurement of the ring beside it as a project figure.

Every oscillator deck that gives a figure, in the oscillator, model and loop benches, waits after release or a code change by one rule that grows with the capacitance switched, and is read by one edge reader over a set number of ring periods (`coptra/dco.py`, design note "Bank settling rule"). Every wire load is the corner's `cwire` times `wire_factor`, which `signoff/wire_nominal.sp` sets to 1 and `signoff/wire_double.sp` to 2, chosen by the configuration's `wire` variable.

The duty-cycle corrector and the clock gate are not built yet, the relock time misses the specification, the limit-cycle row fails where the lock code sits on a major carry of the integral array (`carry_kick`: 52.2 ps at tt with the lock code on the 511/512 carry, against 6 ps), and with every wire load doubled the capacitor bank's band overlap falls below the specification's (see Doubled wire loads). `signoff/pending` lists every part and row that is still open.

## Results

The last sign-off run (`.ci/run` at commit 2b4c87a in a clean clone beside a copy of the shared documents, with an empty HOME) ended SIGNOFF OPEN after 76 minutes of wall time (4534 s) on this project's 8-core machine: the unit tests passed (416, with 3 expected failures), the spec check took 4163 s with 30 of its 33 items met, and the faults check 308 s with its four items met. The three spec items that did not pass are listed in `signoff/pending`: power and duty (the corrector is not built) and relock (not met). Every figure in the table below is from that run. Its transistor and model figures equal those of the run at commit 987b64a, whose benches ran the same code, and the flow's are those of the route to the stock pass limit (Logic flow). Limits are the specification's; "model" marks a figure of the edge-by-edge model with parameters measured at that corner, and every other figure is from the schematic netlists.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest frequency, lowest band | ≤ 3.0 GHz | 1.503 | 0.850 | 2.744 | `osc`, schematic |
| highest frequency, highest band | ≥ 4.5 GHz | 8.419 | 5.598 | 12.679 | `osc`, schematic |
| 3.0 to 4.5 GHz not covered | 0 MHz | 0 | 0 | 0 | `osc`, schematic |
| least band overlap in 3.0 to 4.5 GHz | ≥ 25% | 44.6 | 52.9 | 33.9 | `osc`, schematic |
| frequency 5 ns after release or a bit change, from its final value (project row) | ≤ 10 ppm | 0.05 | 0.94 | 1.49 | `osc`, schematic |
| frequency in the window that the settling rule opens, from the same window 20 ns later (project row) | ≤ 10 ppm | 7.56 | 1.16 | 3.28 | `osc`, schematic |
| supply-induced jitter, 10 mV at 50 MHz (stretch) | ≤ 60 ps | 174 | 179 | 152 | `osc`, schematic, free-running oscillator; not met |
| wrong divide ratios, 0.9 to 5.0 GHz | 0 | 0 | 0 | 0 | `divider`, schematic |
| restart count less the ratio, spread over ratios and inputs (project row) | 0 | 0 | 0 | 0 | `divider`, schematic |
| wrong detector decisions, ≥ 2 ps, six mismatch seeds | 0 | 0 | 0 | 0 | `bbpd`, schematic |
| slowest decision 50 fs or more from the flip point (project row) | ≤ 500 ps | 43.5 | 58.7 | 32.9 | `bbpd`, schematic |
| buffer 20 to 80% edge at 20 fF, 4.5 GHz | ≤ 25 ps | 10.2 | 15.8 | 7.0 | `buffer`, schematic |
| random jitter, 10 kHz to 100 MHz | ≤ 5 ps | 2.60 | 2.05 | 1.09 | `model`, estimate from `.noise` and the ring's impulse sensitivity, default device noise |
| relock, worst of 42 ratio pairs with 5 mV and 10 °C of drift | ≤ 2 µs | 8.22 | 30.5 | 13.8 | `model`; not met, listed in `signoff/pending` |
| acquisition bandwidth, worst ratio | ≤ 20 MHz | 13.5 | 9.9 | 16.1 | `model` |
| tracking bandwidth, worst ratio | ≤ 4 MHz | 2.58 | 2.56 | 3.24 | `model` |
| losses of lock in 1 ms of noisy tracking, every ratio (project figure) | 0 | 0 | 0 | 0 | `model` |
| integral step in time, spread over the calibrated bands (project figure) | | 0.64% | 3.32% | 0.54% | `model` bench's block runs, schematic |
| ratios whose steps were measured outside the band that calibration picks (project row) | 0 | 0 | 0 | 0 | `model` |
| lock from 15 ps, settling run | locked | 1 | 1 | 1 | `loop`, settling run: transistor detector, ring and divider behavioural and fitted at the corner, logic in Verilator |
| feedback edges a cycle, runs started in lock (project row, count of wrong cycles) | 0 | 0 | 0 | 0 | `loop`, schematic, step, twin and tracking runs |
| step correction against the frozen twin, share of the decisions' prediction (project row) | 0.5 to 1.5 | 0.97 | 0.99 | 0.95 | `loop`, schematic, step run and twin |
| model against transistors on the step's correction | ≤ 20% | 9.5 | 8.9 | 5.3 | `loop`, step run and twin against the model on the same edges, with the model bench's parameters |
| the same with the loop's own measurement of the ring (project figure) | | 9.0 | 8.9 | 5.5 | `loop` |
| model's ring against the loop deck's at the step's codes (project row) | ≤ 0.5 LSB | 0.27 | 0.19 | 0.48 | `loop`, the model bench's tuning runs in the loop bench's folder against the twin |
| reference spur, tracking gear | ≤ −35 dBc | −96.4 | −84.3 | −97.2 | `loop`, schematic, tracking run, 25 judged edges, at the trimmed lock code, away from the integral array's major carries (note below the table) |
| limit-cycle jitter, tracking gear | ≤ 6 ps | 0.37 | 0.71 | 0.19 | `loop`, schematic, tracking run, 25 judged edges, at the trimmed lock code, away from the integral array's major carries; not met with the lock code on the 511/512 carry (note below the table) |
| failed checks of the logic bench, unreachable references included | 0 | 0 | | | `logic`, the RTL in Icarus under cocotb around the model with the typical parameters, run once; its listed misses are relock times over 2 µs, judged by the model's relock row |
| unknown output bits during and after reset | 0 | 0 | | | `reset`, the RTL in Icarus, run once |
| power at tt, 4.0 GHz | ≤ 32 mW | open | | | corrector not built; the loop's core is 4.03 mW at tt (2.57 at ss_hot, 6.37 at ff_cold), `loop`, tracking run |
| duty cycle at the corrector output | 50 ±1% | open | open | open | corrector not built |

The two tracking-gear rows hold at the tracking run's trimmed lock code, where the delta-sigma dither flips only the lowest bits of the integral code. The lock code moves across a band with supply and temperature, so in use it also sits on a major carry of the integral array, and there the limit-cycle row fails: the carry tracking run (`make carry-track` at tt on the schematic netlists, outside sign-off, on a branch not merged, 1316 CPU s), with its preset at 511.5 so that the dither steps the integral code between 511 and 512, gave 52.2 ps peak to peak, with 54.6 ps of drift over its window, against the specification's 6 ps, because bit 9's gate line lands after the low bits' at the carry; its spur read −40.9 dBc, which meets −35 dBc. The miss is listed in `signoff/pending` as `carry_kick`.

Every loop figure of that run was taken at calibration's gains: β 4, α 20 and β 1, α 2 at tt; β 2, α 10 and β 1, α 1 at ss_hot; β 9, α 46 and β 3, α 4 at ff_cold (acquisition, then tracking; α in 1/256 of an integral LSB), from integral LSBs of 58.6, 118.3 and 26.2 ppm (calibration's arithmetic on the band's two ends) and proportional LSBs of 5.03, 10.6 and 2.17 ppm. The settling runs set the lock flag 1908, 1876 and 1952 ns after the 15 ps start (about 500 running cycles), with the worst of the 32 judged cycles at 2.55, 3.00 and 1.83 ps, and took 566, 514 and 593 CPU s, each run's own figure. Their windows drifted by 0.10, 0.27 and 0.09 ps. In the run at commit d9d046d the trim put the tracking runs' start −0.5, 4.1 and 0.2 ppm from 4.0 GHz, with mean feedback periods 0.05, 0.01 and 0.04 integral LSB off; those two figures of the last sign-off run were not read. The detector's flip point, from the decisions of the three runs started in lock, sat 2.24, 2.85 and 1.76 ps late on `fb`. The step runs corrected 1.24, 1.19 and 1.33 ps against their twins, where the filter's own codes predicted 1.28, 1.21 and 1.41 ps.

The model row takes the model bench's tuning points and steps, measured again by the model bench's own code in the loop bench's folder, and places the model's ring on the period measured at the ratio's lock codes. The tuning runs now measure each ratio in the band that calibration picks on the model (design note "Tuning steps in the calibrated band"); in the run before, at commit d480b8b, the model bench measured ratio 16 at ff_cold in band 39 where the step runs in band 38, and its ring there sat 48 ppm (1.81 integral LSB) slow of the twin's. In the run at commit d9d046d it sat −6.2, +9.9 and −11.6 ppm (0.10, 0.08 and 0.44 LSB) from the twin's at tt, ss_hot and ff_cold, and in the last sign-off run 0.27, 0.19 and 0.48 LSB. Relock ends at every corner but still misses the specification (the relock work follows).

The tracking run at tt at a 1.25 ps maximum step instead of 5 ps (`make step-check`, outside sign-off, 2443 CPU s) gave a limit cycle of 0.68 ps against 0.54 ps from the loop bench at 5 ps, both on the revision before the plate resistors moved to vss, so the 5 ps step reads the limit cycle 0.14 ps low, inside the 0.5 ps that the check allows.

The lock transient of the settling run at tt is below (`scripts/plot_lock.py` on the `loop.json` of the sign-off run at commit d480b8b; the loop bench's own runs gave the same figures at commit d9d046d).

![Lock transient of the settling run at tt](doc/img/lock_tt.png)

### Corner crossings

`make crossings` ran each block's shortest bench once, outside CI, at the four crossings of the specification's ranges that the corners leave out, on the schematic netlists: the buffer, detector and divider benches at the revision of commit b68eae0 and the oscillator bench and the model bench's restart runs at commit cf69ad9. The bench runs went through `signoff sim` with the crossing's temperature, supply and passives set by `--at`, and the restart runs, which are part of the model bench, ran with the same settings in the environment. Every row holds at every crossing except `detector_sign` at the slow cold one, which is listed in `signoff/pending` (`crossing_detector_sign`, design note "Detector sign at the slow cold crossing"). The restart delay, the steps per LSB and the band overlap are budgeted by the plan but held by no row.

| figure | limit | ss, -40 °C, 0.665 V | ff, 125 °C, 0.665 V | ss_hot, passives -20% | ff_cold, passives +20% |
|---|---|---|---|---|---|
| lowest frequency, lowest band | ≤ 3.0 GHz | 0.964 | 2.043 | 1.246 | 1.888 |
| highest frequency, highest band | ≥ 4.5 GHz | 6.367 | 9.485 | 6.396 | 11.213 |
| 3.0 to 4.5 GHz not covered | 0 MHz | 0 | 0 | 0 | 0 |
| least band overlap | ≥ 25% | 52.3 | 34.4 | 34.9 | 51.1 |
| settled-ring check (project row) | ≤ 10 ppm | 2.6 | 0.27 | 0.09 | 0.45 |
| integral step at the 4.0 GHz band | | 105.5 ppm | 36.0 ppm | 59.8 ppm | 53.3 ppm |
| proportional step at the 4.0 GHz band | | 9.38 ppm | 2.96 ppm | 4.97 ppm | 4.73 ppm |
| restart delay, 12 to 18 and 18 to 12 | plan: 100 ps | +121.2, +11.9 ps | +59.5, -58.0 ps | +161.6, +47.8 ps | +3.1, -112.3 ps |
| wrong detector decisions, six seeds | 0 | 1 | 0 | 0 | 0 |
| slowest decision (project row) | ≤ 500 ps | 55.2 | 42.0 | 58.7 | 32.9 |
| wrong divide ratios | 0 | 0 | 0 | 0 | 0 |
| buffer 20 to 80% edge | ≤ 25 ps | 12.5 | 9.6 | 15.8 | 7.0 |
| supply-induced jitter (stretch) | ≤ 60 ps | 222 | 174 | 183 | 155 |

### Doubled wire loads

`make wire2` ran at commit d9d046d in the clean clone of the sign-off run at that commit, against that run's nominal folder, on the schematic netlists: the whole sign-off with every wire load doubled (`signoff run signoff/coptra.toml -D wire=double`) took 48 minutes of wall time and ended SIGNOFF FAIL, and `make wire2` exited with status 1. Its whole table, generated by `scripts/wire2.py`, is in `doc/wire2.md`. Every run header included `wire_double.sp`, and the proportional step per LSB fell to 0.530, 0.526 and 0.539 of its nominal value at tt, ss_hot and ff_cold, so the doubling reached the decks. The rows that moved out of their limits are listed in `signoff/pending` (`wire_double_bank`, `wire_double_settled`, `wire_double_divider`).

| row | limit | tt nominal, doubled | ss_hot nominal, doubled | ff_cold nominal, doubled |
|---|---|---|---|---|
| lowest frequency, lowest band | ≤ 3.0 GHz | 1.503, 1.503 | 0.850, 0.850 | 2.744, 2.744 |
| highest frequency, highest band | ≥ 4.5 GHz | 8.42, 7.43 | 5.60, 4.86 | 12.68, 11.33 |
| 3.0 to 4.5 GHz not covered | 0 MHz | 0, 0 | 0, 0 | 0, **182** |
| least band overlap | ≥ 25% | 44.6, **4.6** | 52.9, **18.5** | 33.9, **−14.7** |
| settled-ring check (project row) | ≤ 10 ppm | 0.32, 0.99 | 1.01, 2.34 | 1.37, **43.3** |
| frequency 5 ns after a bit change (project row) | ≤ 10 ppm | 0.05, 2.09 | 0.94, 0.51 | 1.49, 0.88 |
| integral carries, smallest and largest (project rows) | 0.5 to 1.5 | 0.98/1.01, 1.01/1.06 | 1.00/1.00, 0.99/1.00 | 0.98/1.00, 0.94/1.02 |
| wrong divide ratios, 0.9 to 5.0 GHz | 0 | 0, 0 | 0, **3** | 0, 0 |
| restart count spread (project row) | 0 | 0, 0 | 0, **1** | 0, 0 |
| wrong detector decisions | 0 | 0, 0 | 0, 0 | 0, 0 |
| slowest decision (project row) | ≤ 500 ps | 43.5, 56.5 | 58.7, 75.2 | 32.9, 40.9 |
| buffer 20 to 80% edge | ≤ 25 ps | 10.2, 10.3 | 15.8, 15.9 | 7.0, 7.0 |
| supply-induced jitter (stretch) | ≤ 60 ps | 174, 175 | 179, 177 | 152, 153 |
| random jitter | ≤ 5 ps | 2.62, 2.17 | 2.10, 4.66 | 1.09, not measured |
| relock | ≤ 2 µs | 7.50, 22.0 | 36.3, 57.9 | 19.7, not measured |
| acquisition bandwidth | ≤ 20 MHz | 13.6, 11.1 | 9.6, 8.6 | 16.3, not measured |
| tracking bandwidth | ≤ 4 MHz | 2.56, 2.17 | 2.57, 1.67 | 3.13, not measured |
| logic bench and reset rows | 0 | 0, 0 | | |

Bold figures miss. The model's figures with doubled wire at tt and ss_hot are the model bench's printed figures in that run's logs (`spec/model/tt` and `spec/model/ss_hot`); sign-off records none of them, because the model bench failed at ff_cold, where the model's calibration found no lock at ratio 12. No loop row was measured with doubled wire: the loop bench's preset search found no band with 4.0 GHz in the middle of its integral span, first because the search moved back and forth between bands (in that run), then, with the search mended at commit b7bf04f (`signoff sim ... loop -D wire=double`, outside sign-off), because no such band exists at tt and ss_hot (the last two bands tried put 4.0 GHz at integral codes 1233 and 52) and at ff_cold the preset fell outside the integral array. All of this follows from the bank: an open integral unit's step is ci²/(ci+cp), 52 aF against about 160 aF of plate wire and switch, so doubled wire cuts the integral step to 0.57, 0.58 and 0.56 of itself at tt, ss_hot and ff_cold (58.5 to 33.6, 119.6 to 69.2 and 26.8 to 15.1 ppm per LSB, oscillator bench), while for the coarse unit the same formula, with an estimated 0.4 fF of plate wire and switch, gives about 2% (design note "Integral span against the wire load"). The bank is not resized yet. The coarse step's 2% is that estimate, not a measured figure. The doubled run's CPU time: `osc` 973, 827 and 1189 s; `model` 1892, 1655 and 2760 s; `divider` 242, 214 and 260 s; `bbpd` 156, 167 and 169 s; `buffer` 5 to 7 s; `logic` 143 s; `loop` 131 to 177 s, each stopping at its presets.

### Whole transistor loop

`make lock` runs the whole transistor loop with the logic in Verilator from the trimmed preset codes and a 15 ps phase error, at calibration's gains and the reset quiet count of 64, and ends 32 reference cycles after the lock flag rises. It has not been run at calibration's gains, where it needs about 500 running cycles, over two CPU hours a corner. The runs below were made outside CI on the schematic netlists of earlier revisions, in a test setting: an acquisition gear of 200 ppm (β 40, α 48), a tracking gear of 25 ppm and a lock quiet count of 32. At tt and ss_hot they preceded the open-loop trim's present form, and at ff_cold they ran on a revision before the detector, the retiming flop, the divider's reset, the decision flop and the capacitor banks' plate resistors changed.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked (flag set and every judged edge within ±10 ps, 32 cycles) | 1 | 1 | 1 |
| start phase error | −15.9 ps | −16.1 ps | −15.6 ps |
| lock flag after the start | 252 ns | 272 ns | 268 ns |
| worst judged phase error | 1.76 ps | 3.36 ps | 1.26 ps |
| reference spur, tracking gear (31 cycles) | −93.3 dBc | −91.8 dBc | −89.6 dBc |
| limit-cycle jitter, tracking gear | 0.61 ps | 0.78 ps | 0.55 ps |
| core power, tracking gear | 3.81 mW | 2.35 mW | 6.22 mW |
| CPU time | 5991 s | 5181 s | 9282 s |

## Logic flow

`make flow` takes `rtl/` through the kit's stock OpenROAD flow for asap7 (`flow/config.mk`, `flow/coptra_ctrl.sdc`, `flow/post_cts.tcl`) on every core of the machine, as the `flow` bench of the sign-off, and prints the worst setup and hold slack over the slow and the fast corner and the violations after detailed routing from the flow's own reports (`coptra/flowreport.py`). Synthesis is at the slow corner (`CORNER = WC`), and repair at both (`CORNERS = slow fast`). The SDC is in ps and fF: `clk_ref` at 4000 ps, a 5% derate early and late at both corners, `early` and `late` with the detector's measured clock-to-output as their input delay against the rising edge and captured on the falling edge, `fb_clk` at its fastest, 375 MHz, and the Gray count's crossing into `clk_ref` held to one `fb_clk` period by a maximum delay, with hold timed. The flow's `make lvs` fails as installed, so the bench does not call it. `benches/flow.py --until floorplan` runs the same configuration, with the same guarded synthesis, only through floorplan and judges the worst setup slack at the slow corner there, from the floorplan's metrics and its worst path, which must agree. With an ideal clock and no wire load at that stage the figure checks the constraints' budgets, not the routed design, and the constraint fault is caught by it.

The bench watches the CPU time of the flow's whole process tree, because in sign-off runs Yosys and yosys-abc have waited on each other through their pipe with no CPU time used (design notes, "Synthesis stall in ABC"). Synthesis runs on one CPU, because Yosys misses ABC's end marker when it reads it in one piece with the empty line before it. A synthesis that uses no CPU time for 120 s is stopped, cleaned and run again, five tries in all, and the bench prints how many it stopped as `synthesis_stalls`; a stall after synthesis fails the bench. Since synthesis was pinned, no stall has been seen: none in the flow bench of the last sign-off run or in its two short flow runs of the faults check, and none in seven flow runs outside sign-off at the commits of the short run.

Repair may use LVT cells beside RVT, because on RVT alone the half-cycle paths into the filter's falling-edge integral flops missed setup by 170 ps after global routing. Detailed routing runs to the stock flow's limit of 64 passes and stops itself when no violation is left, which took five passes (4130, 592, 452, 7 and 0 violations after each) and 56 CPU minutes of detailed routing at commit 2cc39b4, outside sign-off; the bench prints the passes and each pass's violations from the route step's log (design note "Detailed routing to a clean route"). The flow runs on every core, because it starts last in sign-off and its routing is the run's tail. In the last sign-off run the bench started 47 minutes into the spec check and took 22 minutes of wall time and 5594 CPU s on eight threads, with no synthesis stall, and gave the figures below, the same as a run outside sign-off on the same tree; the slacks equal those of the two-pass route within 0.6 ps.

| figure | value |
|---|---|
| worst setup slack, slow corner, 5% derate | +0.047 ns |
| worst hold slack, fast corner, 5% derate | +0.020 ns |
| violations after detailed routing | 0 |
| cells (tap and fill cells left out) | 18,872 |
| standard-cell area | 2,169 µm² |
| power, fast corner, the flow's default switching activity | 8.0 mW |

The logic's power is the flow's estimate at its default activity, apart from the analog power of the loop bench's rows, and well above what the logic switches in lock. With the constraint fault applied (below) the whole flow gave a setup slack of −1.83 ns at commit 3dade25.

## Planted faults

The sign-off's faults check applies each patch in `tests/faults/` named in `signoff/coptra.toml` to a copy of the project and requires the named row, or the fault's own short check, to fail there for the slip's own reason. The two faults whose rows come from long benches name their own check, so that the faults check does not run the model bench at every corner or the whole flow a second time.

| fault | slip | caught by |
|---|---|---|
| `band_search_reversed` | the band search's comparison with the target reversed | `logic_bench` (calibration and unreachable-reference cases) |
| `clkbuf_output_pmos` | the clock buffer's output PMOS drawn with the 20 fins of the stage before it, not 40 | `buffer_edge` at ss_hot (30.1 ps against 25, signoff sim in a patched copy of the tree committed as 3dade25) |
| `prop_unit_digits_swapped` | the proportional unit capacitor typed 18.3 aF for 13.8 aF; calibration takes the proportional step from the design's fixed ratio to the integral step, so it cannot absorb it | the model's tracking bandwidth (`bandwidth_track`, a model row) in its own check, `benches/track_bandwidth.py`: the worst ratio of the typical parameters (12), its steps measured on the analog top at tt and the model calibrated on them; 4.42 MHz against 4 with the fault and 2.61 MHz without (proportional step 6.38 against 3.80 ppm), outside sign-off at commit 7dfbca2 |
| `flow_codes_rising_budget` | the code outputs' output delay budgeted as if they left on the rising edge | the flow's setup slack at the slow corner after floorplan in its own check, `benches/flow.py --until floorplan`: -1.689 ns with the fault and +0.119 ns without, outside sign-off at commit 48b317e (the whole flow gave -1.83 ns after routing) |

## Set-up

On a fresh machine of this project's kind, from the repository root:

```
make lock    # the whole transistor loop at typical from the 15 ps start (several CPU hours at calibration's gains)
make test    # unit tests, then the whole sign-off run, then the open items
```

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test`, which runs the sign-off on the nominal wire loads. `make lock CORNER=ff_cold` runs another corner, and `make model`, `make logic`, `make reset` and `make flow` run one bench. `make track-bandwidth` runs the proportional unit's short check on the clean tree. `make step-check` runs the tracking run alone at a 1.25 ps maximum step, a test setting that shows how far the limit cycle depends on the loop deck's 5 ps step. `make wire2` runs the whole sign-off again with every wire load doubled (`signoff run signoff/coptra.toml -D wire=double`, about an hour on 8 cores, left out of CI) and prints each row's figure with nominal and doubled wire beside the change and whether the row is still met, from a nominal run's folder (`NOMINAL=`, `build/signoff/coptra-nominal` by default); before the table it prints the proportional step with both settings, which the wire load sets, as a check that the doubling reached every deck. `make crossings` runs the buffer, detector, divider and oscillator benches and the model bench's restart runs at the four crossings of the specification's ranges that the corners leave out, outside CI, and prints one table (`build/crossings.md`). `make logic-faults` runs the logic bench in three copies of the project, each with one deliberate band-search bug (`tests/faults/`), and fails unless each bug is caught by the cases that must catch it: the reversed comparison and the deleted failure rules by both unreachable-reference cases, the inverted middle-half rule by the calibration case.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/coptra.toml` runs every bench at the tt, ss_hot and ff_cold corners and holds each figure to the locked limits. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every analog bench, with the kit's BSIM-CMG models through OSDI |
| Verilator and ngspice's `vlnggen` | the loop logic as a d_cosim library (`scripts/build_cosim.sh`) |
| Icarus Verilog 13 | the logic bench under cocotb, the reset test and the logic's unit benches |
| OpenROAD-flow-scripts with Yosys and OpenROAD | the logic's stock flow for asap7, from `$FLOW_HOME` (`/opt/orfs/flow`) |
| Python 3.11 with numpy, scipy, numba, matplotlib, pytest, cocotb | benches, model, measurements and tests |

The kit is read from `$PDK_ROOT/asap7`. `coptra/kitcells.py` writes an ngspice copy of the few kit standard cells that drive the switch gates and retime the ring's hold into the run folder of every deck that includes them, at run time, so no bench reads a file that another wrote.

## Layout

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `ring`, `cap_bank`, `divider`, `bbpd`, `clkbuf`; `dco.sp` and `coptra_analog.sp` are the levels above |
| `rtl/` | control logic; `rtl/cosim/` holds the d_cosim wrapper |
| `flow/` | the logic's design configuration, SDC and post-clock-tree script for the stock OpenROAD flow |
| `benches/` | the sign-off benches (`osc`, `divider`, `bbpd`, `buffer`, `loop`, `model`, `logic`, `reset`, `flow`) and the proportional unit fault's check (`track_bandwidth`); `benches/models/` holds the settling run's fitted ring and divider |
| `coptra/` | ngspice runner and kit-cell copy, oscillator runs, block measurements for the model, ring noise, detector runs, the loop model, the d_cosim library, the loop deck, the settling run and the loop measurements |
| `tests/` | unit tests; `tests/cases/` holds the model parameters and a recorded step run written by the project (`scripts/blocks_nominal.py`, `scripts/step_case.py`) and the reports of two flow runs (`benches/flow.py`, the whole flow and the run to floorplan with the constraint fault), `tests/cocotb/` the logic bench's cases, `tests/rtl/` unit benches of the gain divider and the equivalence benches of the gain divider and the code table against references from an earlier revision (`tests/rtl/reference/`, generated by `scripts/rtl_reference.py`), `tests/faults/` the four planted faults of sign-off and the deliberate bugs of `make logic-faults` |
| `tables/` | sizing tables from `scripts/sizing_tables.py` (generated, see `doc/sizing_tables.md`) |
| `doc/` | design review, design notes, logic, model and ring-noise references, plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |

## Bench CPU time

"The last sign-off run" in this table is `.ci/run` at commit 2b4c87a in a fresh clone with an empty HOME (see Results): 76 minutes of wall time, of which the unit tests took about 1, the spec check 69.4 and the faults check 5.1. CPU time of one run of each bench, ngspice included, on this project's machine (8 virtual cores, AMD EPYC, on a shared host), and the minutes after the spec check's start at which the run started and ended. CPU time per simulated nanosecond moves with the host's own load by up to a half and with the number of runs sharing the cores by a few percent (design note "CPU time of a shared machine"), so each figure says on what kind of run it was taken.

| bench | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| `loop`, two-run form | 4717 s (0 to 35 min) | 3717 s (0 to 30) | 5906 s (0 to 41) | the last sign-off run, the bench's own figure |
| `model` | 2243 s (0 to 51 min) | 1685 s (0 to 46) | 2932 s (0 to 57) | the last sign-off run, the bench's own figure (ngspice and the model), one tuning pass at every corner |
| `osc` | 778 s (0 to 44 min) | 697 s (0 to 42) | 1009 s (30 to 56) | the last sign-off run, the bench's own figure |
| `divider` | 280 s (35 to 43 min) | 239 s (41 to 46) | 297 s (42 to 49) | the last sign-off run, the bench's own figure, one divider a deck in the quick form |
| `bbpd` | 176 s | 180 s | 188 s | the last sign-off run, the bench's own figure, between 43 and 51 min |
| `buffer` | 6 s | 7 s | 6 s | the last sign-off run, the bench's own figure |
| `logic` | 175 s | | | the last sign-off run, the bench's own figure |
| `reset` | under 1 s | | | the last sign-off run |
| `flow` | 5594 s (47 to 69 min) | | | the last sign-off run, the bench's own figure, eight threads, routed to the stock pass limit (five passes); no synthesis stall |
| fault `prop_unit_digits_swapped`, `benches/track_bandwidth.py` | 152 s patched, 154 s clean | | | the last sign-off run's faults check, which runs the check on the patched and the clean copy |
| fault `flow_codes_rising_budget`, `benches/flow.py --until floorplan` | 94 s patched, 104 s clean | | | the last sign-off run's faults check |
| fault `clkbuf_output_pmos`, `buffer` bench | 8 s | 7 s | 8 s | the last sign-off run's faults check |
| fault `band_search_reversed`, `logic` bench | 63 s | | | the last sign-off run's faults check |
| `make crossings`, each crossing | | | | buffer 5 s, bbpd 87 to 180 s, divider 214 to 285 s, oscillator 954 to 1260 s, restart runs 674 to 1145 s (see Corner crossings), four at a time |
| `make logic-faults`, three copies | 101, 347 and 343 s | | | outside sign-off at commit cda8132, each copy's logic bench figure, the three side by side |
| tracking run at a 1.25 ps step, `make step-check` | 2443 s | | | outside sign-off, the revision before the plate resistors moved to vss |
| whole transistor loop, `make lock` | 5991 s | 5181 s | 9282 s | `benches/loop.py --form whole` on earlier revisions in a test setting (see above); not run at calibration's gains |
| sizing tables | 64 s | | | `python3 scripts/sizing_tables.py`, an earlier revision (not rerun) |

The `.ci/run` at commit 2b4c87a took 76 minutes, against 95 at commit 987b64a and 79 at commit d9d046d on the same kind of machine. Its benches ran the code of 987b64a but for the flow, which now routes to the stock pass limit and runs on every core. The flow started 47 minutes into the spec check, against 64 at 987b64a, because the ngspice benches used 17 to 37% less CPU than in that run for the same work and freed its place sooner; the host's own load moves that figure (design note "CPU time of a shared machine"). The flow then ended the spec check at 69 minutes, 12 minutes after the last ngspice bench, the model bench at ff_cold. `make logic-faults` at commits c26a0e5 and cda8132, outside sign-off, caught each of its three deliberate bugs where it must: the band search's comparison reversed (the planted fault of sign-off) and its failure rules deleted failed both unreachable-reference cases, and the inverted middle-half rule failed the calibration case (see the design notes).
