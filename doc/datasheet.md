# Ducaz datasheet

Ducaz is a gain-20 current-sense amplifier hard macro for IHP SG13G2. It senses the low-side shunt of a laser bias current and drives the monitor ADC of an optical transceiver with OUT = REF + 20 (SENSP - SENSN), where REF is 0.5 V. A nested continuous-time auto-zero amplifier keeps the residual input offset within 100 uV without trim, so you can read microvolt shunt drops without a calibration step. The macro wakes from power-down within 60 us, raises READY once OUT has settled, and draws less than 1 uA while powered down.

## Operation

The amplifier is a main operational transconductance amplifier that runs without interruption, and a null amplifier that measures the main amplifier's offset every clock period. Both have a primary input pair and an auxiliary pair, and each auxiliary pair takes a correction held on a pair of 6 pF MIM capacitors. In phase 1 the null amplifier shorts its primary inputs and zeroes its own offset onto Cn1. In phase 2 it senses the main amplifier's input and drives the main's auxiliary input through Cm1, which then holds the correction through the next phase 1. A four-resistor rppd network around the amplifier sets the gain, and a Miller output stage drives OUT.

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

The sequencer runs on VDDD from CLK and makes the two phases and READY. The phase driver shifts them to VDD with a non-overlap of 4.7 to 6.6 ns and an interlock that never lets both phases be high.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | digital rail, sequencer only |
| VSS | ground | 0 V | common ground |
| SENSP, SENSN | input | SENSN 0 to 0.3 V, SENSP - SENSN -10 to 100 mV | shunt sense |
| REF | input | 0.5 V | output reference |
| CLK | input | VDDD logic, 250 kHz | auto-zero clock |
| PD | input | VDDD logic, asynchronous | power-down, active high |
| OUT | output | 0.3 to 2.5 V into 5 pF | 0.5 V plus 20 times the input |
| READY | output | VDDD logic | high once OUT has settled after wake-up |

### Pin currents

The gain network stays connected in power-down, so REF feeds R4 and R3 into SENSP in both states, and when the macro is active OUT feeds R2 and R1 into SENSN. Count these currents in the shunt's and the reference's budgets; the power-down row below counts VDD and VDDD only. Currents are into the pin, averaged over two clock periods, with SENSP at 50 mV and SENSN at 0 V, so OUT sits at 1.5 V; the output ripple is OUT's peak-to-peak swing over the same two periods. Figures from the `supply` bench (extracted core and network) in the fresh-clone CI run of commit 32b16f4.

| Pin | State | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| REF | power-down | 2142 | 1967 | 2343 | nA |
| REF | active | 2142 | 1967 | 2343 | nA |
| SENSP | power-down | -2142 | -1967 | -2343 | nA |
| SENSP | active | -2142 | -1967 | -2343 | nA |
| SENSN | power-down | -0.12 | -0.17 | -1.20 | nA |
| SENSN | active | -7143 | -6565 | -7810 | nA |
| OUT ripple at the 250 kHz clock | active | 3220 | 4218 | 2740 | uVpp |

The SENSN current in the active state is (OUT - SENSN) / (R1 + R2), so it follows the output. The ripple is the clock's kick at the output, at its frequency and harmonics; an ADC that samples OUT should sample at a fixed phase of CLK or average over whole clock periods.

## Operating conditions

| Quantity | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| CLK frequency | | 250 | | kHz |
| CLK duty cycle | | 50 | | % |
| Load on OUT | | | 5 | pF |
| Source resistance at SENSP and SENSN | | 10 | | Ohm |
| Source resistance at REF | | 100 | | Ohm |

Note that each phase lasts half a clock period, so the clock's duty cycle sets the split between self-zeroing and correction.

## Electrical characteristics

Each row is a row of the specification, with its limit, and the least, typical and greatest figure over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 105 C, passives bcs), and over ten fixed-seed mismatch samples at each corner where the row has samples. Typical is the tt figure, or the median of the ten tt samples. Every figure comes from one sign-off run, `signoff run signoff/ducaz.toml` in the fresh-clone CI run of commit 32b16f4. "Extracted core and network" means that the auto-zero core and the gain network are simulated from their drawn layouts, extracted C only, with the other blocks (bias, phase driver, output stage) from their schematics. The sequencer runs as its gate netlist in Icarus, except in the wake-up and supply current rows, where it runs as transistors of the kit's cells.

| Parameter | Conditions | Least | Typical | Greatest | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Residual input offset | error of OUT referred to SENSP - SENSN, untrimmed, worse of SENSN at 0 V and 0.3 V | 1.98 | 6.36 | 14.0 | at most 100 (stretch 25) | uV | extracted core and network |
| Wake-up time | PD release until OUT stays within 2 mV of its final value | 23.6 | 27.6 | 31.8 | at most 60 | us | extracted core and network |
| READY after settling | READY rise less the wake-up time | 10.2 | 14.4 | 18.4 | at least 0 | us | extracted core and network |
| Supply rejection | 13 kHz, 50 mVpp on VDD, referred to the input | 77.8 | 80.0 | 80.1 | at least 40 | dB | extracted core and network |
| Offset change after a supply step | 100 mV step within 3.0 to 3.6 V | 0.045 | 0.045 | 0.105 | at most 20 | uV | extracted core and network |
| Active supply current | VDD plus VDDD, clock running, tt only | | 77.6 | | at most 200 | uA | extracted core and network |
| Power-down supply current | VDD plus VDDD, clock running | 62.2 | 87.9 | 557 | at most 1000 | nA | extracted core and network |
| Transfer error | OUT against 0.5 V + 20 (SENSP - SENSN), inputs -10 to 100 mV, SENSN 0 and 0.3 V | 0.231 | 0.732 | 1.12 | at most 5 | mV | extracted core and network |
| Phase margin, phase 1 held | gain-20 loop, Tian's method, worst of OUT at 0.3, 1.5 and 2.5 V | 71.6 | 73.4 | 74.4 | at least 45 | deg | extracted core and network |
| Phase margin, phase 2 held | gain-20 loop, Tian's method, worst of OUT at 0.3, 1.5 and 2.5 V | 52.4 | 54.2 | 55.1 | at least 45 | deg | extracted core and network |
| Bias start-up | every node at zero, to 90% of the final current | 0.913 | 1.01 | 1.15 | at most 10 | us | bias schematic |
| Input noise at 1 kHz | .noise of the worse held phase | 95.8 | 109 | 123 | at most 60 (stretch) | nV/rtHz | extracted core and network |
| Model against transistors, nominal | model error over the larger of 20% and 3 uV, tt | | 1.05 | | at most 1 | fraction of band | model and extracted core and network, missed |
| Model against transistors, main-pair shift | 5 mV on the whole INN side of the main primary pair, tt | | 1.38 | | at most 1 | fraction of band | model and extracted core and network, missed |
| Model against transistors, null-pair shift | 5 mV on the whole NP side of the null primary pair, tt | | 1.71 | | at most 1 | fraction of band | model and extracted core and network, missed |
| Sequencer bench failures | self-checking Icarus bench, power-down in mid-count included | | 0 | | at most 0 | failures | RTL |
| Unknown outputs after reset | Icarus, RTL and gate netlist | | 0 | | at most 0 | outputs | gate netlist |
| Routing violations | kit's stock OpenROAD flow | | 0 | | at most 0 | violations | sequencer layout |
| Setup slack | slow and fast Liberty, 5% derate | | 1198.6 | | at least 0 | ns | sequencer layout |
| Hold slack | slow and fast Liberty, 5% derate | | 0.121 | | at least 0 | ns | sequencer layout |

The residual offset meets its limit and its stretch goal of 25 uV at every sample: the worst is 14.0 uV (fast, sample 8), of which the offset bench gives -7.0 uV to the gain network and -7.0 uV to the amplifier (its input error of +6.7 uV through the noise gain of 21/20). The input noise misses its stretch goal of 60 nV/rtHz, because the held-phase estimate counts the amplifiers' flicker noise in full. The worst power-down current is at fast, 105 C, where the hv devices leak. The Python model of the offset misses the three model rows: it follows the macro's change under both 5 mV shifts within 17%, but sits 3.2 to 5.1 uV below the macro's residual, against a band of 3 uV.

## Power-down, phases and READY

PD is asynchronous and active high. While PD is high the bias is off, both phases are low, reset is high and READY is low, and every gate of the analog blocks is pulled to its off rail. The bias enable follows PD directly, so the bias starts while the release is being synchronised.

| Step after PD falls | Duration |
|---|---|
| Release synchronised in two flops on CLK | 2 clock periods |
| Wait for BIAS_OK, the bias current comparator | about 1 us, overlapped with the above |
| Reset held, with phase 1, so the hold capacitors follow VAZ | 1 clock period |
| Auto-zero cycles counted before READY | 8 clock periods |
| READY rises | about 42 us after release at tt |

Then phase 1 follows the clock's high half and phase 2 its low half. Each phase rises only after the phase driver reports that the other one has fallen on the VDD side, so the phases never overlap. A new PD, or a loss of BIAS_OK, drops READY at once, also in mid-count, and the wake-up starts again.

You can use OUT once READY is high. Before that, OUT overshoots its final value by about 0.4 V within 4 us of release, and then stays within 30 mV of it while the auto-zero loops settle (`wake`, tt, 50 mV input).

## Supply sequencing

VDD and VDDD can come up in either order. Hold PD high until VDD is within 3.0 to 3.6 V. BIAS_OK rises while VDD is still far below its range, so with PD low during a slow VDD ramp, READY can rise before OUT has settled. The cases below were run outside the sign-off (`make records`), on the whole macro with the extracted core except the first, which runs the phase driver alone. No specification row holds them.

| Case | Result |
|---|---|
| VDDD at 0 V, VDD ramped | every level shifter settles to its power-down state, the phases are never both high, and the VDD current stays at 0.18 nA (slow) and 2.7 nA (fast) |
| VDD ramped in 5 us, 100 us after VDDD, PD low | OUT settles 35.3 us (slow) and 27.1 us (fast) after VDD starts to rise, and READY rises 12.7 us and 16.9 us after that |
| VDD lost for 20 us while awake | READY stays low during the dropout (at most 6.2 uV), OUT settles 31.2 us (slow) and 24.0 us (fast) after VDD returns, and READY rises 12.8 us and 20.0 us after that |
| Hold capacitors at 0 V or at VDD before release | OUT settles in 30.7 to 32.7 us over ten slow samples and READY follows 9.3 to 11.3 us later, the same in both cases, because reset shorts the capacitors to VAZ |

## Clock stop

OUT and READY are valid only while CLK runs. A stopped clock freezes one phase, and at 105 C switch leakage then moves a held capacitor by about 25 mV/ms while READY stays high, because the macro has no clock-loss detector. If the clock can stop, assert PD until it runs again.

## Curves

The curves are drawn by `doc/plots.py` (`make datasheet`) from the sign-off run named above (its `noise` bench writes the held-phase spectra) and from a held-phase supply sweep at tt (`psrr_ac`, extracted core).

![Wake-up of OUT and READY at each corner](datasheet_wake.png)

![Transfer error against the input at both common modes](datasheet_transfer.png)

![Residual offset over the mismatch samples at each corner](datasheet_offset.png)

The supply rejection against frequency comes from a small-signal model of the loop with the switches held in each phase, in which the auto-zero loops are frozen. It is not the clocked figure, which the psrr bench measures at 13 kHz only (triangles).

![Supply rejection against frequency](datasheet_psrr.png)

The input noise spectrum is a .noise estimate of each held phase. It counts the full flicker noise of both amplifiers, which the clocked auto-zero loops suppress at low frequencies, so it overstates the clocked circuit's noise there.

![Input noise spectrum in each held phase](datasheet_noise.png)

## Layout

The auto-zero core (both amplifiers, the eight switches and the four hold capacitors) is drawn, and it measures 152.6 um by 269.0 um (41,049 um2). The gain network is drawn too. The bias, phase driver, output stage and sequencer are not drawn yet, so the macro's outline and its pin positions at the macro edge are not fixed. The sequencer alone places and routes on a 94.9 um square die in the kit's stock OpenROAD flow, with 51 cells.

![Core layout](ducaz_core_layout.png)

The core's ports are labelled on Metal3 at its left and right edges, with the origin at the lower left corner.

| Port | Edge | Height (um) |
|---|---|---|
| PHI1, PHI1B, PHI2, PHI2B | left | 136.8, 137.6, 138.4, 139.2 |
| PHI1R, PHI1RB, PHI2R, PHI2RB | left | 140.0, 140.8, 141.6, 142.4 |
| RST, RSTB | left | 143.2, 144.0 |
| VBP, VCP, VCN | left | 148.8, 149.6, 150.4 |
| MOUT | left | 151.2 |
| VDD, VSS | left | 152.0, 152.8 |
| VBN | left | 153.6 |
| VAZ, INN, INP | right | 145.6, 146.4, 147.2 |

The hold capacitors form a 2 by 2 array at the bottom, with no phase line over them, and the amplifiers sit on top, each primary pair a common-centroid cross-quad with end dummies inside its own guard rings. The null output runs on Metal4, which no phase line uses. Its extracted capacitance is 9.36 fF at tt against a 10 fF target, and its largest coupling to a phase net is 0.19 fF (PHI1B).

The gain network measures 481.1 um by 239.1 um. Its 90 rppd units (w 4 um, l 154 um) stand in one row, R1 and R3 interleaved in the middle and R2 and R4 in ABBA pairs around them, with two dummies at each end and a row of short dummy bars above and below. The drawing is its own image under a half turn, so every feed and junction of a resistor has an exact copy on its partner, and INP and INN leave from points where no string current flows.

![Gain network layout](ducaz_gain_network_layout.png)

The network's ports are labelled on Metal3 at its top and bottom edges, and VSS on Metal1 on its substrate ring, with the origin at the lower left corner.

| Port | Edge | Distance from the left edge (um) |
|---|---|---|
| OUT, INN, SENSP | top | 98.0, 313.0, 343.0 |
| SENSN, INP, REF | bottom | 138.0, 168.0, 383.0 |
| VSS | left | at a height of 119.6 |

## Schematics

Each leaf cell is an xschem schematic, rendered here by `make schematics`.

| Cell | Content |
|---|---|
| ![Bias](schematic_ducaz_bias.png) | constant-gm bias with start-up, power-down gating, VAZ and BIAS_OK |
| ![Main amplifier](schematic_ducaz_ota_main.png) | main amplifier, PMOS-input folded cascode with primary and auxiliary pairs |
| ![Null amplifier](schematic_ducaz_ota_null.png) | null amplifier, the same topology |
| ![Switch](schematic_ducaz_switch.png) | complementary switch with its dummies on the capacitor side |
| ![Output stage](schematic_ducaz_output_stage.png) | Miller output stage |
| ![Gain network](schematic_ducaz_gain_network.png) | four-resistor rppd difference network |
| ![Phase driver](schematic_ducaz_phase_driver.png) | level shifters, interlock and drivers of the phases |
