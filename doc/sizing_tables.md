# Sizing tables

The sizing tables hold the device and inverter figures that the analog blocks are sized from. They are produced by `scripts/sizing_tables.py`, which simulates the ASAP7 BSIM-CMG cards in ngspice at one corner and writes CSV files under `tables/`, named with the corner (for example `switch_tt.csv`). Each file begins with a comment line that names the script, the model card file and the corner, followed by a header row. The committed tables are at tt (0.7 V, 25 C).

Every figure is given per fin. For PMOS devices, voltages and currents are magnitudes, and "off" means the gate is held at the source for both device types. Loads and device nodes carry no wire load, so `cwire` and the layout's own capacitance must be added when a table is used.

## Tables

| file | contents |
|---|---|
| `gm_id_<type>_<flavour>_<corner>.csv` | Drain current, gm, gm/ID, gds and intrinsic gain (gm/gds) against Vgs from 0 to vdd in 10 mV steps, at Vds = vdd/2 and Vds = vdd, for 1 and 4 fins. One file is written for each of nmos and pmos in rvt, lvt and slvt. gm and gds are the model's own small-signal values at each DC point. |
| `switch_<corner>.csv` | One row per device. On-resistance times fins at Vgs = vdd and Vds = 10 mV, on and off current at Vds = vdd, and off capacitance seen at the drain (gate at the source) at Vds of 0, vdd/2 and vdd. The gate capacitance with drain and source tied is given off, on and as the mean over a 0 to vdd swing (charge per volt). Capacitances come from an AC analysis at 1 GHz on 4-fin devices. |
| `inverter_load_<corner>.csv` | rvt inverters with equal n and p fins (1, 2, 4, 8 and 16 fins per device) into 13 load capacitors from 0.5 to 500 fF, log-spaced. It lists the 50% delays for a falling output (tphl) and a rising output (tplh) and the 20-80% output transitions. The input is driven by a preceding inverter of the same size with no other load, and its mean 20-80% transition is listed. |
| `inverter_fo4_<corner>.csv` | Delay and transitions at fanout 4 for the same five sizes. The device under test is driven by a fanout-4 stage and drives an inverter of four times its size, which drives a further stage of sixteen times. |
| `inverter_ratio_<corner>.csv` | Delay and transitions at fanout 4 for 4 NMOS fins and 2 to 8 PMOS fins. |

## Figures at tt

| device | Ion at Vgs = Vds = vdd (µA per fin) | Ron · fin (kΩ) | Coff at Vds = vdd/2 (aF per fin) | Cg, mean over the swing (aF per fin) |
|---|---|---|---|---|
| nmos_rvt | 35.4 | 5.93 | 11.3 | 42.9 |
| pmos_rvt | 31.1 | 8.16 | 11.3 | 45.1 |
| nmos_lvt | 42.8 | 5.33 | 11.3 | 47.2 |
| pmos_lvt | 38.0 | 7.22 | 11.3 | 48.9 |
| nmos_slvt | 48.6 | 5.00 | 11.3 | 51.2 |
| pmos_slvt | 43.8 | 6.62 | 11.3 | 52.9 |

The fanout-4 delay of an rvt inverter with equal fins is 8.71 ps (8.64 ps falling, 8.79 ps rising) at every size. Rise and fall delays at fanout 4 are equal at a p/n fin ratio of 1.36, and the 20-80% transitions at 1.33. With equal fins the rising delay is under 2% longer than the falling one.

## Properties of the model cards

The cards scale exactly with `nfin`, so the 1-fin and 4-fin rows of the device tables agree and the fanout-4 delay does not depend on size. The off capacitance is the gate overlap capacitance alone. It does not change with drain bias or flavour because the cards carry no junction or drain fringe capacitance, so the switch's real off capacitance at a node is set largely by contacts and wiring.

## Regenerating

```
python3 scripts/sizing_tables.py                      # tt, into tables/
python3 scripts/sizing_tables.py --corner ss_hot      # or ff_cold
python3 scripts/sizing_tables.py --out /tmp/tables    # elsewhere
```

The script runs one ngspice process at a time in `build/runs/<corner>/sizing_tables/`, prints the headline figures as `name = value` lines, and exits non-zero if a simulation fails or a measurement finds nothing. A run at one corner takes 1 to 1.5 CPU minutes. Slow loads are simulated with steps of up to 2 ps, so breakpoints every 0.1 ps are placed for 40 ps after each source edge to resolve the 2 ps edge at the inverter input.
