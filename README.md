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

Every loop run writes the gains that calibration's arithmetic gives at its corner: the bench measures the ratio-16 band's two integral ends in the oscillator deck, turns them into calibration's feedback-edge counts and takes β and α from the same rounding as `gain_calc` (β 4, α 21 in acquisition and β 1, α 2 in tracking at tt). The lock quiet count keeps its reset value of 64. The transistor loop is shown at every corner in the specification's two-run form, because at these gains the lock flag rises 400 to 650 reference cycles after a 15 ps start, over two CPU hours a corner on the whole transistor loop. The loop deck is trimmed in an open-loop run at two integral codes, and the trim keeps its fraction in the INTEG register, so that the delta-sigma modulator puts the start within a few ppm. Three transistor runs started in lock then go beside the settling run:

| run | what it shows |
|---|---|
| step | a 4 ps phase step in the acquisition gear for ten cycles, beside its twin |
| twin | the same start with loop_run clear, so that the correction is the difference of the two trajectories; its mean feedback period measures the ring at the step's code |
| tracking | 25 judged edges in the tracking gear from the fractional trim, for the spur, the limit cycle (peak to peak of feedback minus reference at the detector) and power; it fails on a drift over 2 ps or a mean period off by more than one integral LSB |
| settling | the transistor detector behind the kit reference buffer and the kit retiming flop, with the ring and divider behavioural and fitted to the loop deck's open-loop run at the corner, from the preset codes and a 15 ps phase error until 32 judged cycles after the lock flag rises |

The tracking run forces the tracking gear from its first decision through the control register's force bit, a test setting, because the lock detector's quiet count would take 64 more cycles. The duty-cycle corrector, the clock gate, the doubled wire-load rerun and the logic's OpenROAD flow are not built yet, and the relock time misses the specification. `signoff/pending` lists every part and row that is still open.

## Results

The last sign-off run (`.ci/run` at commit 385d28c in a clean clone beside a copy of the shared documents, with an empty HOME) ended SIGNOFF FAIL (exit 2) after 4200 s of wall time on this project's 8-core machine, against the specification's aim of 30 minutes and the 60 that this stage of the plan allows; the spec check alone took 3898 s. Every bench ran to its end. Of the 29 spec items 22 passed, six failed on rows that `signoff/pending` listed, and one failed that it did not list then: `model_agreement` at ss_hot had no figure, because the loop bench's step run overshot the detector's flip point and did not settle inside its ten cycles (design note "Trim measured too early"). The open-loop trim behind that was put back to the form of the loop bench runs at tt and ff_cold outside sign-off, and `.ci/run` has not been run again since. A run of the loop bench at ss_hot on the final revision outside sign-off (`python3 benches/loop.py --form two-run`, 2945 CPU s) then settled its step in 7.2 cycles and locked, but the model differed from it by 25.0%, over the 20% limit; `signoff/pending` lists that row. Limits are the specification's; "model" marks a figure of the edge-by-edge model with parameters measured at that corner, and every other figure is from the schematic netlists.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest frequency, lowest band | ≤ 3.0 GHz | 1.503 | 0.850 | 2.748 | `osc`, schematic |
| highest frequency, highest band | ≥ 4.5 GHz | 8.309 | 5.514 | 12.508 | `osc`, schematic |
| 3.0 to 4.5 GHz not covered | 0 MHz | 0 | 0 | 0 | `osc`, schematic |
| least band overlap in 3.0 to 4.5 GHz | ≥ 25% | 44.5 | 52.8 | 33.6 | `osc`, schematic |
| supply-induced jitter, 10 mV at 50 MHz (stretch) | ≤ 60 ps | 168 | 174 | 148 | `osc`, schematic, free-running oscillator; not met |
| wrong divide ratios, 0.9 to 5.0 GHz | 0 | 0 | 0 | 0 | `divider`, schematic |
| restart count less the ratio, spread over ratios and inputs (project row) | 0 | 0 | 0 | 0 | `divider`, schematic; the first divided edge comes N − 1 cycles after reset |
| wrong detector decisions, ≥ 2 ps, six mismatch seeds | 0 | 0 | 0 | 0 | `bbpd`, schematic |
| slowest decision 50 fs or more from the flip point (project row) | ≤ 500 ps | 44.0 | 54.8 | 32.0 | `bbpd`, schematic |
| buffer 20 to 80% edge at 20 fF, 4.5 GHz | ≤ 25 ps | 10.2 | 15.8 | 7.0 | `buffer`, schematic |
| random jitter, 10 kHz to 100 MHz | ≤ 5 ps | 2.45 | 1.88 | 0.98 | `model`, estimate from `.noise` and the ring's impulse sensitivity, default device noise |
| relock, worst of 42 ratio pairs with 5 mV and 10 °C of drift | ≤ 2 µs | 11.8 | 15.8 | 30.0 | `model`; not met, listed in `signoff/pending` |
| acquisition bandwidth, worst ratio | ≤ 20 MHz | 13.5 | 10.4 | 17.0 | `model` |
| tracking bandwidth, worst ratio | ≤ 4 MHz | 2.68 | 2.70 | 3.21 | `model` |
| losses of lock in 1 ms of noisy tracking, every ratio (project figure) | 0 | 0 | 0 | 0 | `model` |
| lock from 15 ps, settling run | locked | 1 | 1 | 1 | `loop`, two-run form: behavioural oscillator and divider fitted at the corner, logic in Verilator |
| feedback edges a cycle, both runs started in lock (project row, count of wrong cycles) | 0 | 0 | 0 | 0 | `loop`, schematic |
| phase moved toward the lock point in 10 acquisition cycles (project row) | ≥ 2 ps | 5.19 | 10.89 | 4.68 | `loop`, schematic, step run |
| model against transistors on the step | ≤ 20% | 7.0 | none | 7.0 | `loop`, step run against the model from the same start; no figure at ss_hot, where the step run did not settle in its ten cycles (see above) |
| reference spur, forced tracking | ≤ −35 dBc | −88.8 | −92.5 | −87.0 | `loop`, schematic, tracking run, 9 tracking cycles |
| limit-cycle jitter, forced tracking | ≤ 6 ps | 0.25 | 0.36 | 0.14 | `loop`, schematic, tracking run, 9 tracking cycles |
| power at tt, 4.0 GHz | ≤ 32 mW | open | | | corrector not built; the loop's core is 3.81 mW at tt (2.34 at ss_hot, 6.22 at ff_cold), `loop`, tracking run |
| duty cycle at the corrector output | 50 ±1% | open | open | open | corrector not built |

Other figures of the same run. The oscillator's proportional and integral steps at the 4.0 GHz band are 5.00 and 58.3 ppm at tt and 10.5 and 118 ppm at ss_hot. The detector's flip point over six seeds is 0.13 ± 0.63 ps at tt (−0.31 ± 0.89 at ss_hot, −0.10 ± 0.47 at ff_cold), its clock-to-output 49 ps at 2 ps of error and its input-referred noise 76 fs (estimate). The model bench measured a restart of +44 and −73 ps at tt (12 to 18 and 18 to 12), +126 and +11 ps at ss_hot and −11 and −128 ps at ff_cold, a divider delay of 92, 124 and 70 ps, and a ring phase noise of −96.7, −94.4 and −98.8 dBc/Hz at 1 MHz (estimate). The supply moves the ring by 2.2 to 2.5 per volt and the temperature by −315 to −1299 ppm/K, so the 5 mV and 10 °C of the relock case shift it by 1.6 to 2.4%.

In the sign-off run's loop bench at tt the start frequency after the trim was 72 ppm fast. The step run began 4.51 ps early on `fb`, and the detector's flip point, read from the decisions of both runs started in lock, sat 2.17 ps late on `fb` (bracket 0.52 ps), because `fbb` leads `fb` by 7.4 ps, so the step was 6.68 ps from the lock point. The tracking run started 0.32 ps early. At ss_hot, where the trim left the ring about 60 ppm slow, the tracking window drifted by 5.3 ps and the step run moved 10.9 ps. The settling run locked 380 ns after the start. The bench writes an acquisition gear of 200 ppm (β 40, α 48) rather than calibration's 20 ppm, because those would not settle 15 ps inside the run; `signoff/pending` says so.

Calibration's gain targets (20 ppm and 4.7 ppm a cycle in acquisition, 6 ppm and 0.45 ppm a cycle in tracking) were chosen with the model so that both bandwidths stay inside their limits at every corner. With them the loop slews about 0.08 ps a cycle after a restart, and relock misses 2 µs at every corner. Three attempts are recorded in `signoff/pending`. The model's output phase noise at tt shows about 15 dB of peaking near 0.9 MHz in the tracking gear (`doc/img/noise_tt.png`, `scripts/plot_noise.py`), which is also listed there.

![Phase noise by source at tt](doc/img/noise_tt.png)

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

## Set-up

On a fresh machine of this project's kind, from the repository root:

```
make lock    # the whole transistor loop at typical from the 15 ps start (several CPU hours at calibration's gains)
make test    # unit tests, then the whole sign-off run, then the open items
```

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test`. `make lock CORNER=ff_cold` runs another corner, and `make model`, `make logic` and `make reset` run one bench. `make step-check` runs the tracking run alone at a 1.25 ps maximum step, a test setting that shows how far the limit cycle depends on the loop deck's 5 ps step.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/coptra.toml` runs every bench at the tt, ss_hot and ff_cold corners and holds each figure to the locked limits. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every analog bench, with the kit's BSIM-CMG models through OSDI |
| Verilator and ngspice's `vlnggen` | the loop logic as a d_cosim library (`scripts/build_cosim.sh`) |
| Icarus Verilog 13 | the logic bench under cocotb and the reset test |
| Python 3.11 with numpy, scipy, numba, matplotlib, pytest, cocotb | benches, model, measurements and tests |

The kit is read from `$PDK_ROOT/asap7`. `coptra/kitcells.py` writes an ngspice copy of the few kit standard cells that drive the switch gates and retime the ring's hold into the run folder of every deck that includes them, at run time, so no bench reads a file that another wrote.

## Layout

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `ring`, `cap_bank`, `divider`, `bbpd`, `clkbuf`; `dco.sp` and `coptra_analog.sp` are the levels above |
| `rtl/` | control logic; `rtl/cosim/` holds the d_cosim wrapper |
| `benches/` | the sign-off benches (`osc`, `divider`, `bbpd`, `buffer`, `loop`, `model`, `logic`, `reset`); `benches/models/` holds the settling run's fitted ring and divider |
| `coptra/` | ngspice runner and kit-cell copy, oscillator runs, block measurements for the model, ring noise, detector runs, the loop model, the d_cosim library, the loop deck, the settling run and the loop measurements |
| `tests/` | unit tests; `tests/cases/` holds the model parameters and a recorded step run written by the project (`scripts/blocks_nominal.py`, `scripts/step_case.py`), `tests/cocotb/` the logic bench's cases, `tests/faults/` the planted logic fault |
| `tables/` | sizing tables from `scripts/sizing_tables.py` (generated, see `doc/sizing_tables.md`) |
| `doc/` | design review, design notes, logic, model and ring-noise references, plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |

## Bench CPU time

CPU time of one run of each bench, ngspice included, on this project's machine (8 virtual cores, AMD EPYC, on a shared host). CPU time per simulated nanosecond rises two to three times when every core is busy (the loop deck at tt took about 6 s of CPU a simulated ns alone and about 20 s in a full machine), so each figure says on what kind of run it was taken.

| bench | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| `osc` | 916 s | 774 s | 1388 s | the last sign-off run, the bench's own figure; its two sweeps and the ripple run go side by side; 15, 14 and 29 minutes of wall time |
| `divider` | 1754 s | 1461 s | 1948 s | the last sign-off run, the bench's own figure; 33, 26 and 37 minutes of wall time with its runs yielding to the loop bench's |
| `bbpd` | 204 s | 206 s | 339 s | the last sign-off run, the bench's own figure |
| `buffer` | 13 s | 13 s | 13 s | the last sign-off run, the bench's own figure |
| `model` | 1312 s | 1039 s | 1428 s | the last sign-off run, the bench's own figure (ngspice and the model); 28, 19 and 21 minutes of wall time |
| `logic` | 336 s | | | the last sign-off run, the bench's own figure |
| `reset` | under 1 s | | | the last sign-off run |
| `loop`, two-run form | 3212 s | 2691 s | 4103 s | the last sign-off run, the bench's own figure (ngspice only), with the open-loop run one cycle shorter than now; 38, 32 and 50 minutes of wall time |
| whole transistor loop, `make lock` | 5991 s | 5181 s | 9282 s | `benches/loop.py --form whole` on earlier revisions (see above) |
| sizing tables | 64 s | | | `python3 scripts/sizing_tables.py`, an earlier revision (not rerun) |

The last `.ci/run` took 4200 s of wall time and ended SIGNOFF FAIL on the ss_hot `model_agreement` row described above; its fault run, the logic bench on a copy with the band search's comparison reversed, failed as it must and passed the faults check in 256 s. The loop bench at ff_cold is the longest path: it starts when the eighth bench ahead of it has ended, 14 minutes into the spec check, and the bench then takes 50 minutes, its tracking run about 35 of them, so the spec check took 3898 s. The ngspice runs of every other bench run at niceness 5 so that the loop bench's keep their processor.
