# Ring phase noise

The ring's phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate is built from the impulse sensitivity function and from `.noise` at bias points of one cycle, after Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998). `coptra.ringnoise.estimate(band, integ, prop)` runs on the oscillator deck at the active corner, inside the model bench. One node (p0) is measured and stands for all eight, because the pseudo-differential ring is symmetric. Every figure comes from the schematic netlists. The BSIM-CMG cards carry no noise parameters, so the model's default flicker and thermal noise apply.

## Bias points

A settled cycle of the oscillator deck gives the node voltages at 16 evenly spaced phases, with phase zero at the rising crossing of p0. At each phase the devices whose drain is p0 (the main inverter, the cross-coupled inverter and the hold device) are held at the cycle's voltages by DC sources. The loads on p0 are held the same way. The next stages' gates and the divider inverter sit on the node's source, and the capacitor bank at the codes sits on a source of its own, because its plate resistors and switches are noise sources that the node's source would otherwise absorb. An ac analysis at 1 GHz gives the node capacitance from the sum of these currents. `.noise` gives each driver's drain noise and the bank's noise current at 1 kHz, 10 kHz and 1 GHz, each split into a white density and a 1/f coefficient. These decks use the sparse solver, because KLU breaks `.noise`.

## Impulse sensitivity

The impulse sensitivity function comes from 20 charge kicks in one transient. Each kick is a 4 fs triangular current pulse into p0 carrying 2% of q_max = C_node·V_swing. The kicks fall 3 + 1/20 cycles apart, so they step through the cycle. A reference run carries the same source at zero amplitude, so both runs share their breakpoints. The shift left by each kick is the mean offset of all 16 edge trains (eight nodes, both edges) from two cycles after the kick to the next kick, less the same mean before it. It gives Γ = 2π·Δφ·q_max/Δq, where Δφ is the phase shift in cycles, taken positive when the edges advance.

## Combination

Every driver and the bank are independent sources whose density follows the cycle. With eight nodes:

| part | coefficient |
|---|---|
| white, L = a/Δf² | a = 8 · Σ ⟨Γ²·S_w⟩ / (8π² q_max²) |
| flicker, L = b/Δf³ | b = 8 · Σ ⟨Γ·√A_f⟩² / (8π² q_max²) |

S_w is a source's white density (A²/Hz) and A_f its flicker coefficient (density A_f/f). The mean ⟨ ⟩ is taken over the cycle and the sum over the sources. The estimate also reports the bank's share of L at 1 MHz (`bank_share_1mhz_pct`) and of the white part (`bank_white_share_pct`).

Gate noise and the noise of the header device on the starved rail are not counted, so the white part may be optimistic by a dB or two. The bank's density rises above 100 MHz, where the switches' channel noise reaches the node through the capacitors, and it is read at 1 GHz like the drivers'. Weighting it by the harmonics of Γ with its density at 4, 8 and 12 GHz gave 1.5 times as much bank noise at tt, or about 0.03 dB more at 1 MHz.

## Figures

Runs of `estimate` at the 4.0 GHz band of each corner, outside sign-off, schematic netlists, default device noise, made before the bank had its own source in the bias deck:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, integral code | 15, 431 | 4, 346 | 38, 511 |
| L at 1 MHz (dBc/Hz) | −96.6 | −94.4 | −98.7 |
| ring_white (Hz) | 119.4 | 250.7 | 58.4 |
| ring_flicker (Hz²) | 9.77e7 | 1.15e8 | 7.58e7 |
| 1/f³ corner (MHz) | 0.82 | 0.46 | 1.30 |
| Γ_rms, Γ_dc | 0.271, 0.017 | 0.269, 0.022 | 0.273, 0.016 |
| q_max (fC) | 143 | 89 | 227 |
| CPU (s) | 127 | 119 | 108 |

The white part is within 0.6 dB of 7.33·kT/P·(f0/Δf)², the usual bound for inverter rings, at each corner with the oscillator's own measured power (a figure of merit of 164.5 to 166.6 dB). Kicks at a 2 ps step matched the 5 ps step within about 0.02 in Γ, a kick of half the size matched within about 0.03, and six cycles between kicks gave the same Γ as three.

With the plate resistors in the banks, a run at tt at band 15 and integral code 547 (`estimate` outside sign-off, schematic netlists) gave −96.62 dBc/Hz at 1 MHz with the bank's noise counted and −96.67 dBc/Hz on the same revision with the bank on the node's source. ring_white rose from 120.9 to 123.7 Hz and ring_flicker stayed at 9.43e7 Hz². The bank gave 1.3% of L at 1 MHz and 2.3% of the white part. Its density is 5.7e-24 A²/Hz up to 10 MHz, which is 4kT/R of the resistors of the switched-on cells, and 7.4e-24 A²/Hz at 1 GHz. Its flicker part is negligible.
