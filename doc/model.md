# Loop model

`coptra/model.py` models the loop one reference cycle at a time. Its core is a single numba function that carries the feedback phase, the filter registers and the lock detector from one reference edge to the next, and every figure of the model (calibration, relock, bandwidth, random jitter and the long noisy run) comes from that core or from the linearised loop built on the same parameters. The parameters of one corner are a `Blocks` record, read from JSON, and the model uses no drawn value.

## Parameters

`Blocks.from_json` fails on a missing, unknown or malformed field, and on tuning points that the fitted curve misses by more than 1%. A `generator` entry, naming the script that wrote the file, is allowed and ignored.

| field | unit | use in the model |
|---|---|---|
| `corner` | | name on the figures |
| `f_ref` | Hz | reference rate |
| `tuning` | [band, integ, prop, Hz] | fitted curve of period against codes |
| `steps` | per ratio | lock codes and the fractional step of one integral and one proportional LSB |
| `divider_delay` | s | ring edge to feedback edge, in a restart of the divider alone |
| `restart_delay` | s | first feedback edge after release |
| `supply_sensitivity` | 1/V | drift before a ratio change |
| `temperature_sensitivity` | 1/K | drift before a ratio change |
| `detector_offset` | s | flip point of the decision |
| `detector_offset_sigma` | s | spread of the flip point over the mismatch seeds; the second case runs at the mean plus three times it |
| `detector_noise` | s rms | Gaussian noise on every decision |
| `metastable_window` | s | half width of the random-decision window: the band about the flip point in which the detector bench's noiseless decisions do not follow the sign of the input, or the band left unresolved at the capture edge if that is wider |
| `ring_f0`, `ring_white`, `ring_flicker` | Hz, Hz, Hz² | ring phase noise |

`scripts/blocks_nominal.py` writes `tests/cases/blocks_nominal.json` for the tests. It takes the recorded tt figures (the end frequencies 1.503 and 8.309 GHz, the 58.3 ppm integral and 5.0 ppm proportional steps at the 4.0 GHz band, the 0.11 ps detector offset and the supply sensitivity of 2.64 /V implied by 168 ps of supply-induced jitter for 10 mV at 50 MHz). Every other value in the file is a stand-in, and the file's `generator` entry lists which.

## Oscillator

The tuning points are fitted as the period against the equivalent code x = 512·band + integ + ρ·(prop − 64), where ρ is the median ratio of the proportional to the integral step. The fit is a cubic in x plus terms in integ and integ·x, which take up the difference between one coarse step and 512 integral LSB. At ratio N, with the measured lock codes (b_N, i_N) and fractional steps L_I and L_P, the period is

T(b, i, p) = T_fit(b, i_N) + (T_N − T_fit(b_N, i_N)) + L_I·T_N·(i − i_N) + L_P·T_N·(p − 64),

where T_N is the period that the tuning points of band b_N nearest i_N give at (i_N, 64), each point taken back to those codes along the measured steps and the results averaged (the points within 80 codes of the one nearest i_N, so that a span measured far from the lock code in an earlier pass is left out). The fitted curve sets the coarse steps, the curve is moved onto the period measured at the ratio's own band, and the measured steps replace its local slope. The cubic misses single points by up to 217 ppm in `tests/cases/blocks_tt.json` (several integral LSB), which the loop cannot take up within the few cycles of a step, so the ring at the lock codes must be the measured one. At a band that no ratio was measured at, the ring still comes from the curve. A fractional drift y of the ring frequency divides every period by 1 + y.

## Divider and detector

The state is the feedback phase u, counted in feedback periods. Over each half reference cycle it advances by T_ref·(1 + y)/(2·N·T) with the codes in force, and a feedback edge is a crossing of an integer. The phase error at reference edge k is the distance to the nearest feedback edge,

e_k = −(u − round(u))·N·T/(1 + y) − j_k,

where j_k is the reference jitter. The detector decides early (+1) when e_k + n_k is below the detector offset and late (−1) otherwise, where n_k is the detector noise. Inside the metastable window about the offset the decision is drawn at random. Every draw comes from one seeded generator.

At a ratio change, and before every acquisition, the ring is held and restarted as the sequencer does it. The divider leaves its reset first, and the retimed `ring_hold` releases the ring at the sixth reference edge after the change. That edge sets u = −1 − restart_delay/(N·T), so that the first feedback edge falls restart_delay after N ring periods. The measured restart delay contains the divider delay, so the ring's own first edge is taken to come restart_delay − divider_delay after the release. When the divider leaves reset while the ring runs (possible only in manual mode), its first feedback edge comes N ring periods after the first ring edge that follows the release, plus divider_delay. `loop_run` is set at the edge after the ring's release, and the filter's first decision is the one made there. In steady state the divider delay only moves the phase at which the ring settles.

The offset spread is used as a second case. The worst mismatch seed is taken 3 σ from the mean offset, on the side away from zero (1.61 ps with the stand-in parameters), and the relock and the long noisy runs are repeated with it.

## Filter and lock detector

`filter_step(state, decision, gains, gear, coarse)` is one falling edge of the filter with loop_run set, on integers, with state (band, accumulator, residue, integ, prop). It follows `loop_filter` bit for bit, including the clamps, the carry of the delta-sigma modulator that stops at code 1023 and the proportional code, which saturates at 0 and 127. When a step takes the accumulator past 1023 + 255/256, the band rises by one and coarse·256 is taken from the accumulator, and past 0 the band falls by one and coarse·256 is added. The step is the running entry's `coarse` in sequencer mode and 512 (the manual register's reset value) by default.

| edge | action |
|---|---|
| rising k | detector decides d_k, lock detector acts on the registered decision d_k−1 |
| falling k | filter steps on the registered d_k−1, then the decision register takes d_k |
| falling k + 1 | code from d_k reaches the ring, 1.5 cycles after the decision |

The lock detector follows `lock_detect`. The feedback edges are counted between falling edges of the reference, and the count of the interval from falling edge k − 3 to k − 2 reaches rising edge k through the Gray synchroniser. Lock is declared after the quiet count of valid decisions with no run of 8 equal ones, and every cycle of that count must also see exactly one feedback edge, so a ring far off frequency never locks. Once locked, the feedback edges of each cycle, less one, are summed. A sum of ±2 clears lock and asserts `lock_lost`, and the sequencer then searches the band of the running ratio again (see below).

## Calibration and code table

`band_search` starts at band 63 with integ 512 and prop 64, settles 8 cycles at each band and counts feedback edges over WINDOW = 1024 cycles. It stops at the first band whose count reaches 1024 and keeps that band or the one before it, whichever count is nearer 1024 (a tie keeps the band that reached it). cal_fail is set when band 63 already counts more than half a coarse step S (the difference of the last two counts) above the target, when band 0 counts more than half a step short, or when the step is not positive.

`measure_coarse` then counts over COARSE_WINDOW = 8192 cycles, after 8 settling cycles each, at three codes of the chosen band b: c0 at integ 0, c1 at integ 1023 and c2 at band b + 1 with integ 0 (band b − 1 when b is 63). Because the period, not the frequency, is close to linear in the switched capacitance, the band step is found from reciprocal counts,

coarse = round(1023·(c0 − c2)·c1 / ((c0 − c1)·c2)),

with c2 − c0 in place of c0 − c2 for band b − 1, clamped to 256 to 1023. A span or step that is not positive sets cal_fail. The same ratio taken on the counts themselves would read high by about (1023 − coarse)·L_I, which is 2.5% (15 LSB) at the typical step and left 6 µs relocks and losses of lock after band steps in the model. One count in 8192 moves coarse by about 2 LSB.

The integral LSB is L = (c0 − c1)/(1023·c_mid) with c_mid = (c0 + c1)/2. The gains of both gears are

β = round(β_target·10⁻⁶·256/(L·PROP_RATIO)), α = round(α_target·4·10⁻⁶/L),

each rounded as floor((2n + d)/2d) on exact integers, with β clamped to 63 and α to 255. The targets are 20 and 6 ppm for β and 300 and 29 (in 1/64 ppm a cycle) for α (see Gain targets), and PROP_RATIO is 22 (in 1/256). The integral start code is the RTL's, 512 ± round(coarse·|C − 1024|/S) clamped to 1 to 1023, where C is the count at the chosen band and coarse the band step measured in the same search, so the start lies within half a band step of mid-code. An earlier form took one band as 512 LSB, as the RTL then did with its reset band step, and started the ring up to (coarse − 512)/(2·coarse) of a band off, about 1900 ppm at the typical step, and the design review found the first search up to 84 LSB off at ff_cold. `calibrate` restarts the ring at the chosen band with the start code, runs the acquisition gear until lock (at most 400 000 cycles, beyond which it reports the ratio as failed), and stores the band, the accumulator's whole part, the gains and coarse. The stored band and integ are also kept as the entry's base, C_base = coarse·band + integ.

`refresh_table` applies the refresh every 256 locked cycles. The running entry takes the live band and accumulator whole part, and delta = coarse_run·band + (accumulator >> 8) − C_base,run. Every other entry e is set to its base shifted by sign(delta)·((|delta|·N_run·RECIP[N_e] + 32768) >> 16), with RECIP[N] = round(65536/N). The shift is added to the base integ, and when the sum leaves 0 to 1023 the band moves by the fewest steps of the entry's own coarse that bring it back, after which band and integ are clamped. Each refresh starts again from the base, so a slow drift seen as many small deltas keeps its N_run/N_e scaling.

A loss of lock is followed by a new search at the running ratio, as in the sequencer. `run_sequenced` stops the core at the loss, takes the band search and the three coarse counts at the drift of that moment, and restarts the ring at the new band with the start code, from the band step just measured, and the new gains. The cycles in between are kept with the loop open and an infinite phase error. They are 5 before the search, every counted band at WINDOW + 9 cycles, 3·(COARSE_WINDOW + 9) for the coarse counts, 60 for the gains and 6 to the release (about 76 000 cycles, or 0.3 ms, in all). The entry keeps its calibrated coarse and base, and the new gains are written at the next lock, which is also refreshed.

## Relock

For each first ratio and each sign of the drift, `hold_at` starts at the first ratio from its table entry and runs 250 000 cycles. The drift y = ±(|S_V|·5 mV + |S_T|·10 K), with S_V and S_T the supply and temperature sensitivities, is ramped in over cycles 31 250 to 156 250 while the refresh runs. The switch then loads the refreshed entry of the second ratio, restarts the ring with the same drift and runs 25 000 cycles from the release without noise, lengthened by any search. The relock time is taken from the switch (six cycles before the release) to the first cycle after which |e| stays within 10 ps to the end of the run, and it is infinite when the last cycle is still outside. `relock_all` returns the worst of the 42 ordered pairs over both signs, and `figures` takes the worse of the two offset cases.

## Noise

| source | single-sideband phase noise | time domain, per reference cycle |
|---|---|---|
| ring | (f_N/f_0)²·(a/Δf² + b/Δf³) | white increment of rms √(a·T_ref)/f_0, and the flicker part as 17 first-order processes, one an octave from 1 kHz |
| reference | 10⁻¹⁴·(10 kHz/Δf) + 10⁻¹⁵·⁵ (−140 dBc/Hz at 10 kHz, a 1/f slope onto the −155 dBc/Hz floor) | white jitter on each edge, with the rms of the phase noise from 10 kHz to f_ref/2 |
| detector | white at the reference rate | Gaussian, `detector_noise` rms |
| integral delta-sigma | first-order shaped quantisation of one LSB | inherent in the filter |

In time units the ring's noise does not depend on the ratio, because its phase noise scales as the square of the frequency. The BSIM-CMG cards carry no noise parameters, so the ring and detector noise that the benches supply comes from the simulator's default flicker and thermal noise.

## Linearised loop

The loop gain from a decision back to the phase error at the detector is

L(z) = K_BB·(T_ref/2)·(z⁻² + z⁻³)/(1 − z⁻¹)·(β·L_P + (α/256)·L_I/(1 − z⁻¹)),

which holds the 1.5-cycle latency and the half cycle that a code change takes to act. K_BB = √(2/π)/σ_t, where σ_t² is the sum of the ring, reference and detector densities shaped by |1/(1 + L)|² from 0 to f_ref/2 (the ring folded as the sampled random walk) plus the square of the limit cycle, taken as the rms of the phase error in a noiseless run of the same gear. `detector_gain` solves this fixed point by bisection on the stable side of the loop. `bandwidths` gives the −3 dB frequency of |L/(1 + L)| for each gear, and the proportional estimate K_BB·β·L_P/2π beside it. `random_jitter` integrates the output phase noise from 10 kHz to 100 MHz in the tracking gear, with the ring and the delta-sigma noise shaped by |1/(1 + L)|² and the reference and detector by |L/(1 + L)|², and returns the worst ratio with its spectrum by source. `simulated_sigma` gives the rms detector input of a noisy run forced into one gear, to compare with σ_t.

## Gain targets

One set of targets serves every corner, because calibration derives the codes of each ratio from the measured integral LSB. The set meets the bandwidth limits (20 MHz in acquisition, 4 MHz in tracking) with about 15% margin and then gives the shortest relock that the margin leaves.

| gear | β target, ppm | α target, 1/64 ppm a cycle |
|---|---|---|
| acquisition | 20 | 300 |
| tracking | 6 | 29 |

ff_cold sets both proportional targets. Its ring and detector are the quietest, so K_BB and the bandwidth for a given step are highest there. While the ring noise dominates σ_t, the bandwidth rises about as the square of the proportional step, because a wider loop removes more of the noise and K_BB rises with it. At 22 and 7 ppm ff_cold already reaches 18.5 and 3.76 MHz.

At ss_hot one proportional LSB is 8.2 to 11.9 ppm, so every tracking β there is 1, and every tracking α is 1 as well. Ratio 18 then reaches 2.72 MHz, and 3.57 MHz with α = 2, so the tracking α target must stay below about 50/64 ppm a cycle. It must also follow the drift ramp of the relock runs (0.13 to 0.19 ppm a cycle), which 29/64 does at every corner, since it rounds to at least 0.35 ppm a cycle. The tracking β target of 6 ppm is 0.52 LSB at ss_hot ratio 18 and rounds up to 1 with little room. `gain_calc` clamps β only from above, so a slightly larger integral LSB at that corner would give β = 0 and no proportional path.

Relock cannot meet 2 µs together with the acquisition bandwidth limit. The first feedback edge after a restart comes restart_delay late, and the bang-bang loop removes phase at about one proportional step a cycle (β·L_P·T_ref, 0.08 ps at 20 ppm), whatever α is. A frequency error w of the refreshed entry adds about w²/2a of phase to remove, where a is the integral step a cycle. After the drift the refreshed entries are 126 to 327 ppm off in the median and up to 863 ppm at ff_cold, which is why ff_cold relocks slowest. Because the bandwidth rises with the same proportional step, a faster relock can come only from a smaller restart error or a smaller table error.

The corner figures below take the blocks of the model bench's tt, ss_hot and ff_cold runs. The relock is also given with restart_delay less one ring period of the second ratio, as a divider that drops one ring period from the restart would give, the rest of the model being unchanged.

| row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| `bw_acquire_mhz` | 13.9 (ratio 18) | 10.3 (ratio 12) | 16.8 (ratio 15) | 20 |
| `bw_track_mhz` | 2.61 (ratio 12) | 2.72 (ratio 18) | 3.18 (ratio 17) | 4 |
| `rj_rms_ps` | 2.46 | 3.17 | 1.06 | 5 |
| `relock_us` | 25.9 | 39.2 | 46.1 | 2 |
| median relock, µs | 20.2 | 24.2 | 20.5 | |
| relock, one ring period less, µs | 9.25 | 12.3 | 35.4 | 2 |
| median of the same, µs | 2.44 | 6.29 | 7.64 | |
| `lock_lost_events`, drift losses, searches | 0 | 0 | 0 | 0 |
| calibration lock, worst ratio, cycles | 28 968 | 10 131 | 33 104 | 400 000 |

With the previous targets (90 and 25 ppm, 320/64 and 29/64 ppm a cycle) the bandwidths were 39.7, 36.5 and 41.5 MHz in acquisition and 14.8, 10.2 and 21.3 MHz in tracking, and the relock 3.87, 4.82 and 7.08 µs, or 1.62, 2.04 and 5.54 µs with one ring period less.

At the chosen targets the worst relock over every pair depends on the restart error as below, with the drift of both signs and without drift, for the mean offset.

| restart error, ps | tt, drift / none, µs | ss_hot, drift / none, µs | ff_cold, drift / none, µs |
|---|---|---|---|
| 0 | 4.58 / 0.03 | 5.74 / 0.03 | 27.7 / 0.03 |
| 25 | 6.39 / 1.42 | 7.54 / 1.69 | 29.4 / 1.42 |
| 50 | 8.50 / 3.59 | 9.82 / 4.54 | 31.3 / 3.87 |
| 100 | 12.6 / 8.33 | 13.9 / 10.1 | 37.1 / 8.30 |

A 2 µs relock at these targets thus needs a restart error within about 25 ps and refreshed entries within about 150 ppm after the drift. One ring period less leaves 1 to 67 ps at tt, 15 to 126 ps at ss_hot and 11 to 122 ps at ff_cold, depending on the ratio.

## Functions

| function | returns |
|---|---|
| `simulate(blocks, ratio, band, integ, gains, phase_error, cycles, noise, seed, quiet, gear, frequency_offset, coarse)` | arrays per cycle: phase_error, detector_input, decision, band, integ, prop, gear, lock, lock_lost, refresh, accumulator |
| `local_step(ratio, f_ref, frequency, integ_lsb, prop_lsb, band, integ, gains, phase_error, cycles, offset)` | noiseless phase error per cycle after a phase step about one operating point, for the loop bench; `integ` may carry a fraction, rounded to the INTEG register's 1/64 LSB, and gains of zero give the frozen twin |
| `Loop(blocks, ratio, seed, noise, start, offset)` and `Loop.advance(band, integ, prop, ring_hold, div_rst, ratio)` | feedback edge times up to the next falling edge, and (early, late) at the next rising edge, for the logic bench |
| `calibrate(blocks, f_ref)` | code table with band, integ, gains, coarse and base per ratio, or cal_fail with the ratio and the reason |
| `measure_coarse(blocks, ratio, band)`, `coarse_from_counts(c0, c1, c2, below)`, `gains_from_coarse(c0, c1)` | the three counts, the band step and the gains |
| `refresh_table(table, ratio, updates)` | the table after refreshes at the running ratio |
| `run_sequenced(blocks, table, ratio, u0, cycles, ...)` | a run with the refresh and the search after a loss of lock |
| `relock(blocks, table, from_ratio, to_ratio, drift)`, `relock_run(blocks, held, to_ratio, drift)` and `relock_all(blocks, table)` | relock time in s |
| `bandwidths(blocks, ratio, gains)` | bandwidth, K_BB, σ_t and limit cycle of each gear |
| `random_jitter(blocks, table)` | rms jitter and phase noise by source |
| `lock_lost_events(blocks, table)` | `lock_lost` events in 250 000 noisy cycles (1 ms) at every ratio from its entry, seed 1, searches included |
| `figures(blocks)` | the rows below |

`Loop` models the ring and the divider around the logic. The ring runs while `ring_hold` is clear and the divider while `div_rst` is clear, and the detector reads the feedback low (late) while either is held. A release of `ring_hold` seen at a falling edge acts at the next rising edge, as through the retiming flop. The logic bench's filter uses the RTL's own band step, so `Loop` has no coarse of its own.

`python3 -m coptra.model BLOCKS.json` prints the table and the rows, and `scripts/plot_noise.py BLOCKS.json` draws the phase noise by source into `doc/img/noise_CORNER.png`. CASE is `mean` or `worst_seed`.

| row | meaning |
|---|---|
| `rj_rms_ps` | random jitter, 10 kHz to 100 MHz, worst ratio |
| `relock_us`, `relock_worst` | worst relock over the 42 pairs, both drift signs and both offset cases, and where it occurred |
| `relock_CASE_us`, `relock_CASE_median_us` | worst and median relock of one offset case |
| `relock_CASE_searches` | searches after a loss of lock in the relock runs |
| `bw_acquire_mhz`, `bw_track_mhz` | −3 dB bandwidth, highest over the ratios |
| `k_bb_GEAR_per_ps`, `sigma_t_GEAR_ps`, `sigma_t_GEAR_simulated_ps` | fixed point of each gear at that ratio, and the simulated rms detector input |
| `lock_lost_events`, `lock_lost_CASE_events` | events in the 1 ms noisy runs, both cases together and each |
| `drift_lock_lost_CASE_events` | losses of lock while the drift was ramped in |

## Figures with the typical stand-in parameters

These come from `python3 -m coptra.model tests/cases/blocks_nominal.json`, so they stand for no corner. The whole set took 29.7 s of user CPU time, the numba compilation included. The measured coarse was 575 to 578 LSB at every ratio, against 577 in the oscillator curve, and calibration locked within 2659 to 42 089 cycles of the restart.

| row | value |
|---|---|
| `rj_rms_ps` | 22.6 (ratio 13, ring 22.6, reference 0.06, detector 0.07, delta-sigma 0.04) |
| `relock_us` | 9.03 (18 to 15, drift +1.82%, mean offset), median 6.72. The worst seed's offset gave 8.62 µs, and without drift every pair took 5.62 to 8.25 µs |
| `bw_acquire_mhz` | 4.62 (ratio 18) |
| `bw_track_mhz` | 0.85 (ratio 12) |
| σ_t acquisition, fixed point and simulated | 2.98 and 3.52 ps |
| σ_t tracking, fixed point and simulated | 8.95 and 10.0 ps |
| `lock_lost_events` | 0 in both cases |
| `drift_lock_lost_CASE_events` | 0 in both cases |

No relock run lost lock or searched again. The stand-in ring noise is 4 to 17 times the white noise measured at the corners, so K_BB is much lower and the gains chosen for the corners leave the tracking bandwidth at 0.85 MHz and the random jitter far above the 5 ps limit. A ring as noisy as the stand-in would need the tracking step raised again.
