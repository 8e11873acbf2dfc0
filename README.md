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

The duty-cycle corrector, the sequencer with its band search and code table, and the loop model are not built yet. `signoff/pending` lists every part and row that is still open.

## Results

RESULTS_TABLE

## Set-up

On a fresh machine of this project's kind, from the repository root:

```
make lock    # the transistor loop at typical, with its figures
make test    # unit tests, then the whole sign-off run, then the open items
```

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test`.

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
| `coptra/` | ngspice runner, oscillator runs and the loop measurements |
| `tables/` | sizing tables from `scripts/sizing_tables.py` (generated, see `doc/sizing_tables.md`) |
| `doc/` | design review, design notes, logic reference, plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |

## Bench CPU time

BENCH_TABLE
