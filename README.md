# Coptra

Coptra is the clock source of a DDR PHY: a 4.0 GHz bang-bang digital PLL on ASAP7 FinFETs at 0.7 V, from a 250 MHz reference, with a divider of 12 to 18 (3.0 to 4.5 GHz). The ring oscillator is tuned in the capacitance domain only. Coarse-band, integral and proportional binary-weighted capacitor arrays hang in parallel on each of the ring's eight nodes, so the two paths of the loop filter add as capacitance, with no DAC and no voltage adder. The loop filter is SystemVerilog, simulated inside ngspice through d_cosim with Verilator. This is a pre-layout design on the kit's predictive models.

```
 ref 250 MHz ──► bbpd ──early/late──► coptra_ctrl (SystemVerilog, clk_ref)
                  ▲ fb, fbb             │ band[5:0] integ[9:0] prop[6:0]   ratio, div_rst, ring_hold
                  │                     ▼ (kit standard cells drive every gate line)
               divider ◄──p0── ring ══ 8 × cap_bank (coarse, integral, proportional)
                                 │ p4
                                 ▼
                              clkbuf ──► 20 fF CK/DQS tree
```

The loop locks with the filter in Verilator. Sign-off shows it at every corner in the specification's two-run form, because the whole transistor loop takes over an hour of CPU a corner on this project's machine. The settling run from preset codes and a 15 ps phase error uses the behavioural oscillator and divider fitted at that corner, and the whole transistor loop, started in lock, then takes a 4 ps phase step in the acquisition gear and runs in forced tracking for the spur, limit-cycle and power figures. The whole transistor loop from the 15 ps start is `make lock`, and its runs are recorded below. The duty-cycle corrector, the sequencer with its band search and code table, and the loop model are not built yet. `signoff/pending` lists every part and row that is still open.

## Results

Figures from the sign-off run of this revision (`make test`, which runs `signoff run signoff/coptra.toml`, in a clean clone through `.ci/run`), on the schematic netlists; no figure comes from the model yet, because the model is not built. That run ended SIGNOFF OPEN, with every failed row listed in `signoff/pending`, in 2421 s of wall time on 8 cores. Limits are the specification's.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest frequency, lowest band | ≤ 3.0 GHz | 1.503 | 0.850 | 2.748 | `osc`, schematic |
| highest frequency, highest band | ≥ 4.5 GHz | 8.309 | 5.514 | 12.51 | `osc`, schematic |
| 3.0 to 4.5 GHz not covered | 0 MHz | 0 | 0 | 0 | `osc`, schematic |
| least band overlap in 3.0 to 4.5 GHz | ≥ 25% | 44.5 | 52.8 | 33.6 | `osc`, schematic |
| supply-induced jitter, 10 mV at 50 MHz (stretch) | ≤ 60 ps | 168 | 174 | 148 | `osc`, schematic, free-running oscillator |
| wrong divide ratios, 0.9 to 5.0 GHz | 0 | 0 | 0 | 0 | `divider`, schematic |
| wrong detector decisions, ≥ 2 ps | 0 | 0 | 0 | 0 | `bbpd`, schematic |
| buffer 20 to 80% edge at 20 fF, 4.5 GHz | ≤ 25 ps | 10.2 | 15.8 | 7.0 | `buffer`, schematic |
| lock from 15 ps, settling run | locked | 1 | 1 | 1 | `loop`, two-run form: behavioural oscillator and divider fitted at the corner, logic in Verilator |
| feedback edges a cycle, run started in lock, 4 ps step and tracking | 1 each | 0 wrong | 0 wrong | 0 wrong | `loop`, two-run form, schematic |
| phase moved toward zero in 10 acquisition cycles after the step (project row) | ≥ 2 ps | 5.75 | 8.19 | 6.10 | `loop`, two-run form, schematic |
| reference spur, forced tracking | ≤ −35 dBc | −86.5 | −81.6 | −83.5 | `loop`, two-run form, schematic, 9 tracking cycles |
| limit-cycle jitter, forced tracking | ≤ 6 ps | 0.20 | 0.37 | 0.13 | `loop`, two-run form, schematic, 9 tracking cycles |
| power at tt, 4.0 GHz | ≤ 32 mW | open | | | corrector not built; the loop's core (oscillator, divider, detector, buffer, kit drivers) is 3.81 mW at tt (`loop`, forced tracking) |
| duty cycle at the corrector output | 50 ±1% | open | open | open | corrector not built |
| random jitter, relock, bandwidths | spec | open | open | open | model not built |

Other figures of the same run, at tt: proportional step 5.0 ppm and integral step 58.3 ppm of frequency at the 4.0 GHz band, integral major carries 0.994 to 1.007 LSB (0.988 to 1.010 over the three corners), oscillator power 3.72 mW at 4.0 GHz, detector offset 0.11 ps and clock-to-output 52 ps at 2 ps of phase error, divider power 8.7 µW (its clock input excluded), buffer power 60 µW at 4.0 GHz.

The loop bench prints its own trim and gains. At the same codes the loop deck ran 6682 ppm faster than the oscillator deck at tt (5999 at ss_hot, 7191 at ff_cold). Its own integral step was 59.2 ppm at tt (122.2 at ss_hot, 26.4 at ff_cold), and the start frequency after the trim was 56.6 ppm fast at tt (measured) and 12.1 ppm fast at ss_hot and 8.4 ppm slow at ff_cold (predicted from the loop deck's step). The acquisition gear is β 40, α 48 at tt, β 19, α 24 at ss_hot and β 63, α 108 at ff_cold, where the proportional array's range stops β at 63, or 136 ppm instead of 200. In the settling run the lock flag rose 324 ns after the start at tt, 316 ns at ss_hot and 388 ns at ff_cold, with the reset quiet count of 64.


### Whole transistor loop

`make lock` runs the whole transistor loop with the logic in Verilator from the trimmed preset codes and a 15 ps phase error, with the lock quiet count written to 32, and ends 32 reference cycles after the lock flag rises. These runs were made outside CI on this revision's development, before the open-loop trim took its present form (they trimmed with two open-loop runs instead of one run at two codes), on the schematic netlists.

| figure | tt | ss_hot |
|---|---|---|
| locked (flag set and every judged edge within ±10 ps, 32 cycles) | 1 | 1 |
| start phase error | −15.9 ps | −16.1 ps |
| lock flag after the start | 252 ns | 272 ns |
| worst judged phase error | 1.76 ps | 3.36 ps |
| reference spur, tracking gear (31 cycles) | −93.3 dBc | −91.8 dBc |
| limit-cycle jitter, tracking gear | 0.61 ps | 0.78 ps |
| core power, tracking gear | 3.81 mW | 2.35 mW |
| CPU time | 5991 s | 5181 s |

ff_cold was not run in this form. Over the judged cycles the phase sits 1.55 ps late on `fb` at tt and 3.1 ps late at ss_hot, where the detector flips because `fbb` leads `fb` by 5.1 and 7.1 ps (see the design notes). The lock transient at tt is in `doc/img/lock_tt.png` (`scripts/plot_lock.py`, from the run's `loop.json`).

![Lock transient at tt](doc/img/lock_tt.png)

## Set-up

On a fresh machine of this project's kind, from the repository root:

```
make lock    # the whole transistor loop at typical from the 15 ps start (over an hour of CPU)
make test    # unit tests, then the whole sign-off run, then the open items
```

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test`. `make lock CORNER=ss_hot` runs another corner.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/coptra.toml` runs every bench at the tt, ss_hot and ff_cold corners and holds each figure to the locked limits. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every analog bench, with the kit's BSIM-CMG models through OSDI |
| Verilator and ngspice's `vlnggen` | the loop logic as a d_cosim library (`scripts/build_cosim.sh`) |
| Python 3.11 with numpy, scipy, numba, matplotlib, pytest, cocotb | benches, measurements and tests |

The kit is read from `$PDK_ROOT/asap7`. `scripts/kitcells.py` writes an ngspice copy of the few kit standard cells that drive the switch gates, outside the repository, at run time.

## Layout

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `ring`, `cap_bank`, `divider`, `bbpd`, `clkbuf`; `dco.sp` and `coptra_analog.sp` are the levels above |
| `rtl/` | loop logic; `rtl/cosim/` holds the d_cosim wrapper |
| `benches/` | the sign-off benches (`osc`, `divider`, `bbpd`, `buffer`, `loop`), the behavioural loop and its bench models |
| `coptra/` | ngspice runner, oscillator runs, the d_cosim library and its deck fragment, and the loop measurements |
| `tables/` | sizing tables from `scripts/sizing_tables.py` (generated, see `doc/sizing_tables.md`) |
| `doc/` | design review, design notes, logic reference, plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |

## Bench CPU time

User CPU time of one run of each bench, ngspice included, on this project's machine (8 cores, 2.0 GHz Xeon). The block benches were timed with `/usr/bin/time python3 benches/NAME.py` at each corner, all twelve at once after the sign-off run, and printed the same figures as that run. The divider bench runs two ngspice processes at a time.

| bench | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| `osc` | 590 s | 485 s | 1028 s | `/usr/bin/time`, this revision |
| `divider` | 1245 s | 1005 s | 1449 s | `/usr/bin/time`, this revision, each divider loaded by a detector |
| `bbpd` | 131 s | 134 s | 133 s | `/usr/bin/time`, this revision |
| `buffer` | 9 s | 9 s | 10 s | `/usr/bin/time`, this revision |
| `loop`, two-run form | 1464 s | 1219 s | 1797 s | the sign-off run of this revision, the bench's own CPU figure (ngspice); 1715, 1486 and 1874 s in runs of the same command that shared the machine with six others |
| whole transistor loop, `make lock` | 5991 s | 5181 s | not run | `benches/loop.py --form whole` with the earlier trim (see above), its own CPU figure (ngspice) |
| behavioural loop | 68 s | | | `python3 benches/behavioural_loop.py`, its own CPU figure |
| sizing tables | 64 s | | | `python3 scripts/sizing_tables.py`, an earlier revision (not rerun) |

The two-run form keeps each corner of the loop bench near the plan's 30 CPU minutes (1797 s at ff_cold in the sign-off run); the whole transistor loop, at well over an hour a corner, is a make target. `signoff/pending` keeps that open. The loop deck runs about three times slower on this machine than the figures first measured for it. The whole `.ci/run` of this revision took 2421 s of wall time, of which the sign-off run took 2403 s.
