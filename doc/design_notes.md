# Design notes

Each note gives a failure met while the first cut was built, its cause and its fix. Figures are from the schematic, at the corner named, through `signoff sim signoff/ducaz.toml BENCH --corner CORNER`.

## Bias

**BIAS_OK high during the supply ramp.** With every node at zero, SENSE started low and BIAS_OK followed VDD before any current flowed, a false rise at 0.5 us at fast. The same clamp would have pulsed BIAS_OK at every release from power-down. SENSE is now held high in power-down, a series NMOS (MKICKEN) opens the kick path, a 96 fF cap_cmim ties SENSE to VDD, and the long pull-up device sits on the VDD side so that SENSE carries little capacitance.

**Kick overshoot.** A 1u/1u kick device gave a 6.5 times current overshoot at wake-up. A 0.5u/8u device brings it to 2.6 times, settled within 10% after about 1 us (`bias_op`, tt).

**Reference current outside the start-up window.** At 1.00 uA a unit at tt, the fast corner gave 1.38 uA and mismatch samples crossed the 40% window of the start-up row. The unit is set to 0.935 uA at tt, and the core NMOS pair is 4 um long, which cuts the current sigma from 4.5% to 2.3%.

**Fold sinks out of saturation at fast.** At the VBN unit density the fold sinks needed 0.30 to 0.34 V at fast (105 C, 38% more current), which left no room for the main output at 0.6 V. The sinks now run from an internal diode at a quarter of that density, so VBN feeds only devices inside the bias.

**Fold nodes rising at fast.** A single-diode VCN pushed the fold nodes to 0.5 V at fast. VCN now comes from a cascode replica over a triode device, so the fold voltage tracks the sink's saturation voltage over the corners.

## Amplifiers

**Null alpha did not follow the aux width.** The aux pair runs in weak inversion, where gm follows current rather than width. Alpha is set by the aux tail current instead (0.3 uA, a w=2u l=12.5u source).

**Low main mirror pole.** Mirror loads of 26u/8u put the mirror pole near 2.6 MHz and held the unity-gain frequency at 4.5 MHz. Loads of 13u/4u raise it to 5.7 MHz with 2.5 pF to ground (`ota_main`, tt), at about 0.2 mV more raw offset.

## Output stage and phase driver

**VDDD detector current.** A PMOS with its gate on VDDD stays on against a 3.0 to 3.6 V source, and a single device would need about 1500 um of length for 10 nA. Two diodes in series gave 2 nA at fast, but NOVDDD reached only 0.75 V in 50 us at slow. One diode and the gated PMOS, both 0.3u/50u, give 14 to 20 nA at fast and reach 1.9 V within 5 us at slow.

**Interlock tie.** With both latches forced on, the symmetric cross-coupled NOR pair rang in lockstep, the operating point failed silently and the forced state was lost. The phi1 request now also blocks PHI2, so phi1 wins a tie and the operating point converges.

**Non-overlap.** With no gap between the inputs, line feedback alone gave 0.9 ns of non-overlap, and less between the PHI and PHIB lines. A third NOR input with a delayed release raises it to 4.7 to 6.6 ns (`phase_driver`, slow to fast).

**READY high through a VDD dropout.** In the recorded dropout run at fast, READY stayed at VDDD while VDD was lost. BIAS_OK_L was made by an inverter on VDD followed by one on VDDD, so with VDD gone the first stage's output sat low and BIAS_OK_L read high. Both stages of the BIAS_OK shift now run on VDDD, so the loss of VDD reads as a loss of BIAS_OK and clears the sequencer.

**Early feedback.** PHI1_FB taken from PHI1B fell 0.5 ns before PHI1 crossed half supply. It is taken from PHI1 itself.

## Sequencer

**Ports reordered.** read_slang moved RST to the second port of the synthesised module. The Makefile reads the RTL with `read_verilog -sv`.

**SPICE writer.** Yosys' write_spice orders a cell's pins as its Liberty does and writes no supplies, so the gate netlist is written from the Verilog netlist in the kit's SPICE pin order, with checks for ports, pins and constants.

**Duplicated clear gate.** abc built one clear gate for every flop. `opt_merge` after abc merges them.

**Flops lose state at reltol 1e-3.** In a toggle test the kit flops toggled on the falling edge and at reset release. Every bench that carries the sequencer runs at reltol 1e-4 or tighter.

**Forced flops in the RTL bench.** An edge-triggered reset keeps forced flop values until the next edge, so the power-up case could not show the hazard. The outputs are gated with the clear level itself, and the bench keeps BIAS_OK low across clock edges in that case.

## Benches

**Timestep too small at clock edges.** The macro benches stopped with "timestep too small" a few tens of picoseconds into a clock or PD edge, at a place that moved with any change of options. Tighter tolerances, gmin, rshunt, trap or Euler integration, smoothed edges and rail decoupling did not cure it, and `cshunt` did. The macro benches therefore run with a small capacitance on every node (see the bench options).

**Noise bench input.** ngspice's .noise needs an AC magnitude on its input source, which the stability bench must not have. The noise bench sets it with `alter` before each run.

**ngspice measures.** A `.meas` with `when` cannot take another measure as its threshold, a `.meas ... param` fails once a `.control` section calls `run`, and every analysis hides the vectors of the one before. The benches keep such results in `.control` variables.

**Step collapse in mismatch samples and at slow.** With 5 fF on every node, three of ten typical-corner offset samples still failed, two at the power-down operating point and one at a clock edge. With 10 fF and 1 TOhm on every node the failures became rare but did not vanish, and where they land moves with any change of the circuit. In the last CI run one of thirty offset samples (fast, sample 7) and the typical 13 kHz tone run stopped, so those rows stay open. Note that the 10 fF also lands on the null output node, so the macro benches see about 18 fF there against the 8.2 fF of the schematic, which makes their residual offset pessimistic.

## Block figures

These come from the block benches through `signoff sim signoff/ducaz.toml BENCH --corner CORNER`, on the schematic.

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Null output node capacitance, target at most 10 fF (fF) | ota_null | 8.21 | 8.59 | 7.85 |
| Null primary gm (uS), alpha | ota_null | 33.0, 9.95 | 31.3, 10.0 | 36.0, 9.90 |
| Null DC gain, worst over VAZ +-100 mV (dB) | ota_null | 86.8 | 87.4 | 86.9 |
| Main primary gm (uS), alpha | ota_main | 94.4, 10.06 | 89.3, 10.06 | 102.7, 10.06 |
| Main gain at 0.75 V out (dB) | ota_main | 81.3 | 82.0 | 80.2 |
| Main unity-gain frequency, 2.5 pF to ground (MHz) | ota_main | 5.73 | 5.43 | 6.19 |
| Output stage quiescent current (uA) | output_stage | 41.1 | 41.1 | 41.2 |
| Bias current (uA), VAZ (V) | bias_op | 7.98, 1.117 | 6.08, 1.120 | 10.78, 1.149 |
| Phase driver worst line delay (ns), non-overlap (ns) | phase_driver | 10.7, 5.5 | 11.7, 4.7 | 11.1, 6.6 |
| Switch pedestal on 0.9 pF at 1.1 V (uV) | switch | -94 | | |

The raw offset sigma from a ten-sample fixed-seed mismatch run at tt is 1.37 mV for the main OTA and 1.17 mV for the null OTA (thirty samples: 1.01 mV and 0.91 mV).

## Simulation time

The whole macro with the sequencer as transistors costs 8.6 s of CPU per clock period in the supply bench and 15 s in the transfer bench at the typical corner (ngspice's own analysis time in the CI run), against the 3 s budgeted. The whole sign-off spent 2149 to 2538 s in its specification check on 8 cores, and a CI run took 36 to 44 minutes in all (2158 s for the last one), over the 30 minutes aimed at. The thirty offset samples take about half of it. Running the sequencer through d_cosim in the offset bench is the planned remedy.

## Recorded cases

These runs hold cases that no row holds. `make records` runs them, and their results are kept here, failures too.

| Case | Run | Result |
|---|---|---|
| VDDD at 0 V, VDD ramped, latch states forced both ways | `phase_driver_novddd`, slow and fast, block bench | every shifter settles to the power-down state, PHI1 and PHI2 never both high, worst I(VDD) 0.83 nA at slow and 2.7 nA at fast |
| VDD 20 us dropout while awake, READY must stay low until OUT settles | `vdd_dropout`, fast, macro, before the BIAS_OK fix | failed: READY stayed at VDDD (1.32 V at 64 us) through the dropout; fixed in the phase driver, see above |
| VDD 20 us dropout, after the BIAS_OK fix | `vdd_dropout`, slow and fast | not finished in this session |
| VDD 100 us after VDDD | `late_vdd`, slow and fast | not finished in this session |
| Hold capacitors forced to 0 V and to VDD at power-up | `wake_forced`, slow, ten mismatch samples | not run yet; the offset row's worst slow sample is sample 9 (21.1 uV) |
| Every block bench at the crossings of the supply, temperature and passive ranges | `make crossings`, ten block and held-phase loop benches, five crossings, no mismatch | every block works at every crossing, see below |

### Range crossings

`make crossings` runs the block benches (`startup`, `bias_op`, `phase_driver`, `ota_main`, `ota_null`, `output_stage`, `switch`, `sequencer_gates`) and the held-phase loop benches (`stability`, `transfer_static`) once at each corner below, on the schematic with no mismatch. The three corners of the specification come from `signoff/ducaz.toml`, and the five crossings from `benches/records/crossings.toml`, which holds no rows and is not run in CI. VDDD follows the transistor corner (1.08 V with ss, 1.32 V with ff). The whole table is left in `build/signoff/crossings/table.md`.

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 | -40 | wcs |
| ss_hot | ss | 3.0 | 105 | wcs |
| ff_hot_low | ff | 3.0 | 105 | bcs |
| ss_passives_bcs | ss | 3.0 | -40 | res and cap bcs, hbt wcs |
| ff_passives_wcs | ff | 3.6 | 105 | res and cap wcs, hbt bcs |

No block stopped working. The figures that moved furthest from the span of tt, slow and fast are these (schematic).

| Figure | Bench | tt, slow, fast | Worst crossing |
|---|---|---|---|
| Unit bias current, start-up window 0.6 to 1.4 uA (uA) | startup | 0.935, 0.702, 1.284 | 0.718 (ss_cold_high) |
| Bias start-up time (us) | startup | 1.01, 1.15, 0.91 | 1.18 (ss_hot) |
| Phase driver worst line delay (ns) | phase_driver | 10.7, 11.7, 11.1 | 16.4 (ss_hot) |
| Phase driver non-overlap with no input gap (ns) | phase_driver | 5.46, 4.73, 6.63 | 3.98 (ss_cold_high) |
| Main OTA lowest output (V), against the output stage input at 2.5 V out | ota_main, output_stage | 0.500, 0.442, 0.588 against 0.758, 0.840, 0.662 | 0.585 against 0.661 (ff_hot_low) |
| Main OTA highest output (V) | ota_main | 2.52, 2.47, 2.61 | 2.21 (ff_hot_low) |
| Main OTA raw offset (mV) | ota_main | -0.084, -0.062, -0.121 | -0.148 (ff_passives_wcs) |
| Loop phase margin, phase 2 held (deg) | stability | 58.0, 58.9, 56.3 | 55.1 (ss_passives_bcs) |
| Loop unity-gain frequency, phase 1 held (kHz) | stability | 508, 437, 612 | 659 (ss_passives_bcs), 396 (ss_hot) |
| Held-phase transfer error, phase 1, not auto-zeroed (mV) | transfer_static | 1.76, 1.22, 2.64 | 3.28 (ff_passives_wcs) |

The held-phase transfer error is about 21 times the main amplifier's raw offset, which the clocked loop cancels, so it is not a transfer figure. Note that `output_stage` feeds the stage from its own 1 uA reference, and its swing test runs at a fixed 3.0 V, so those parts do not move with the crossing. `sequencer_gates` has no VDD, so ss_cold_high repeats slow and ff_hot_low repeats fast there.
