# Ducaz

Ducaz is an auto-zero sense amplifier hard macro on IHP SG13G2. It senses the low-side laser-bias shunt of an optical transceiver at a gain of 20 for the monitor ADC, beside the SerDes digital rails, and holds its residual offset without trim. A nested continuous-time auto-zero opamp sits inside a four-resistor rppd difference network, so OUT = REF + 20 (SENSP - SENSN) with REF = 0.5 V. The main amplifier amplifies without interruption, while a null amplifier measures the main amplifier's offset every clock period and cancels it through the main amplifier's auxiliary input. The technique follows "A High Precision CMOS Opamp Suitable for ISFET Readout" (Chinese Journal of Semiconductors, 2008), sections 3 and 4, with on-chip cap_cmim hold capacitors and a 250 kHz clock.

This is the first cut: every block is drawn as transistors in its schematic, the sequencer is synthesised to the kit's standard cells, and every bench runs on the whole macro. Nothing is laid out yet.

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

OUT and READY are valid only while CLK runs. A stopped clock freezes one phase, and the held correction then drifts with switch leakage.

## Operation

In phase 1 the null amplifier's primary inputs are shorted and it zeroes itself through its auxiliary input, leaving the correction on Cn1. In phase 2 it senses INP - INN and drives the main amplifier's auxiliary input, whose correction Cm1 then holds through phase 1. The switches to VAZ (S4, S6) open together with the switches to the null output (S3, S5), so the charge that the pair injects lands on both sides of an auxiliary input as common mode.

| Switch | Connects | Closed in |
|---|---|---|
| S1 | INP to the null amplifier's input NP | phase 2 |
| S2 | INN to NP | phase 1 |
| S3 | null output to Cn1 | phase 1 |
| S4 | VAZ to Cn2 | phase 1 or reset |
| S5 | null output to Cm1 | phase 2 |
| S6 | VAZ to Cm2 | phase 2 or reset |
| S7, S8 | Cm1 to Cm2, Cn1 to Cn2 | reset |

While PD is high, and while BIAS_OK is low, the sequencer holds both phases low and reset high, and READY low. The bias enable follows PD directly through the phase driver. After release the sequencer synchronises the release in two flops, holds reset for one more clock period so that the hold capacitors follow VAZ up, and then makes phase 1 from the clock's high half and phase 2 from its low half. It counts eight auto-zero cycles and raises READY. A new PD or a loss of BIAS_OK drops READY at once.

## Results

RESULTS_TABLE

## Building and testing

The project needs ngspice 45, xschem, Yosys, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command of this flow. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell, synthesises the sequencer to a transistor netlist, and runs the macro's transfer bench at the typical corner |
| `make test` | runs the unit tests and the whole sign-off, `signoff run signoff/ducaz.toml`, as CI does |
| `make records` | runs the recorded cases that no row holds (forced hold capacitors, late VDD, VDD dropout, VDDD absent) |
| `signoff sim signoff/ducaz.toml BENCH --corner tt` | runs one bench at one corner while you work |

## Files

| Folder | Content |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | `ducaz_core` (both amplifiers, switches, hold capacitors) and `ducaz` (the macro) |
| `rtl/` | the sequencer in SystemVerilog and its synthesis rules |
| `tb/` | Icarus benches of the sequencer |
| `benches/` | ngspice benches of the macro, `benches/blocks/` of single blocks, `benches/records/` of the recorded cases |
| `ducaz/` | waveform measurements (offset, settling, tone), product code with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes and the design review |
