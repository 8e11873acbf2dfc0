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

## Measurements

### Tone against the line fit
A reference tone over M periods projects onto a ramp, so a straight line fitted alone reads the tone low by 6/(πM)². The spur measurement fits the line and the tone together. The limit-cycle figure keeps the line fit alone and reads a slow pattern up to about 1.5/P high over P periods of it, which errs on the safe side.
