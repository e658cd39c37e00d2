# Design notes

Each note gives a failure met while the macro was built and its corners closed, its cause and its fix. Figures are from the schematic, at the corner named, through `signoff sim signoff/ducaz.toml BENCH --corner CORNER`.

## Bias

**BIAS_OK high during the supply ramp.** With every node at zero, SENSE started low and BIAS_OK followed VDD before any current flowed, a false rise at 0.5 us at fast. The same clamp would have pulsed BIAS_OK at every release from power-down. SENSE is now held high in power-down, a series NMOS (MKICKEN) opens the kick path, a 96 fF cap_cmim ties SENSE to VDD, and the long pull-up device sits on the VDD side so that SENSE carries little capacitance.

**Kick overshoot.** A 1u/1u kick device gave a 6.5 times current overshoot at wake-up. A 0.5u/8u device brings it to 2.6 times, settled within 10% after about 1 us (`bias_op`, tt).

**Reference current outside the start-up window.** At 1.00 uA a unit at tt, the fast corner gave 1.38 uA and mismatch samples crossed the 40% window of the start-up row. The unit is set to 0.935 uA at tt, and the core NMOS pair is 4 um long, which cuts the current sigma from 4.5% to 2.3%.

**Fold sinks out of saturation at fast.** At the VBN unit density the fold sinks needed 0.30 to 0.34 V at fast (105 C, 38% more current), which left no room for the main output at 0.6 V. The sinks now run from an internal diode at a quarter of that density, so VBN feeds only devices inside the bias.

**Fold nodes rising at fast.** A single-diode VCN pushed the fold nodes to 0.5 V at fast. VCN now comes from a cascode replica over a triode device, so the fold voltage tracks the sink's saturation voltage over the corners.

## Amplifiers

**Null alpha did not follow the aux width.** The aux pair runs in weak inversion, where gm follows current rather than width. Alpha is set by the aux tail current instead (0.3 uA, a w=2u l=12.5u source).

**Low main mirror pole.** Mirror loads of 26u/8u put the mirror pole near 2.6 MHz and held the unity-gain frequency at 4.5 MHz. Loads of 13u/4u raise it to 5.7 MHz with 2.5 pF to ground (`ota_main`, tt), at about 0.2 mV more raw offset.

**Transfer error from a settling tail.** The transfer row missed at slow (7.66 mV at OUT = 0.3 V) and read 3.07 mV at tt, and no DC term explained it: a held-phase DC deck (`transfer_static`) left at most 2.7 mV, most of it the main offset that auto-zeroing removes. The error was the tail of each input step. At slow the gain-20 loop crossed over at 257 kHz, so its input error peaked at -56 mV during the ramp and was still large when phi2 opened. The null amplifier put it onto Cm1, and with alpha_m = 10 the nested loop returned only about two thirds of it each period. The Miller capacitor is now 30 um square (about 1.35 pF) with RZ doubled to keep the zero, which moves the crossover to 422 kHz at slow, and the main aux tail and pair are doubled, which sets alpha_m to 5. The whole-macro transfer bench then reads 0.24 mV at slow and 1.18 mV at fast (`transfer`, schematic). This departs from alpha_m = 10 of the plan. The injection term on Cm doubles with it, while the null output's charge-sharing term halves, and the nominal residual fell from 7.4 to 3.0 uV in a clocked loop deck at tt.

**Phase-2 overshoot.** With phi2 held, the null path adds a second integrator, so a 1 mV input step overshoots by about 17% although the phase margin at crossover is 65 degrees (`stability`, Tian's method, before the alpha_m change). Larger hold capacitors would cut it at the cost of the wake-up time. No row bounds it, and in clocked operation Cm1 is driven only half the time, so the held-phase figure is pessimistic.

## Output stage and phase driver

**VDDD detector current.** A PMOS with its gate on VDDD stays on against a 3.0 to 3.6 V source, and a single device would need about 1500 um of length for 10 nA. Two diodes in series gave 2 nA at fast, but NOVDDD reached only 0.75 V in 50 us at slow. One diode and the gated PMOS, both 0.3u/50u, give 14 to 20 nA at fast and reach 1.9 V within 5 us at slow.

**Interlock tie.** With both latches forced on, the symmetric cross-coupled NOR pair rang in lockstep, the operating point failed silently and the forced state was lost. The phi1 request now also blocks PHI2, so phi1 wins a tie and the operating point converges.

**Non-overlap.** With no gap between the inputs, line feedback alone gave 0.9 ns of non-overlap, and less between the PHI and PHIB lines. A third NOR input with a delayed release raises it to 4.7 to 6.6 ns (`phase_driver`, slow to fast).

**READY high through a VDD dropout.** In the recorded dropout run at fast, READY stayed at VDDD while VDD was lost. BIAS_OK_L was made by an inverter on VDD followed by one on VDDD, so with VDD gone the first stage's output sat low and BIAS_OK_L read high. Both stages of the BIAS_OK shift now run on VDDD, so the loss of VDD reads as a loss of BIAS_OK and clears the sequencer.

**Early feedback.** PHI1_FB taken from PHI1B fell 0.5 ns before PHI1 crossed half supply. It is taken from PHI1 itself.

**Null output rails in reset.** In reset S3 and S5 were both open, so the null output sat at VDD until the first phi1 and then dumped about 8 fF times 2.2 V onto Cn1. The sequencer now holds phi1 through the reset period as well, so S3 ties the null output to Cn1, which S8 and S4 hold at VAZ. The wake bench prints the largest distance of the null output from VAZ from 2 us after release to the end of the first phases: 141.7 mV at tt and 178.7 mV at fast, set by the first phases rather than by reset (`wake`, schematic, before the trtol change).

## Core layout

**Hold paths on single cuts.** Every hold node and the capacitors' shared bottom plate hung on single via cuts: one Via4 tied the 24 pF plate to VSS, and each capacitor landing was one Via4 and one TopVia1. Every hold-path stack now has two cuts or more, the landings rise on Metal5 with cut arrays in their pads, and the plate is tied to VSS along its edge. The cuts of each hold net were counted in the GDS with `layout/holdnets.py`, which groups cuts closer than 0.5 um into one stack.

| Hold net | Via1 | Via2 | Via3 | Via4 | TopVia1 | Stacks of one cut, before | After |
|---|---|---|---|---|---|---|---|
| CM1 | 20 | 8 | 6 | 10 | 4 | 25 | 10 |
| CM2 | 17 | 8 | 6 | 10 | 4 | 21 | 5 |
| CN1 | 20 | 8 | 6 | 10 | 4 | 23 | 10 |
| CN2 | 17 | 8 | 6 | 10 | 4 | 19 | 5 |

The plate's tie now has 313 Via4 cuts within 2 um of the array, against one before. Each stack of one cut that is left is the Via1 of one source or drain stripe of a switch or of its dummy, 0.3 or 0.6 um wide, which has no room for a second cut. Those stripes are joined on both Metal1 and Metal2 to a neighbouring stripe 0.78 to 0.97 um away that has a cut of its own, so one open cut leaves no hold path open, though it can drop a dummy's stripe.

**Landings over the phase lines.** The four landings rose on Metal4 straight over the ten Metal3 phase lines, so CM2 saw phase lines that drive no switch on it. The landings now rise on Metal5 over a VSS sheet on Metal3 that fills the band under them and crosses the same straps for all four. VSS lines on Metal5 run between and beside the Cm and Cn hold lines, tied to the sheet at both ends. The null aux pair is now two units a side in common centroid, and the main fold sinks are ABBA over BAAB.

The coupling of each hold net, in aF, from `signoff extract signoff/ducaz_core.toml ducaz_core` read by `layout/holdnets.py`, before (commit 19b75b2) and after the repair:

| Net | CM1 before | CM1 after | CM2 before | CM2 after | CN1 before | CN1 after | CN2 before | CN2 after |
|---|---|---|---|---|---|---|---|---|
| PHI1 | 105 | 45 | 80 | 32 | 502 | 423 | 94 | 6 |
| PHI1B | 78 | 34 | 66 | 27 | 802 | 724 | 83 | 8 |
| PHI2 | 465 | 438 | 63 | 24 | 63 | 4 | 81 | 0 |
| PHI2B | 778 | 716 | 54 | 4 | 61 | 7 | 68 | 0 |
| PHI1R | 57 | 0 | 53 | 3 | 58 | 6 | 500 | 422 |
| PHI1RB | 57 | 0 | 53 | 3 | 51 | 2 | 803 | 723 |
| PHI2R | 45 | 0 | 520 | 423 | 47 | 0 | 82 | 16 |
| PHI2RB | 45 | 0 | 817 | 725 | 46 | 0 | 78 | 18 |
| RST | 513 | 425 | 161 | 97 | 498 | 416 | 160 | 95 |
| RSTB | 825 | 724 | 212 | 144 | 800 | 723 | 204 | 143 |
| INP | 192 | 102 | 774 | 334 | 486 | 182 | 99 | 41 |
| INN | 172 | 82 | 189 | 150 | 165 | 146 | 570 | 320 |
| VAZ | 164 | 163 | 876 | 771 | 95 | 89 | 754 | 711 |
| CM1 | | | 13335 | 13249 | 7644 | 502 | 109 | 87 |
| CM2 | 13335 | 13249 | | | 4632 | 103 | 5401 | 497 |
| CN1 | 7644 | 502 | 4632 | 103 | | | 21245 | 13030 |
| CN2 | 109 | 87 | 5401 | 497 | 21245 | 13030 | | |

What each hold net still sees of a phase net is now the gate overlap of the switches on it (S3 for CN1, S4 for CN2, S5 for CM1, S6 for CM2, S7 and S8 for RST). The coupling of CM2 and CN2 to VAZ is the source and drain of S6 and S4 themselves, which join them to VAZ. The pair coupling of 13 fF within the Cm and the Cn pair is the two top plates' edges side by side, the same for both pairs, and the coupling across the pairs fell from 4.6 to 7.6 fF to at most 0.5 fF. INP still sees CM2 three times more than CM1 (0.33 against 0.10 fF), down from 0.77 against 0.19 fF. DRC and LVS of the core pass (`signoff run signoff/ducaz_core.toml --only drc,lvs,pex`).

**Fold sinks far from a substrate tie.** The null's four sink rows of L = 12 um units stand 41 um tall inside one ptap ring, so the middle of its second row, two 6.6 by 0.8 um parts of N+ active, lay just over 20 um from the ring on three sides (LU.b). The kit's deck in the sign-off passed it, because it flags only an N+ active shape that no grown tie touches anywhere. A thick-oxide ptap now runs up the 1.2 um gap between the two middle sink columns of each amplifier, with its Metal1 joined to the ring at the top. On the GDS of commit 32b16f4, N+ active in PWell less the ptap grown 20 um (40 steps of 0.5 um, as the kit's deck grows it) leaves nothing, against those two parts on the GDS of commit 67e0242; the same test of P+ active in NWell against the ntap leaves nothing on either. The test is a KLayout script run outside the project.

## Gain network

**Ratio error set by R1 and R3.** With R1 and R3 at 4 units each against 20 units for R2 and R4, R1 and R3 carried 83% of the ratio error's variance, and one network draw missed the stretch offset row at every corner, because the seeds repeat there. R1 and R3 are now five parallel strings of five units, 25 units each, at the unit of R2 and R4 (rppd, w 4 um, l 154 um, about 9.9 kOhm at tt).

The kit's rppd mismatch library gives a sheet sigma of 1.5% um and width and length sigmas of 0.01 um, which is 0.064% a unit. The offset at the pins is (V(REF) - V(SENSN)) / 21 times (dR1/R1 - dR2/R2 + dR4/R4 - dR3/R3), so at SENSN = 0 each resistor of N units adds 0.5 V / 21 times 0.064% over the root of N to the sigma. The variances split as follows.

| Arrangement | R1 and R3 share | R2 and R4 share | Sigma at SENSN = 0 |
|---|---|---|---|
| R1, R3 of 4 units, R2, R4 of 20 | 83% | 17% | 11.8 uV |
| R1, R3 of 25 units, R2, R4 of 20 | 44% | 56% | 6.5 uV |

The drawn network's own row (`network_offset`, extracted C only, ten fixed-seed samples at each corner, `signoff run signoff/ducaz_gain_network.toml`) reads at most 12.6 uV (sample 6), and the root mean square of the ten samples is 6.5 uV, as computed. The figures repeat within 0.01 uV over the corners, because the network draws first when it runs alone and rppd matching barely moves with the corner.

**Wiring in series with R1 and R3.** The extraction is C only, so the network's wiring resistance is matched by drawing. Each ohm in series with R1 or R3 alone moves the offset by about 2.4 uV at SENSN = 0. The layout is its own image under a half turn about the array's centre, which maps R1 onto R3, R2 onto R4, SENSN onto SENSP, INN onto INP and OUT onto REF, so every feed has an exact copy on its partner. The counts below are read off the GDS with the kit's figures from its technology LEF (Metal1 0.135 Ohm a square, Metal2 and Metal3 0.103, Via1 and Via2 20 Ohm a cut, contacts 22 Ohm).

| Feed | Metal3 riser | Via2 cuts | Metal2 bus, squares weighted by current | Via1 cuts a head | Series resistance |
|---|---|---|---|---|---|
| SENSP into R3 | 22.8 squares | 9 | 2.5 | 30 | about 5.0 Ohm |
| SENSN into R1 | 22.8 squares | 9 | 2.5 | 30 | about 5.0 Ohm |
| OUT into R2, REF into R4 | 25.5 squares each | 9 each | none, one head | 30 each | about 5.6 Ohm each |

The differences are zero squares and zero cuts, so the feeds give no offset. The common 5 Ohm adds 0.05% to R1 and R3 alike, which shows as gain error, not offset. INN and INP leave from the dead ends of their junction buses, past the last string, so no string current flows in them or in their riser. Each unit head lands on 11 contacts and 30 Via1 cuts, the same for every unit, and the links of R1 and R3 are all ten columns long. The links of R2 differ in length among themselves, and R4 has the image of each.

**Array.** The units stand in one row of 94 columns at a 5 um pitch: R1 and R3 interleaved in the middle 50, R2 and R4 in ABBA pairs around them, and two dummies at each end, with a row of short dummy bars above and below. Magic writes rppd without the EXTBlock layer, so `layout/extblock.py` adds it over each rppd unit to give the GDS that is signed off. DRC first failed on four Metal1 notches of 0.1 um at the corners of the substrate ring, where each side's Metal1 was drawn 0.05 um inside its tap. The ring's Metal1 now covers each side in full.

**Loop with the drawn network.** The drawn network replaces the estimated 20 fF on INP and INN and 30 fF on OUT in the macro. At tt the worst phase margin over OUT at 0.3, 1.5 and 2.5 V falls from 76.5 to 73.4 deg in phase 1 and from 57.4 to 54.2 deg in phase 2 (`stability`, tt, extracted core and network, against the same bench with the schematic network and the estimated loads). The same deck with the schematic network and no estimated loads reads 76.9 deg in phase 1 at OUT = 0.3 V against 74.6 deg with the drawn one, so the drawn network carries more capacitance than was estimated.


## Sequencer

**Ports reordered.** read_slang moved RST to the second port of the synthesised module. The Makefile reads the RTL with `read_verilog -sv`.

**SPICE writer.** Yosys' write_spice orders a cell's pins as its Liberty does and writes no supplies, so the gate netlist is written from the Verilog netlist in the kit's SPICE pin order, with checks for ports, pins and constants.

**Duplicated clear gate.** abc built one clear gate for every flop. `opt_merge` after abc merges them.

**Flops lose state at reltol 1e-3.** In a toggle test the kit flops toggled on the falling edge and at reset release. Every bench that carries the sequencer runs at reltol 1e-4 or tighter.

**Forced flops in the RTL bench.** An edge-triggered reset keeps forced flop values until the next edge, so the power-up case could not show the hazard. The outputs are gated with the clear level itself, and the bench keeps BIAS_OK low across clock edges in that case.

**Sequencer in d_cosim.** The offset, supply_step, psrr and transfer benches run the synthesised gate netlist in Icarus through d_cosim, and the wake, supply and recorded benches keep it as transistors. Any XSPICE device makes ngspice lower trtol to 1, which made the offset bench 1.6 times slower than at ngspice's default of 7, and every macro bench now runs at 1 for the reason below. The wrapper's input bridges see a crossing only at the next analog time point, so its input timing depends on the step (about 3 ns on the gate bench's slow feedback). A compiled design runs once per ngspice process, and the wrapper's drive resistors and delay are typical values that do not follow the corner. The two variants agree in cycles on the gate bench (`sequencer_gates` and `sequencer_cosim`, tt, schematic, READY at 48.002 and 48.0016 us).

**Mismatch draws in netlist order.** ngspice draws the mismatch values as it expands the instances, so with the sequencer first its 26 cells shifted every analog draw between the two variants. The sequencer is now the last instance of `ducaz`. On the main primary-pair device `xmain.xminpa` both variants then give delvto = 891.666 uV for seed 1 and -684.297 uV for seed 2, while with the sequencer first the transistor variant gave -858.0 and -347.5 uV (`mismatch_cosim`, `mismatch_gates`, tt, schematic, `--schematic --samples 2`).

## Benches

**Timestep too small at clock edges (first cut).** The macro benches stopped with "timestep too small" a few tens of picoseconds into a clock or PD edge, at a place that moved with any change of options. Tighter tolerances, gmin, rshunt, trap or Euler integration, smoothed edges and rail decoupling did not cure it, and `cshunt` did, so the first cut ran with a small capacitance on every node. That is replaced by the mends below.

**Noise bench input.** ngspice's .noise needs an AC magnitude on its input source, which the stability bench must not have. The noise bench sets it with `alter` before each run.

**ngspice measures.** A `.meas` with `when` cannot take another measure as its threshold, a `.meas ... param` fails once a `.control` section calls `run`, and every analysis hides the vectors of the one before. The benches keep such results in `.control` variables.

**Step collapse in mismatch samples and at slow (first cut).** With 5 fF on every node, three of ten typical-corner offset samples still failed, two at the power-down operating point and one at a clock edge. With 10 fF and 1 TOhm on every node the failures became rare but did not vanish, and where they land moves with any change of the circuit. In the last CI run one of thirty offset samples (fast, sample 7) and the typical 13 kHz tone run stopped, so those rows stayed open. Note that the 10 fF also landed on the null output node, so the macro benches saw about 18 fF there against the 8.2 fF of the schematic. The shunt is gone, see below.

**Power-down operating point.** With the node shunt removed, the power-down operating point failed with NaN on every node. In power-down OUT, INN and INP are held only weakly, and Newton's first guess drove the rppd strings far outside their model's range (the models warn of voltages above vmax). Nodesets of the power-down state fixed it at the three corners but not on every mismatch sample (`offset`, tt, sample 8). The fixture now ramps both supplies from zero over the first microsecond, so the operating point is solved with every supply at zero, and the macro reaches its power-down state in the transient before PD is released.

**Step collapse without the node shunt.** The first cut put 10 fF and 1 TOhm on every node (cshunt, rshunt). That doubled the null output node and still let 2 of 48 runs stop. With the shunt removed, runs stopped with "timestep too small" at three kinds of place. ngspice names the first node of its list that failed to converge, which was vdd or vddd every time, so the name does not locate the cause. Saving every node up to the stop located them.

| Where | Run that showed it | Cause | Mend |
|---|---|---|---|
| Kit flop edges, at every clock edge and at the clear's release | `sequencer_gates` at tt, slow and fast; `wake` and `supply` | The kit cells' own node capacitance. The cells extracted from their layout (`parasitics = "c"`) stalled too, and so did 10 fF on every inner node of the cells alone. | 10 fF on every node of the logic, the cells' inner nodes and the logic's nets and ports, in a copy of the gate netlist that only the transistor-sequencer benches include (`rtl/logic_shunt.py`). It passes `sequencer_gates` at all three corners. |
| BIAS_OK comparator, 250 to 350 ns after release | `wake` at tt and slow, `supply` at tt and slow | Long steps accepted up to the comparator's fast edge, after which Newton fails from the accepted point at any step. trtol of 1 or 3 passes the same deck, while reltol 1e-5, trapezoidal integration and a larger or smaller gmin do not. | Tighter truncation error control, see the last row. |
| Phase driver's four-high PMOS stack at a clock edge | `offset`, fast, sample 3, at 106.006 us | As above, at the stack's inner nodes. 0.5 fF on each inner node, or trtol 3, passes. | As above. |
| A level shifter of the phase driver regenerating, and a clock edge at the kit flops | `supply_step` and `wake` at fast, with trtol 3 and the logic shunt in place | As above. trtol 1, or a 10 ns step limit, passes both decks, and gmin 1e-10 does not. | trtol 1 in the fixture and in the core's bench, the value that ngspice takes itself once a d_cosim device is present. |

The sequencer gate bench also needs the 100 pF VDDD decoupling of the macro fixture. Without it the fast corner stalls with the logic shunt in place.

**Transient run twice.** A deck with a `.meas` line and a `.control` section that calls `run` runs the transient twice in batch mode, so the dropout deck cost double. Its measure now sits in the control section.

**Held-phase ties.** The static loop tied the open hold capacitors to VAZ through 1 TOhm. At 105 C about 2 pA of switch leakage pulled them to about 3 V, which turned off an aux pair and put the stability and noise benches at a wrong operating point. The ties are 1 GOhm now, which holds the nodes within about 10 mV of VAZ with a pole at about 26 Hz, below every sweep.

**Systematic residual term.** With no mismatch the macro's residual reads -1.37 uV at tt (`offset`, schematic core, before the trtol change), down from 11.0 uV in the first cut, where the node shunt put about 18 fF on the null output and alpha_m was 10. The `injection` bench runs the core in its closed gain-20 loop with bench phases (2 ns edges, 8 ns non-overlap, line skews from the `phase_driver` bench) and splits the term. The matched pairs do not cancel differentially: the pair difference steps by -51.6 uV on Cn and -51.1 uV on Cm at tt (-21 at slow, -83 at fast), and the two input-referred terms nearly cancel because alpha_m is half of alpha_n (+5.4 and -5.3 uV at tt). The null output swings about 50 mV while it floats in the non-overlap gap. With the node's 8.2 fF the charge-sharing formula gives 12.7 uV, but the charge that lands on the pair within 5 ns of closing implies only 0.1 to 3.7 fF, so the formula overstates the term about ninefold (`injection`, schematic). The bench's own residual is +0.21 uV at tt against the macro's -1.37 uV, so the real phase driver's edges, not modelled there, are still part of the term.

**ngspice control syntax.** In `.control`, `let x = a > b` takes `>` as output redirection and silently gives `a`, so the benches compare with `gt`, `ge` and `lt`. A measure of `v(a,b)` on hierarchical nodes fails, so the difference is built with `let` first.

**Core bench settling.** The core's offset bench first released its hold capacitors 1 us after a supply ramp, while VAZ was still charging its bypass capacitor, and ran the phases through reset. The loops then started from an error of about 11 mV at the input and needed more than 50 us to settle: the first window read up to 128 uV at slow against 8 uV in the second (`core_offset`, slow, ten samples, extracted core). The bench now holds phi1 and RST until 10 us, as the sequencer does after BIAS_OK, and both windows then agree within the network's common-mode share.

**Forced wake-up record out of range.** The first cut's forced-capacitor wake-up deck drove SENSP at 0.1 V against SENSN at 0.3 V, 200 mV below the input range, so OUT sat at 4 mV against ground and the record measured nothing. It now drives 100 mV at the top common mode, the full-scale output of 2.5 V.

**Worst window by sign.** The offset extractor's tests passed with `min(offsets)` in place of the worst by magnitude, because the negative window was the worse one in every case, and the shift test passed with before and after swapped. The worst-of cases now come in mirrored pairs, each in both orders, with the worse window positive in one pair and negative in the other, and the shift test checks the sign of each window's offset. Each of these mutations of `ducaz/measure.py`, made on a copy, fails the tests (`python3 -m pytest -q tests/test_measure.py`):

| Mutation | Tests that fail |
|---|---|
| `min(offsets)` in place of `max(offsets, key=abs)` | 4 of 31: `test_worse_window_picked_in_both_orders` with (-20, +45) and (+45, -20) uV, `test_command_prints_magnitude_of_worse_window` with (-10, +30) and (+30, -10) uV |
| `max(offsets)` in place of `max(offsets, key=abs)` | 4 of 31: the same two tests with the signs reversed |
| before and after swapped in the shift command | 1 of 31: `test_shift_between_windows` |

## Schematics

Every leaf is drawn with its devices in their topology and joined by wires, with labels only at ports, on the bias lines and on the nets that run between the phase driver's rows. The redraw kept every device's name, parameters and order, so the mismatch draws did not move. `make redraw-check` compared each redrawn leaf's netlist with the one written before the redraw (commit dc35080), with nets renamed one for one, and all seven printed "same devices, sizes and nets". The Miller capacitor fault was rewritten against the redrawn output stage, with the same change. `make schematics` renders the pictures in `doc/` under xvfb-run and needs ImageMagick. Note that the kit's rppd and cap_cmim symbols print their value expressions unevaluated, so each resistor carries a long text line.

**Inner net names after the redraw.** signoff names the extracted core's nets after the schematic, so the main amplifier's tail, which had a label, became `xmain_net6` once the redrawn OTA left it unlabelled. The model bench looked for the shifted fingers by the net `xmain_tail` and failed in the first fresh-clone CI run after the redraw. It now takes the fingers by their gate and by the amplifier's prefix on both channel ends, and finds the same four fingers as before.

## Block figures

These come from the block benches through `signoff sim signoff/ducaz.toml BENCH --corner CORNER`, on the schematic.

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Null output node capacitance, target at most 10 fF (fF) | ota_null | 8.21 | 8.59 | 7.85 |
| Null primary gm (uS), alpha | ota_null | 33.0, 9.95 | 31.3, 10.0 | 36.0, 9.90 |
| Null DC gain, worst over VAZ +-100 mV (dB) | ota_null | 86.8 | 87.4 | 86.9 |
| Main primary gm (uS), alpha | ota_main | 94.4, 5.03 | 89.3, 5.03 | 102.7, 5.03 |
| Main gain at 0.75 V out (dB) | ota_main | 81.9 | 82.5 | 80.8 |
| Main unity-gain frequency into the Miller capacitance, 1.35 pF (MHz) | ota_main | 9.72 | 9.26 | 10.43 |
| Output stage unity-gain frequency (MHz), phase margin (deg) | output_stage | 11.3, 68.6 | 10.3, 77.9 | 12.5, 57.9 |
| Output stage quiescent current (uA) | output_stage | 41.1 | 41.1 | 41.2 |
| Bias current (uA), VAZ (V) | bias_op | 7.98, 1.117 | 6.08, 1.120 | 10.78, 1.149 |
| Phase driver worst line delay (ns), non-overlap (ns) | phase_driver | 10.7, 5.5 | 11.7, 4.7 | 11.1, 6.6 |
| Switch pedestal on 0.9 pF at 1.1 V (uV) | switch | -94 | | |
| Hold capacitor (pF), matched-pair pedestal on Cn and Cm (uV) | injection | 6.02, -51.6, -51.1 | 6.61, -21.3, -21.0 | 5.42, -83.0, -82.0 |

The raw offset sigma from a ten-sample fixed-seed mismatch run at tt is 1.37 mV for the main OTA and 1.17 mV for the null OTA (thirty samples: 1.01 mV and 0.91 mV).

## Simulation time

The first cut, with the sequencer as transistors and the node shunt, cost 8.6 s of CPU per clock period in the supply bench and 15 s in the transfer bench at tt, against the 3 s budgeted, and a CI run took 36 to 44 minutes.

One offset sample at tt costs these, in ngspice's user time for the 124 us deck (31 clock periods):

| Sequencer, core, trtol | CPU (s) | CPU per clock period (s) | Run |
|---|---|---|---|
| transistors, schematic, 7, node shunt | 237 | 7.6 | `offset`, tt, no mismatch, first cut's netlist |
| d_cosim, schematic, 7 | 91.5 | 2.95 | same, d_cosim variant |
| d_cosim, schematic, 1 | 141.5 | 4.6 | same, trtol forced to 1 by the XSPICE device |
| d_cosim, extracted core, 1 | 201 | 6.5 | same, with the drawn core, the readback record's deck |

So the 3 s target is met only by the schematic at trtol 7, which stalls now and then. The extracted core and trtol 1 each cost about 1.5 times.

**CI time with the drawn network.** The fresh-clone CI run of commit 6b2efa7 took 5920 s in all, 98.7 minutes against the 120-minute limit and far above the 30 minutes aimed at: `make test` took 5912 s with 39,932 s of user and 183 s of system CPU, of which the macro's specification check 4857 s, its faults 280 s, the core's configuration about 750 s and the network's about 30 s. Its runs, eight at a time and each on one thread, took these wall times, which bound each run's CPU seconds from above; the model bench prints its own CPU seconds.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 537 to 743 | 18809 |
| psrr | 3 | 1376 to 1483 | 4266 |
| model | 1, ten ngspice runs four at a time | 1137 | 3372 of CPU (three macro transients 440 to 454, six core loop decks 305 to 434, noise 13) |
| wake | 3 | 684 to 811 | 2262 |
| transfer | 3 | 672 to 729 | 2130 |
| supply_step | 3 | 639 to 669 | 1965 |
| supply | 3 | 305 to 369 | 981 |
| stability | 3 | 206 to 231 | 662 |
| noise, startup, flow | 7 | 4 to 89 | 287 |
| core_offset (core configuration) | 30 | 147 to 213 | 5294 |
| network_offset (network configuration) | 30 | 1 to 2 | 29 |

No macro transient was added: the network's bench is an operating point, and the validation cases run on the core loop bench inside the model bench. What grew is the cost of each macro transient. An offset sample at tt took 376 s alone with KLU and the drawn network, and 537 to 743 s with eight runs side by side, against 195 to 380 s in the run of commit 4884dbd; the psrr, wake, transfer and supply decks grew alike. The drawn network's extraction carries 282 floating rppd body nets coupled by 1335 capacitors (see below). Not tried yet: extracting the network with each unit's body joined to VSS, as the schematic ties it, which made a sample as fast as with the schematic when those capacitors were left out by hand; and running the model bench's ten decks eight at a time in place of four, which would cut its 1137 s of wall time to about 650 s.

**CI time of commit c1f2c3c.** The fresh-clone CI run of commit c1f2c3c ran the same decks and gave the same figures, and took 2763 s in all: `make test` took 2758 s with 17,920 s of user and 94 s of system CPU, of which the macro's specification check 2174 s, its faults 170 s, the core's configuration about 400 s and the network's about 20 s. The user CPU is still above the 14,400 s aimed at. Each macro run took 40 to 50% of the wall time that it took in the run of commit 6b2efa7, although no deck changed. The cause was not looked into. The wall times below come from each run folder's first and last file times.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 224 to 292 | 7712 |
| psrr | 3 | 542 to 604 | 1709 |
| wake | 3 | 346 to 401 | 1138 |
| transfer | 3 | 269 to 302 | 863 |
| supply_step | 3 | 256 to 284 | 816 |
| model | 1, ten ngspice runs four at a time | 606 | 1858 of CPU (three macro transients 231 to 236, six core loop decks 178 to 234, noise 7) |
| supply | 3 | 148 to 156 | 460 |
| stability | 3 | 82 to 98 | 266 |
| noise, startup, flow | 7 | 2 to 66 | 187 |
| core_offset (core configuration) | 30 | 86 to 109 | 2833 |
| network_offset (network configuration) | 30 | 0 to 1 | 20 |

**CI time of commit 32b16f4.** The fresh-clone CI run of commit 32b16f4 took 3283 s in all: `make test` took 3279 s with 21,451 s of user and 114 s of system CPU, of which the macro's specification check 2707 s, its faults 176 s, the core's configuration about 390 s and the network's about 15 s. The user CPU is above the 14,400 s aimed at. The transfer, psrr and supply step runs took three to four times their wall time in the run of commit c1f2c3c, and the offset runs spread from 304 to 1333 s; the cause was not looked into. The wall times below come from each run folder's first and last file times, and bound each run's CPU seconds from above, since every run is one ngspice thread; the model bench prints its own CPU seconds.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 304 to 1333 | 23732 |
| transfer | 3 | 2076 to 2136 | 6312 |
| psrr | 3 | 2009 to 2085 | 6162 |
| supply_step | 3 | 1633 to 1756 | 5055 |
| wake | 3 | 401 to 461 | 1318 |
| model | 1, ten ngspice runs four at a time | 759 | 2309 of CPU (three macro transients 322 to 324, six core loop decks 192 to 307, noise 8) |
| supply | 3 | 175 to 196 | 555 |
| stability | 3 | 102 to 137 | 342 |
| noise, startup, flow | 7 | 3 to 59 | 177 |
| core_offset (core configuration) | 30 | 85 to 99 | 2769 |
| network_offset (network configuration) | 30 | 0 to 1 | 15 |

**CI time of commit 67469ee.** The fresh-clone CI run of commit 67469ee, whose core GDS has the same geometry as that of commit 32b16f4, gave the same figure in every row of the three configurations and caught the same four faults. It took 3437 s in all: `make test` took 3432 s with 22,842 s of user and 122 s of system CPU, of which the macro's specification check 2841 s, its faults 188 s, the core's configuration about 390 s and the network's about 16 s. The user CPU is above the 14,400 s aimed at. The wall times are taken as for commit 32b16f4.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 357 to 1574 | 29766 |
| transfer | 3 | 2296 to 2358 | 7004 |
| psrr | 3 | 2242 to 2322 | 6847 |
| supply_step | 3 | 1874 to 1981 | 5759 |
| wake | 3 | 392 to 444 | 1260 |
| model | 1, ten ngspice runs four at a time | 658 | 1988 of CPU (three macro transients 285 to 294, six core loop decks 159 to 267, noise 6) |
| supply | 3 | 177 to 210 | 571 |
| stability | 3 | 102 to 133 | 338 |
| noise, startup, flow | 7 | 2 to 59 | 173 |
| core_offset (core configuration) | 30 | 78 to 111 | 2772 |
| network_offset (network configuration) | 30 | 0 to 1 | 16 |

The fresh-clone CI run before the network was drawn (commit 4884dbd, with the model bench, four faults and the wake bench cut to 80 us) took 2302 s in all: the macro's specification check 1805 s, its faults 198 s and the core's configuration about 290 s. Its runs, eight at a time and each on one thread, took these wall times.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 195 to 380 | 7680 |
| core_offset (core configuration) | 30 | 68 to 76 | 2119 |
| psrr | 3 | 427 to 833 | 1701 |
| wake | 3 | 270 to 796 | 1353 |
| transfer | 3 | 248 to 428 | 929 |
| supply_step | 3 | 189 to 369 | 771 |
| supply | 3 | 113 to 368 | 604 |
| model | 1 | 240, five ngspice runs side by side | about 850 of CPU |
| flow | 1 | 86 | 86 |
| stability, noise, startup | 9 | 2 to 23 | 90 |

The sum is about 16,200 s of CPU, above the 14,400 CPU-s budget, and the run took 38 minutes against the 30 aimed at. The run of commit b3a0db7 before it took 2384 s with the same figures. The earlier run below, made while other work shared the cores, is kept for comparison.

The fresh-clone CI run that made the previous README's figures took 2882 s in all, with the macro's specification check at 2477 s and the core's at 355 s, and 311 minutes of CPU. During its first 25 minutes the recorded runs shared the eight cores with it, so a CI run alone should be shorter, but it stays above the 30 minutes aimed at. The wall time of each run in that sign-off, eight runs at a time, is below, with every run on one thread.

| Bench | Runs | Wall time of one run (s) | Sum (s) |
|---|---|---|---|
| offset | 30 | 222 to 501 | 9813 |
| wake | 3 | 542 to 1294 | 2386 |
| psrr | 3 | 569 to 1015 | 2203 |
| supply_step | 3 | 252 to 495 | 1054 |
| transfer | 3 | 261 to 489 | 1020 |
| supply | 3 | 170 to 432 | 774 |
| stability, noise, startup | 9 | 3 to 30 | 104 |
| core_offset (core configuration) | 30 | 71 to 100 | 2558 |

The sum, about 19,900 s of wall time a run, is above the 14,400 CPU-s budget even allowing for the shared cores. The offset samples are half of it.

An offset sample at tt spends about 920 time points on each clock period, some 410 of them within 16 ns of each clock edge (median step 30 ps, smallest 1.4 ps), where the phase driver's level shifters regenerate and the switches kick the core. The solver and the step limit are not what costs. These attempts were each run on the tt offset deck with the extracted core and no mismatch (`offset`, tt, rerun by hand from its run folder), against 245 s for the 124 us deck.

| Attempt | CPU (s) | Change | Residual |
|---|---|---|---|
| KLU in place of Sparse 1.3 | 244.6, 124 us | none | not read, the run was compared on time only |
| Step limit of 50 ns in place of 20 ns | 237.8, 124 us | 3% faster, 11% fewer points | -3.142 and -2.706 uV against -3.139 and -2.704 uV |
| The d_cosim output bridges' edges at 300 ps in place of 50 ps | 117.8 against 118.8, 64 us | 1% faster | not read |
| trtol 3 through `xtrtol` with a 10 ns step limit, the setting that passed the stall cases | 137.4 against 118.8, 64 us | 16% slower | not read |

None of them is worth its risk, so the decks keep their settings. The one cut made is the wake bench's stop time, from 102 us to 80 us. Its final value is taken over the last two clock periods, now 72 to 80 us, more than 25 us after READY rises at the worst recorded slow sample. The offset bench keeps the 120 us of the plan, and a whole CI run stays above 30 minutes on 8 cores (38 minutes in the last one).

The model bench costs about 850 s of CPU at tt (four minutes of wall time, its five ngspice runs side by side), and its fault reruns it once.

The core's own bench (`core_offset`) and the injection bench share the core's loop with bench phases (`benches/core_loop.spice`), and each deck sets when reset ends and when the phases start. The core bench gives the same figures as before the split (2.3532 and 2.5665 uV at tt, no mismatch) and so does the model bench.

**Offset sample settling.** The offset deck moved the common mode from 74 to 79 us and averaged its second window from 104 to 124 us. The move now takes 1 us, from 72 to 73 us, and the second window runs from 98 to 118 us, so a sample is 6 us shorter. The averages of each clock period of two slow samples, the slowest to settle, show how far each window lies from its settled value (`offset`, slow, two samples, extracted core, before the network was drawn, read period by period from the run folders' waveforms).

| Sample | Periods from 52 to 72 us (uV) | Periods from 98 to 118 us (uV) | Window error, first and second |
|---|---|---|---|
| slow 1 | -2.69 -3.12 -3.30 -3.36 -3.39 | -4.01 -4.37 -4.51 -4.57 -4.60 | about 0.25 and 0.22 uV |
| slow 2 | -23.93 -24.47 -24.70 -24.79 -24.83 | -11.18 -11.59 -11.77 -11.84 -11.87 | about 0.33 and 0.24 uV |

Each window still reads a little less than the settled magnitude, by 0.35 uV at most. The first window had the same start before the cut.

**The drawn network's extraction under Sparse 1.3.** With the drawn network in the macro, an offset sample at tt took about 18 minutes against 5.1 minutes with the network's schematic, and one held phase of the stability bench took 50 s against 15 s. Magic extracts the body of every rppd unit, dummies included, as a net of its own (282 nets with no device on them), coupled to its neighbours, to the network's nodes and to VSS by 1335 capacitors in all. Without those capacitors the deck ran as fast as with the schematic, and without the 192 dummies it did not. Sparse 1.3 factors the coupled block far more slowly than KLU does. With `.option klu` in the macro fixture and in the stability and static transfer decks, the offset sample at tt takes 376 s of CPU and the stability phase 15.8 s. KLU and Sparse give the same figures: -5.5042 against -5.5037 uV in the first window and -5.026 against -5.133 uV in the second, and 74.5826 deg of phase margin in both (`offset` and `stability`, tt, no mismatch, extracted core and network, rerun by hand from the sign-off's run folders). The schematic network alone, under Sparse, gave -5.669 and -5.190 uV. The noise deck keeps Sparse 1.3, because ngspice stops a noise analysis under KLU ("Noise simulation is not (yet) supported with 'option KLU'", `noise`, tt).

## Recorded cases

These runs hold cases that no row holds. `make records` runs them, and their results are kept here, failures too.

| Case | Run | Result |
|---|---|---|
| VDDD at 0 V, VDD ramped, latch states forced both ways | `phase_driver_novddd`, slow and fast, block bench | every shifter settles to the power-down state, PHI1 and PHI2 never both high, worst I(VDD) 0.83 nA at slow and 2.7 nA at fast |
| The same, rerun after the node shunt was removed | `phase_driver_novddd`, slow and fast, block bench | fast: every shifter settles to the power-down state, PHI1 and PHI2 never both high, worst I(VDD) 2.74 nA; slow: failed, the operating point did not converge (gmin and source stepping failed), the forced latch states were lost and the measures of the enable's fall found nothing, so the case has no figure at slow in this run |
| The same, with the redrawn phase driver | `phase_driver_novddd`, slow, block bench | failed again as above |
| The same, started from the forced states with no operating point (uic) | `phase_driver_novddd`, slow and fast, block bench | every shifter settles to the power-down state (the forced enables fall within 0.64 us at slow and 1.46 us at fast), PHI1 and PHI2 never both high (at most 0.83 V and 1.06 V), worst I(VDD) 0.18 nA at slow and 2.74 nA at fast |
| One seed, one draw, with either sequencer netlist | `mismatch_cosim` and `mismatch_gates`, tt, two samples, extracted core | delvto of `xmain.xminpa` is 891.67 uV for seed 1 and -684.30 uV for seed 2 in both variants |
| 50 uV planted between the SENSP pin and R3 | `offset` with `plant` at 0 and 50 uV, tt, no mismatch, extracted core, reltol 1e-4 | the residual moves from -3.139 to -53.139 uV in the first window and from -2.704 to -52.703 uV in the second, 50.0 uV within 0.1%, so reltol 1e-4 is tight enough for the offset figures |
| VDD 20 us dropout while awake, READY must stay low until OUT settles | `vdd_dropout`, fast, macro, before the BIAS_OK fix | failed: READY stayed at VDDD (1.32 V at 64 us) through the dropout; fixed in the phase driver, see above |
| VDD 20 us dropout, after the BIAS_OK fix | `vdd_dropout`, slow and fast, extracted core | READY at most 6.2 uV during the dropout; after VDD returns at 80 us, OUT settles in 31.2 us (slow) and 24.0 us (fast) and READY rises 12.8 us and 20.0 us after that |
| VDD 100 us after VDDD, release at 1 us | `late_vdd`, slow and fast, extracted core | fast: OUT settles 27.1 us after VDD arrives and READY rises 16.9 us later; slow: failed, ngspice stopped with "timestep too small" at 124 us, 19 us into the VDD ramp, naming the phase driver's level shifter node `l_p1`, so the case has no figure at slow |
| The same, rerun with a 10 ns step limit | `late_vdd`, slow and fast, extracted core | slow: OUT settles 35.3 us after VDD starts to rise and READY rises 12.7 us later; fast: 27.1 us and 16.9 us, as before |
| Hold capacitors forced to 0 V and to VDD at power-up, full-scale output (100 mV at 0.3 V common mode) | `wake_forced`, slow, ten mismatch samples, extracted core | OUT settles in 30.7 to 32.7 us and READY follows 9.3 to 11.3 us later, the same for both forced states, because reset in power-down shorts the capacitors to VAZ before release |
| Every block bench at the crossings of the supply, temperature and passive ranges | `make crossings`, ten block and held-phase loop benches, five crossings, no mismatch | every block works at every crossing, see below |

### Range crossings

`make crossings` runs the block benches (`startup`, `bias_op`, `phase_driver`, `ota_main`, `ota_null`, `output_stage`, `switch`, `sequencer_gates`) and the held-phase loop benches (`stability`, `transfer_static`) once at each corner below, on the schematic with no mismatch. The three corners of the specification come from `signoff/ducaz.toml`, and the five crossings from `benches/records/crossings.toml`, which holds no rows and is not run in CI. VDDD follows the transistor corner (1.08 V with ss, 1.32 V with ff). Each corner's figures are left in `build/records/crossings/CORNER/spec/table.md`.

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

## Offset model

`ducaz/model.py` gives the amplifier's average input error, V(INP) - V(INN), in each phase as a sum of terms, and refers the period average to the pins through the noise gain of 21/20 with the sign that the loop gives. Each term reads like its equation.

| Term | Equation | Phases |
|---|---|---|
| Finite null gain | (V(Cm1) - V(Cm2) - V(Cn1) + V(Cn2)) / A_n,p, the reference paper's equation 3 in level form | both |
| Cn pedestal | (v_Cn1,open - v_Cn2,open) / alpha_n, its equation 5 for the Cn pair, which sets the null's zero through phase 2 and so the main's correction in phase 1 too | both |
| Self-zero remainder | e_n / alpha_n, with e_n = q s_n / (1 - q) and q = exp(-(T/2 - t_s) / tau_n): in phase 1 S2 shorts the null's primary input, so only its aux pair drives Cn1 and Cp, tau_n = (C + Cp) / (gm_n / alpha_n + gm_n / A_n,p); s_n is the net step of V(Cn1) over a period (S3 opens, Cn1 held, S3 closes, read t_s after the edge) | both |
| Cm pedestal | -(v_Cm1,open - v_Cm2,open) / alpha_m, held on the main's aux input through phase 1; in phase 2 the null returns it | phase 1 |
| Main correction remainder | -d_m / alpha_m, with d_m = k s_m / (1 - k), and k from the 2 by 2 state matrix of Cm1 and the input error in phase 2: the null charges Cm1 and Cp with gm_n y, and the gain-20 loop brings y to -d / alpha_m with its own time constant | phase 1 |
| Cm1 charge | -(C + Cp) s_m / (gm_n T/2): the null moves Cm1 only with gm_n times its input error, so over phase 2 the error integrates to the charge that returns the net step s_m | phase 2 |
| Input switches | -(21/20) (Z_INP Q_INP - Z_INN Q_INN) / T: the charge that S1 and S2 move each period, through the network's source impedance at each input | at the pins |

The first cut's model returned the charge that lands on Cn1 as S3 closes through the null's primary input for the whole period. In phase 1 S2 shorts that input, so the self-zero loop removes the charge through the aux pair, and only what is left at the end of phase 1 counts. Its weight lay near 1/alpha_n by chance, so that term cancelled the Cn pedestal, and a constant of -3 uV would have met its three rows (design review, findings 26 and 27).

Each term has a known-answer test in `tests/test_model.py`, and the dual-input offset equation is tested on the reference paper's Table 1 gains (81.4, 65.6, 79.6 and 71.2 dB) with every offset at 5 mV, where it gives 5.65 uV. Each of these mutations of `ducaz/model.py`, made on a copy, fails the model's tests (`python3 -m pytest -q tests/test_model.py`, 38 tests):

| Mutation | Tests that fail |
|---|---|
| Cp dropped from the level change that Cp shares onto Cn1 and Cm1 | 2: `test_sharing_follows_the_level_change`, `test_main_shift_moves_the_steps_the_other_way` |
| The sign of that Cp share flipped | the same 2 |
| Cp dropped from the Cm1 charge term | 3: `test_cm1_charge_term`, `test_cp_adds_to_the_charge_returned`, `test_phase_errors_are_the_sums_of_the_terms` |
| Cp subtracted in the Cm1 charge term | the same 3 |
| Cp dropped from the self-zero time constant | 5, `test_self_zero_time` among them |
| The Cm1 charge term left out of the sum | 1: `test_phase_errors_are_the_sums_of_the_terms` |
| Cn1 and Cn2 swapped in the Cn pedestal (the step before and after) | 3: `test_cn_pedestal_term`, `test_phase_errors_are_the_sums_of_the_terms`, `test_sign_of_the_pedestal_counts` |
| The model's change and the bench's change swapped in the band of a validation row | 1: `test_change_error` |
| INP and INN swapped in the input-switch term | 3: `test_input_switch_term`, `test_input_switch_term_sign`, `test_residual_is_the_period_average_through_the_noise_gain` |

**Core loop bench.** The `injection` deck runs the core in its gain-20 loop driven by the phase driver (`benches/core_phases_driver.spice`), its VDDD side fed as the sequencer does, and reads each hold node's step at quiet points before and after each clock edge. With the drawn core it reads -5.68 uV, and the macro -5.50 uV (`model`, tt, no mismatch). With the bench phases of the first cut it had read +2.34 uV against the macro's -3.14 uV. The core configuration's own offset bench (`core_offset`) keeps the bench phases (`benches/core_phases_bench.spice`): with the phase driver one sample at tt took 587 s against 214 s with the bench phases (one thread each, other runs sharing the cores), so the thirty samples of CI would cost about three hours of CPU more. The model bench's first run with the drawn network in its core decks stopped at signoff's 30-minute time-out with six core decks unfinished (`model`, tt, by hand from the merged model branch). The core decks of the model now take the gain network's schematic: the drawn network's extraction made Sparse 1.3 spend 66 of 108 s in factoring over the ten microseconds before release, against 2.6 of 21.5 s with the schematic, and KLU did not help there (159 s, five times the iterations).

The model must first match the bench that feeds it. These are the period averages and the phase averages of the input error referred to the pins, in uV, from the `model` bench at tt, which runs the core loop bench on the extracted core and on five copies of the schematic core (no mismatch).

| Core loop bench | Bench residual | Model residual | Bench phase 1 | Model phase 1 | Bench phase 2 | Model phase 2 |
|---|---|---|---|---|---|---|
| Drawn core | -5.68 | -8.66 | +6.91 | +3.06 | -17.89 | -20.01 |
| Schematic core | -0.78 | +1.88 | +6.91 | +6.93 | -8.39 | -3.09 |
| S6 without its NMOS dummy | +17.74 | +22.72 | +43.70 | +51.90 | -8.19 | -6.43 |
| S4 without its NMOS dummy | -23.95 | -21.29 | -16.21 | -16.19 | -31.57 | -26.27 |
| 5 mV on the NP side of the null pair | +8.14 | +9.22 | +13.23 | +12.26 | +3.14 | +6.26 |
| The same with 20 fF on the null output | +31.37 | +30.04 | +30.56 | +28.89 | +32.22 | +31.25 |

On the drawn core the terms are, at the pins: finite gain -0.01, Cn pedestal +1.15, self-zero remainder +11.71, Cm pedestal -2.55, main correction remainder -2.35, Cm1 charge -16.43 and input switches -0.19 uV. The self-zero leaves 37% of its starting deviation at the end of phase 1 (tau_n 1.82 us against 1.79 us of settling), so the remainder term is the largest but one. The model's error, model less bench, lies between -3.0 and +5.0 uV over the six cases and has no one sign or phase, so no single term carries it.

**Validation cases.** Each case is a patch in `tests/cases/` that the model bench applies to a copy of the schematic core, and each was sized by one run before it became a row. A third of Cn2, first planned, moved the residual by only 2.2 uV in its sizing run, so S6's NMOS dummy took its place. Each row compares the change from its base case on the core loop bench with the change of the model fed that bench's figures of the changed circuit, within 20% of the bench's change.

| Row | Case, against its base | Bench change (uV) | Model change (uV) | Fraction of band |
|---|---|---|---|---|
| `model_change_s6_nmos_dummy_removed` | S6 without its NMOS dummy, against the schematic core | +18.52 | +20.84 | 0.63 |
| `model_change_s4_nmos_dummy_removed` | S4 without its NMOS dummy, against the schematic core | -23.16 | -23.17 | 0.002 |
| `model_change_nout_20f` | 20 fF on the null output, both with 5 mV on the NP side of the null pair | +23.22 | +20.82 | 0.52 |

The 20 fF case without a raw offset, recorded before (`make records`, first cut's model), moved the macro by only -0.78 uV, inside every floor; with 5 mV of raw null offset under it the bench moves by 23.2 uV and the model follows within 10%.

**The specification's model rows.** The rows compare the model fed the drawn core's bench with the macro's residual in its first window, nominal and with 5 mV on the whole INN side of the main pair and on the whole NP side of the null pair (eight fingers each, every unit gated by one input), which moves each raw offset by 5.12 mV.

| Case | Model (uV) | Macro (uV) | Model change (uV) | Macro change (uV) | Fraction of band |
|---|---|---|---|---|---|
| Nominal | -8.66 | -5.50 | | | 1.05 |
| 5 mV on the main pair | -15.55 | -11.42 | -6.89 | -5.91 | 1.38 |
| 5 mV on the null pair | +4.93 | +10.05 | +13.60 | +15.55 | 1.71 |

The model follows both shifts within 17%, but it sits 3.2 to 5.1 uV below the macro in the three cases, as it sits 3.0 uV below its own bench on the drawn core, and the band of these rows is the larger of 20% and 3 uV, so all three are missed. They stay in `signoff/pending` with these figures. Attempts: the first cut's three-term model met them at 0.018, 0.24 and 0.42 through two terms that cancel; the per-phase model of this section misses them at 1.05, 1.38 and 1.71. Not tried: a term for what the reading below finds.

**Where the model misses.** The waveforms of the core loop bench (`core_loop.txt` of each core deck in the run above, the last clock period, read with NumPy) show two things that the model has no term for. First, the Cm pedestal does not move the main's input error as the model's equation 5 term says. From the end of phase 2 to the end of phase 1 the error moves by +0.5 to +1.2 uV (amplifier input) in the four cases whose Cm pair steps by -21.6 to -24.5 uV as S5 and S6 open, where that step over alpha_m predicts +4.3 to +4.9 uV; with S6 without its dummy the error moves by -44.5 uV against -39.0 uV predicted, and with 20 fF on the null output by -2.7 against -2.1 uV. The gap, -3.1 to -5.5 uV in five of the six cases and -0.6 uV in the sixth, tracks neither the pair's step nor its common-mode step. Second, the input error in the 212 ns after S5 closes, which the model leaves out because it reads the closing step there, adds +3.3 uV (at the pins) to phase 2's average on the drawn core, while the rest of phase 2 gives -21.0 uV against the model's -20.0 uV for the whole phase.

These figures come from the `model` bench at tt, run by hand from commit 6b2efa7 (`signoff sim signoff/ducaz.toml model --corner tt`); the CI run of that commit gives the same rows. A null gm of 33.0 uS, A_n,p of 23,500, alpha_m 5.03, alpha_n 9.94, hold capacitance 6.02 pF and Cp 11.4 fF (5.2 fF of devices and 6.2 fF of wiring) feed it.

The model's input noise at 1 kHz is 109.1 nV/rtHz in phase 1 and 104.0 nV/rtHz in phase 2 (the main amplifier 102.4, the null 98.0 and the network 18.7 nV/rtHz), against 109.1 nV/rtHz from `.noise` of the held phases at tt (`noise`, extracted core). Both are held-phase estimates, in which the flicker noise that the auto-zero removes is still counted.

**Planted fault.** The fault `rref_decimal_slip` enters the bias reference resistor 13.2 um long in place of 132 um. The bias then runs far above its current, the start-up bench finds no start-up time and the `bias_startup` row fails at every corner. It replaces `cn2_tenth`, which the first cut's model caught only because that model was wrong.

## Sequencer flow

`make flow` places and routes the sequencer from `rtl/ducaz_sequencer.sv` with the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), in `build/flow`, and prints the figures of the rows `sequencer_route`, `sequencer_setup_slack` and `sequencer_hold_slack`. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit's standard cells together, with a 5% derate on every delay. When it has finished, the script loads the final database and its extracted parasitics into OpenROAD again with both Liberty files and the same constraints, and it takes the worse corner for each slack. Every port other than CLK is given a fifth of the 4 us period outside the block, with a minimum of 0. The routing violations are those that detailed routing leaves, plus any signal net without wires in the final database. The clock tree is built in clusters of 8 sinks at most, because Liberty's fanout limit of 8 binds the tree too, and the tracks of Metal1 to Metal5 are put on the cell grid (0.48 um by 0.42 um) with 30% of the routing capacity held back. If you change the RTL or the constraints, run `signoff sim signoff/ducaz.toml flow --corner tt` to judge the three rows.

The figures below come from that command, on the sequencer's routed layout, and the fresh-clone CI run of commit 4884dbd gave the same three slack and violation figures.

| Figure | Value |
|---|---|
| Cells, fill excluded | 51 |
| Cell area | 734.8 um2 |
| Die | 94.94 um by 94.94 um |
| Violations after detailed routing | 0 |
| Worst setup slack | 1198.59 ns (slow) |
| Worst hold slack | 0.121 ns (fast) |
| Run time, flow and report on two threads | 54 s |

The 51 cells are 27 logic cells (7 of them flops), 15 clock-tree cells, 8 port buffers and one buffer added at placement. ORFS synthesises the RTL with its own script, so its logic differs from the 26 cells that `make sequencer` writes for the benches. The worst setup path starts at the falling edge of CLK and passes through the phase gates to PHI2, because the phases follow the clock without a register. The worst hold check is the removal check of PD at the `done` flop. The report script on the same database without the derate gives 1198.66 ns and 0.127 ns.

**Grid wider than the core.** At 30% utilization the core was 41.76 um wide, and the stock grid stopped with PDN-0185 because its TopMetal1 straps need 40 um beside their 13.6 um offset. The utilization is now 15%.

**Fill after detailed routing.** The stock flow places fill cells after detailed routing, so its violation count never sees them, and the platform's fill list includes decap cells, which carry Metal1 across their area. Only `sg13g2_fill_1` and `sg13g2_fill_2` are used, and they are placed just before detailed routing (738 cells), which ends with no violation.

The planted fault `ready_kept_on_bias_loss` clears READY with PD alone. The sequencer bench then reports 129 failures (59 in the power-up case, 21 when the bias is lost in mid-count and 49 when it is lost after READY), against none without the fault, so the row `sequencer_bench` catches it.
