# Ducaz

Ducaz is an auto-zero sense amplifier hard macro on IHP SG13G2. It senses the low-side laser-bias shunt of an optical transceiver at a gain of 20 for the monitor ADC, beside the SerDes digital rails, and holds its residual offset without trim. A nested continuous-time auto-zero opamp sits inside a four-resistor rppd difference network, so OUT = REF + 20 (SENSP - SENSN) with REF = 0.5 V. The main amplifier amplifies without interruption, while a null amplifier measures the main amplifier's offset every clock period and cancels it through the main amplifier's auxiliary input. The technique follows "A High Precision CMOS Opamp Suitable for ISFET Readout" (Chinese Journal of Semiconductors, 2008), sections 3 and 4, with on-chip cap_cmim hold capacitors and a 250 kHz clock.

Every block is a transistor schematic, the sequencer is synthesised to the kit's standard cells, and every bench runs on the whole macro at the typical, slow and fast corners, with fixed-seed mismatch samples where matching matters. The auto-zero core (both amplifiers, the eight switches and the four hold capacitors) and the gain network are drawn in Magic and simulated from their extracted capacitance in every macro bench.

## Block diagram

```
SENSP --R3--+-- INP ---+       +------------- ducaz_core ----------------+
REF   --R4--+          +------>| main OTA: primary + aux pair (Cm1, Cm2)  |-- MOUT --> output stage --+--> OUT
SENSN --R1--+-- INN ---+       | null OTA: primary + aux pair (Cn1, Cn2)  |            (Miller Cc)   |
            +--R2---------------------------------------------------------------------------------+
                               | switches S1 to S8 with dummies           |
                               +------------------------------------------+
CLK, PD --> sequencer (VDDD) --> phase driver (level shift, interlock) --> phases, reset, enable
bias (constant-gm, start-up, power-down gating) --> VBP, VCP, VCN, VBN, VAZ, BIAS_OK
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | digital rail, sequencer only |
| VSS | ground | 0 V | common ground |
| SENSP, SENSN | input | SENSN 0 to 0.3 V, SENSP - SENSN -10 to 100 mV | shunt sense |
| REF | input | 0.5 V | output reference |
| CLK | input | VDDD logic, 250 kHz | auto-zero clock |
| PD | input | VDDD logic, asynchronous | power-down, active high |
| OUT | output | 0.3 to 2.5 V into 5 pF | 0.5 V plus 20 times the input |
| READY | output | VDDD logic | high once the output has settled after wake-up |

The gain network stays connected in power-down: 1.97 to 2.34 uA flows into REF and out of SENSP in both states, 6.6 to 7.8 uA flows out of SENSN when active (OUT at 1.5 V) and at most 1.2 nA in power-down, and OUT ripples by 2.7 to 4.2 mVpp at the clock (`supply` bench at tt, slow and fast, extracted core and network, CI run of commit 32b16f4; the datasheet's pin current table gives each corner).

OUT and READY are valid only while CLK runs. A stopped clock freezes one phase, and the held correction then drifts with switch leakage.

## Operation

In phase 1 the null amplifier's primary inputs are shorted and it zeroes itself through its auxiliary input, leaving the correction on Cn1. In phase 2 it senses INP - INN and drives the main amplifier's auxiliary input, whose correction Cm1 then holds through phase 1. The switches to VAZ (S4, S6) open together with the switches to the null output (S3, S5), so the charge that the pair injects lands on both sides of an auxiliary input as common mode.

| Switch | Connects | Closed in |
|---|---|---|
| S1 | INP to the null amplifier's input NP | phase 2 |
| S2 | INN to NP | phase 1, and reset after BIAS_OK |
| S3 | null output to Cn1 | phase 1, and reset after BIAS_OK |
| S4 | VAZ to Cn2 | phase 1 or reset |
| S5 | null output to Cm1 | phase 2 |
| S6 | VAZ to Cm2 | phase 2 or reset |
| S7, S8 | Cm1 to Cm2, Cn1 to Cn2 | reset |

While PD is high, and while BIAS_OK is low, the sequencer holds both phases low and reset high, and READY low. The bias enable follows PD directly through the phase driver. After release the sequencer synchronises the release in two flops and holds reset for one more clock period so that the hold capacitors follow VAZ up. Phase 1 is held through that reset period too, so S3 ties the null output to the shorted hold capacitors and it cannot rail. Then phase 1 follows the clock's high half and phase 2 its low half. The sequencer counts eight auto-zero cycles and raises READY. A new PD or a loss of BIAS_OK drops READY at once.

OUT and READY are valid only while CLK runs. A stopped clock freezes one phase, and at 105 C switch leakage then moves a held capacitor by about 25 mV/ms while READY stays high, because the macro has no clock-loss detector.

## Results

The figures below come from one whole sign-off run, `signoff run signoff/ducaz.toml`, made by `.ci/run` in a fresh clone of commit 32b16f4 with an empty HOME. Every macro bench simulates the auto-zero core and the gain network from their drawn layouts, extracted C only, and the other blocks (bias, phase driver, output stage, the sequencer's kit cells) from their schematics, which signoff reports as "on the schematic". The start-up row simulates the bias schematic alone. The model rows compare the Python model, fed the core loop bench on the drawn core, with the macro; the project's three validation rows compare it with the core loop bench on patched copies of the schematic core. Each row holds over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs), and the offset rows over ten fixed-seed mismatch samples at each corner. The offset, supply step, tone and transfer benches run the sequencer's gate netlist in Icarus through d_cosim, and the wake-up and supply current benches run it as transistors of the kit's cells. The sequencer rows come from its Icarus benches and from its layout in the kit's stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual input offset of the macro, the error of OUT referred to SENSP - SENSN, untrimmed, worst of a fixed-seed mismatch run | at most 100 | 13.985 | uV | fast sample 8 | 1.9775 | 13.985 | met |
| Residual input offset, stretch goal, same conditions | at most 25 | 13.985 | uV | fast sample 8 | 1.9775 | 13.985 | met (stretch) |
| Power-down release until the output stays within 2 mV of its final value | at most 60 | 31.843 | us | slow | 23.589 | 31.843 | met |
| Time of the READY rise less the settling time | at least 0 | 10.159 | us | slow | 10.159 | 18.413 | met |
| Rejection of a 13 kHz, 50 mVpp tone on VDD, referred to the input | at least 40 | 77.817 | dB | slow | 77.817 | 80.114 | met |
| Change of the settled offset after a 100 mV supply step | at most 20 | 0.1054 | uV | slow | 0.0448 | 0.1054 | met |
| Active current from VDD and VDDD | at most 200 | 77.593 | uA | tt | 77.593 | 77.593 | met |
| Power-down current from VDD and VDDD | at most 1000 | 556.72 | nA | fast | 62.152 | 556.72 | met |
| Largest output error against 0.5 V plus 20 times the input, over the input and common-mode range | at most 5 | 0.7321 | mV | tt | 0.7321 | 0.7321 | met |
| Largest output error against 0.5 V plus 20 times the input, over the input and common-mode range | at most 5 | 1.1177 | mV | fast | 0.23094 | 1.1177 | met |
| Phase margin of the gain-20 loop with the switches held in phase 1, worst of OUT at 0.3, 1.5 and 2.5 V | at least 45 | 71.621 | deg | fast | 71.621 | 74.362 | met |
| Phase margin of the gain-20 loop with the switches held in phase 2, worst of OUT at 0.3, 1.5 and 2.5 V | at least 45 | 52.392 | deg | fast | 52.392 | 55.108 | met |
| Bias start-up from every node at zero to 90% of its final current | at most 10 | 1.1477 | us | slow | 0.91292 | 1.1477 | met |
| Model against transistors, nominal residual, as a fraction of the larger of 20% and 3 uV | at most 1 | 1.0524 | fraction of band | tt | 1.0524 | 1.0524 | missed, listed in `signoff/pending` |
| Model against transistors, 5 mV on the whole INN side of the main pair | at most 1 | 1.3769 | fraction of band | tt | 1.3769 | 1.3769 | missed, listed in `signoff/pending` |
| Model against transistors, 5 mV on the whole NP side of the null pair | at most 1 | 1.7051 | fraction of band | tt | 1.7051 | 1.7051 | missed, listed in `signoff/pending` |
| Input noise at 1 kHz, a .noise estimate of the frozen phase | at most 60 | 122.68 | nV/rtHz | fast | 95.754 | 122.68 | missed (stretch) |
| Self-checking sequencer bench around the reference model, power-down in mid-count included | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs that are unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1198.6 | ns | tt | 1198.6 | 1198.6 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.12079 | ns | tt | 0.12079 | 0.12079 | met |
| Power-up with PD held low and the flops starting in the READY state: READY waits for the whole count | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Model against the core loop bench, change with S4's NMOS dummy removed, within 20% of the bench's change (project's row) | at most 1 | 0.0019 | fraction of band | tt | 0.0019 | 0.0019 | met |
| Model against the core loop bench, change with S6's NMOS dummy removed (project's row) | at most 1 | 0.6263 | fraction of band | tt | 0.6263 | 0.6263 | met |
| Model against the core loop bench, change from 20 fF on the null output under 5 mV of raw null offset (project's row) | at most 1 | 0.5167 | fraction of band | tt | 0.5167 | 0.5167 | met |

The offset meets its stretch goal at every sample. At the worst sample (fast, sample 8) the offset bench gives -7.0 uV of the -14.0 uV to the gain network and -7.0 uV to the amplifier (its input error of +6.7 uV through the noise gain of 21/20); the network's share is at most 11.3 uV over the thirty samples, against 27.1 uV with the first cut's R1 and R3 of 4 units. The input noise is a .noise estimate with the switches held in each phase, and the worse phase is printed; it counts the amplifiers' flicker noise in full. The model follows the macro's change under both 5 mV shifts within 17%, but sits 3.2 to 5.1 uV below the macro's residual, against a band of 3 uV, so its three rows are missed.

The core's own configuration, `signoff run signoff/ducaz_core.toml`, passes DRC, LVS and extraction of the drawn core and judges its offset row on the extracted core in its gain-20 loop, with the other blocks as schematics and the phases from the bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual input offset of the extracted auto-zero core in its gain-20 loop, the error of OUT referred to the input, untrimmed, worst of a fixed-seed mismatch run | at most 100 | 11.964 | uV | slow sample 3 | 0.6091 | 11.964 | met |

The gain network's configuration, `signoff run signoff/ducaz_gain_network.toml`, passes DRC, LVS and extraction of the drawn network and judges its locked row on the extracted network. Both rows read the same figure, which the project's row holds to 20 uV.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Share of the extracted gain network in the macro's residual input offset, untrimmed, worst of a fixed-seed mismatch run over the sense common-mode range | at most 100 | 12.600 | uV | slow sample 6 | 0.17729 | 12.600 | met |
| Offset of the drawn network at the pins, 21/20 of V(INP) - V(INN) with OUT at V(REF) + 20 (V(SENSP) - V(SENSN)), SENSN at 0 and 0.3 V (project's row) | at most 20 | 12.600 | uV | slow sample 6 | 0.17729 | 12.600 | met |

The run of commit 32b16f4 ended in SIGNOFF OPEN for the macro (the three model rows, listed), SIGNOFF PASS for the core and SIGNOFF PASS for the network, and took 3283 s in all, with 21,451 s of user CPU in `make test`, above the 14,400 s aimed at (each bench's times, and those of earlier runs, are in the design notes, Simulation time). The run of commit 67469ee, whose core has the same geometry, gave the same figure in every row of the three configurations, caught the same faults and took 3437 s, with 22,842 s of user CPU in `make test`. Only a last line of SIGNOFF PASS is signed off, so the macro is not signed off. The four planted faults were caught: the Miller capacitor at a quarter of its area (phase margin row), READY cleared by PD alone (sequencer bench), the bias reference resistor entered at a tenth of its length (start-up row) and the reference switch S6 with its two clock lines crossed (LVS of the core). `signoff/pending` lists the missed noise stretch row and the three model rows. Block figures, design failures and recorded cases are in `doc/design_notes.md`, the review findings in `doc/design_review.rst`, and the datasheet in `doc/datasheet.md`.

## Offset model

`ducaz/model.py` predicts the residual offset from block figures, phase by phase: the finite gain of the null amplifier (the dual-input offset equation, equation 3 of the reference paper, in terms of the hold pair levels), the pedestals of the matched switch pairs on Cn and Cm (its equation 5), the part of each step on Cn1 that the null's self-zero leaves at the end of phase 1, the part of the main's correction left at the end of phase 2, the input error with which the null returns each step on Cm1 in phase 2, and the charge that the input switches move through the gain network. Each phase's average input error is referred to the pins through the noise gain of 21/20. The model also estimates the input noise of each held phase from the noise of the two amplifiers and of the gain network.

The `model` bench runs the core in its gain-20 loop, driven by the phase driver, on the drawn core and on five patched copies of the schematic core, and reads there every parameter, the bench's own residual and its split between the phases. It then runs the macro's offset transient nominal and with 5 mV on a whole side of the main and of the null primary pair. The model follows the core loop bench's change within 20% in the three validation cases of the project's own (a reference switch without its NMOS dummy, each of S4 and S6, and 20 fF more on the null output), and follows both of the macro's 5 mV shifts within 17%, but it sits 3.2 to 5.1 uV below the macro's residual, so the specification's three model rows are missed and listed in `signoff/pending`. The design notes give the terms, each case and the attempts.

## Layout

The core is drawn by `layout/ducaz_core.tcl`, which places the kit's devices and wires them by hand. It measures 152.6 um by 269.0 um (41,049 um2). The hold capacitors form a 2 by 2 array at the bottom, with Cm1 beside Cm2 and Cn1 beside Cn2, and no phase line runs over them. Above them a Metal3 channel carries the phase lines between VSS shields, then the switch row, with S3, S4, S5 and S6 in one cluster under the null output, and the two amplifiers on top, each primary pair a common-centroid cross-quad with end dummies inside its own guard rings. Tap strips cross each amplifier's PMOS well, and a thick-oxide substrate tap runs up the middle of each amplifier's fold sinks, between the two middle columns, so that no part of an active area lies more than 20 um from a tie of its well or of the substrate. This was measured on the GDS of commit 32b16f4 in KLayout, outside the sign-off, by growing the ties 20 um, since the kit's deck in the sign-off passes an active shape that touches a grown tie anywhere along it. The null output runs on Metal4, which no phase line uses. All ports are labelled on Metal3 at the cell edge: INP, INN and VAZ on the right beside the switch row, the others on the left.

![Core layout](doc/ducaz_core_layout.png)

The gain network is drawn by `layout/ducaz_gain_network.tcl`. It measures 481.1 um by 239.1 um. Its 90 rppd units (w 4 um, l 154 um) stand in one row: R1 and R3 interleaved in the middle, R2 and R4 in ABBA pairs around them, two dummies at each end and a row of short dummy bars above and below. The layout is its own image under a half turn about the array's centre, which maps R1 onto R3, R2 onto R4 and each port onto its partner (SENSN onto SENSP, INN onto INP, OUT onto REF), so the feeds and junctions match square for square and cut for cut. INP and INN leave from the dead ends of their junction buses, where no string current flows. The ports are labelled on Metal3, SENSP, INN and OUT at the top edge and their images at the bottom.

![Gain network layout](doc/ducaz_gain_network_layout.png)

The extracted null output node holds 9.36 fF at tt (9.46 fF slow, 9.28 fF fast) against its 10 fF target, 5.79 fF of it wiring. Its largest coupling to a phase net is 0.187 fF to PHI1B, all of it inside the switch cells. These figures come from the extracted netlist of `signoff extract signoff/ducaz_core.toml ducaz_core`, with the node held at VAZ and its admittance read at 1 MHz.

## Building and testing

The project needs ngspice 45, xschem, Yosys, Icarus Verilog, Magic, KLayout, OpenROAD with its flow scripts (ORFS) in `$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for `make datasheet`, ImageMagick and xvfb for `make schematics`), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command of this flow. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell, synthesises the sequencer to its transistor and d_cosim netlists, draws the core and the gain network, and runs the macro's transfer bench at the typical corner |
| `make test` | runs the unit tests and the whole sign-off of the three configurations, `signoff run signoff/ducaz.toml`, `signoff run signoff/ducaz_core.toml` and `signoff run signoff/ducaz_gain_network.toml`, as CI does |
| `make layout` | draws the auto-zero core with Magic from `layout/ducaz_core.tcl` into `build/layout/ducaz_core.gds` (also part of `make`) |
| `make network-layout` | draws the gain network with Magic from `layout/ducaz_gain_network.tcl` and adds the rppd units' EXTBlock layer with KLayout, into `build/layout/ducaz_gain_network.gds` (also part of `make`) |
| `make png` | renders the layout pictures `doc/ducaz_core_layout.png` and `doc/ducaz_gain_network_layout.png` from the GDS |
| `make records` | runs the recorded cases that no row holds (forced hold capacitors, late VDD, VDD dropout, VDDD absent, the mismatch draws of both sequencer netlists, the 50 uV readback) |
| `make crossings` | runs every block bench at tt, slow, fast and the five crossings of the supply, temperature and passive ranges, with each corner's figures in `build/records/crossings/CORNER/spec/table.md` |
| `make datasheet` | runs the held-phase supply rejection and noise sweeps at tt and redraws the datasheet curves in `doc/` from them and from the last sign-off run in `build/signoff/ducaz` (needs matplotlib) |
| `make redraw-check` | compares the netlist of every redrawn leaf with the one that its schematic wrote before the redraw, device for device |
| `make flow` | places and routes the sequencer with the kit's stock OpenROAD flow in `build/flow` and prints its routing violations and its worst setup and hold slack |
| `signoff sim signoff/ducaz.toml BENCH --corner tt` | runs one bench at one corner while you work |

## Files

| Folder | Content |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | `ducaz_core` (both amplifiers, switches, hold capacitors), `ducaz` (the macro) and the sequencer's d_cosim wrapper |
| `layout/` | the Magic Tcl scripts that draw `ducaz_core` and `ducaz_gain_network`, the EXTBlock step of the network, the report of the core's hold nets, and the script that renders the pictures |
| `rtl/` | the sequencer in SystemVerilog and its synthesis rules |
| `flow/` | the sequencer's OpenROAD flow: its ORFS configuration, constraints and report script |
| `tb/` | Icarus benches of the sequencer and its d_cosim top |
| `benches/` | ngspice benches of the macro, `benches/blocks/` of single blocks, `benches/model/` of the model bench, `benches/records/` of the recorded cases, the datasheet sweeps and the crossings configuration |
| `ducaz/` | waveform measurements (offset, settling, tone) and the residual offset and noise model, product code with tests in `tests/` |
| `signoff/` | the three sign-off configurations (the macro, kind models, and the drawn core and the drawn gain network, kind analog), the locked limits and the open items |
| `doc/` | the datasheet with its curves and the script that draws them, design notes and the design review |
