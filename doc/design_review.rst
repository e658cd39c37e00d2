Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Each finding below was worked through as a concrete
case, and the plan was changed where the case held. The table gives the
failing case, its severity, the fix and the test or run that covers it. A
second reading of the plan added the sequencer case (9). Findings 10 to 17
come from a review of the first cut (its netlists, benches and one wake-up
run with the inner nodes saved), and 18 to 22 from a review of the plan for
the corners and the drawn core. Findings 23 to 25 came up while the model
was built and the sign-off was timed. Findings 26 to 38 come from a
review of the built design (its circuits and benches, the drawn core, and
the model with its tests and faults), and 39 to 43 from a review of the
plan for the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The null output node moves between the Cn1 and Cm1 levels every
       phase. With 15 to 25 fF on it, 10 uS of null gm and 2 us phases, the
       charge it carries needs about 60 uV of input error, so the residual
       offset reached about 115 uV, and a 5 mV shift on a main-pair device
       moved the transistors far more than the dual-input offset equation
       predicts.
     - Blocks the residual offset rows and two model rows.
     - Hold capacitors of 6 pF, null gm about 30 uS, main GBW about 7 MHz,
       and at most 10 fF on the null output with S3 and S5 at the null
       output. The model carries the charge-sharing term, with Cp taken from
       a block bench.
     - ``offset`` bench; ``ota_null`` bench prints the node capacitance
       ``cp_ff`` against its 10 fF target; the three model rows in the
       ``model`` bench. The 20 fF case is finding 23.
   * - 2
     - Both auto-zero loops settled about 39% per cycle, so a 3 mV sample at
       the slow corner needed 13 cycles and wake-up reached about 70 us, and
       up to 120 us with the hold capacitors starting at 0 V or floating.
     - Blocks the wake-up rows.
     - Loop time constants of about 2 us. A reset state shorts Cm1 to Cm2
       and Cn1 to Cn2 (S7, S8) while S4 and S6 hold the other plates at VAZ,
       so all four capacitors start at VAZ. The bias enable follows PD
       directly, overlapping the synchroniser.
     - ``wake`` bench at every corner; ``wake_forced`` bench of
       ``make records``, at the slow corner on the offset row's ten
       samples with the hold capacitors forced to 0 V and to VDD.
   * - 3
     - READY counted clock cycles only. With VDDD and CLK present and VDD
       100 us late, READY rose while OUT was still at 0 V, and stayed high
       through a VDD dropout.
     - Breaks the READY clause of the wake-up row in a mode no row runs.
     - BIAS_OK, shifted to VDDD, clears the sequencer and drops READY.
     - ``late_vdd`` and ``vdd_dropout`` benches of ``make records``, VDD
       100 us after VDDD and a 20 us VDD dropout, at slow and fast.
   * - 4
     - With VDD up and VDDD absent, a cross-coupled level shifter keeps its
       power-up state. An enable that comes up high draws the active
       current, and both phases high join INP to INN and Cn1 to Cm1.
     - Degrades the power-down current and the hold state.
     - Every level shifter settles to the power-down state without VDDD,
       and a NOR interlock on the VDD side keeps PHI1 and PHI2 apart.
     - ``phase_driver_novddd`` bench of ``make records``: VDDD at 0 V, VDD
       ramped, latch states forced both ways, at slow and fast.
   * - 5
     - A stopped clock freezes one phase, and at 105 C switch leakage moves
       a held capacitor by about 25 mV/ms while READY stays high.
     - Degrades a margin outside the specified operation.
     - None in this design. The clock is supplied by the system, and the
       README states that OUT and READY are valid only while CLK runs. A
       clock-loss detector is later work, outside the specification.
     - None. The caveat stands in the README.
   * - 6
     - In phi2 the null path's gain at 1 kHz exceeds the main path's by
       about 40, so the input noise is the null amplifier's. A noise run
       held in phi1 alone reads low and passes falsely.
     - Stretch noise row, and a bench that could misreport it.
     - The noise bench runs .noise in both held phases and prints the
       worse. The null gm of about 30 uS is sized for the noise.
     - ``noise`` bench, both phases printed.
   * - 7
     - A whole sign-off needs about 48 whole-macro transients, 30 of them
       offset samples, so at 7 s of CPU a clock period it took about
       50 minutes on 8 cores.
     - Breaks the CI time budget.
     - Every bench is cut to wake-up plus its windows, the sequencer's
       counter stops at READY, and the CPU time of a clock period is
       recorded.
     - CPU time per clock period and the whole CI time, recorded in the
       design notes.
   * - 8
     - A start-up whose pull-up stays on feeds the clamped node in
       power-down, about 2 to 3 uA at ff, 3.6 V and 105 C. The clock running
       in power-down costs about 6 nA a flop.
     - Blocks the power-down current row with a usual start-up.
     - PD opens the start-up's supply branch, and the power-down budget
       carries the start-up and the clocked sequencer.
     - ``supply`` bench at every corner with the clock running in
       power-down; ``startup`` bench.
   * - 9
     - With PD held low and VDD up, VDDD rises with the sequencer's flops in
       arbitrary states, for example with the count at N_READY. When
       BIAS_OK rises, READY follows at once, before any auto-zero cycle has
       run.
     - Breaks the READY clause of the wake-up row after power-up.
     - Every sequencer flop is cleared while PD is high or BIAS_OK is low,
       and the release passes the synchroniser. BIAS_OK is low while VDDD
       is absent, because the enable's level shifter settles to off.
     - ``sequencer`` bench, case that starts from the READY state with PD
       always low.

   * - 10
     - The offset bench averaged V(INP) - V(INN), which holds the switches'
       glitch area and leaves out the gain network. Four typical samples
       read -19, -62, +80 and -58 uV from OUT against 6 to 15 uV at the
       amplifier's input, about 60 uV a sigma from the rppd units.
     - Blocks the residual offset rows and the model rows.
     - The figure ``residual_uv`` is the macro's input-referred error from
       OUT, REF, SENSP and SENSN at the pins, over whole clock periods, and
       ``amplifier_uv`` and ``network_uv`` are printed beside it. The
       network's units are four times the area (4 um by 154 um), and R1
       and R3 are each two series pairs in parallel.
     - ``offset`` bench at every corner and sample; extractor tests with
       known offsets of each sign from OUT.
   * - 11
     - With no mismatch the residual read 11.0 uV at tt, all samples of one
       sign, from a term that no note explained.
     - Blocks the model rows, limits the stretch row.
     - The blanket node shunt, which put about 18 fF on the null output, is
       gone, and alpha_m is 5. The nominal residual reads 1.37 uV at tt on
       the schematic. A block bench of the core in its closed loop with
       bench phases splits the term: matched-pair pedestals of about
       -51 uV that cancel between the two loops because alpha_m is half of
       alpha_n, and a charge-sharing term far below the plan's formula.
     - ``injection`` bench at every corner, and ``offset`` at tt with no
       mismatch, recorded in the design notes.
   * - 12
     - A node shunt of 10 fF and 1 TOhm on every node doubled the null
       output node and still let 2 of 48 runs stop.
     - Voids rows at single corners and distorts the offset.
     - The shunt is removed. The stalls are mended where they occur: a
       scoped 10 fF load on the logic's own nodes where the sequencer runs
       as transistors, trtol 1 for the regenerative edges (BIAS_OK
       comparator, level shifters, gate stacks), and supplies ramped from
       zero so that the operating point always converges. The design notes
       give each case.
     - A whole sign-off with no run stopped; no ``cshunt`` in any deck.
   * - 13
     - The macro cost 8.6 to 15 CPU-s a clock period against 3 s
       budgeted, and CI took 36 to 44 minutes.
     - Breaks the CI aim.
     - The sequencer runs in d_cosim in the offset, supply_step, psrr and
       transfer benches, and every macro bench saves only the nodes that
       it measures.
     - CPU time of each bench and the whole CI time, in the design notes.
   * - 14
     - The stability bench broke the loop with a series source where the
       Miller stage's output impedance is not small against the load.
     - Can misreport both stability rows.
     - Tian's method at the same break point, and a 1 mV input step in
       each held phase with its overshoot printed.
     - ``stability`` bench at every corner.
   * - 15
     - The transfer error was 3.07 mV at tt and 7.66 mV at slow at the
       lowest output, unexplained.
     - Misses the transfer row at slow.
     - The error was a settling tail after each input step. The Miller
       capacitor is about 1.35 pF and alpha_m is 5, so the loop crosses
       over at 422 kHz at slow and the nested loop recovers faster.
     - ``transfer`` bench, each point's error printed; ``transfer_static``
       splits offset, gain and linearity with the phases held.
   * - 16
     - Every leaf schematic is a grid of devices tied by labels, so its
       topology cannot be read.
     - A reader cannot review the circuits.
     - Not done yet. The leaves are redrawn with the same netlists in the
       work that follows the drawn core.
     - None yet. Listed as an open item.
   * - 17
     - In reset the null output rails at VDD and dumps about 8 fF times
       2.2 V onto Cn1 at the first phi1.
     - Costs wake-up margin.
     - The sequencer holds phi1 through reset, so S3 ties the null output
       to the shorted hold capacitors at VAZ.
     - ``wake`` bench prints the null output's largest distance from VAZ
       through reset and the first phases.
   * - 18
     - The wake and supply benches keep the sequencer as kit-cell
       transistors, whose flops stall the step once the shunt is gone.
     - Can void both wake rows and both current rows.
     - The kit cells extracted from their layout still stalled, so those
       benches include a copy of the gate netlist with 10 fF on every
       node of the logic alone, stated in each deck.
     - ``sequencer_gates``, ``wake`` and ``supply`` at every corner.
   * - 19
     - About 59 minutes on 8 cores for the whole sign-off with the core
       configuration, the model bench and the faults.
     - Breaks the 30-minute aim.
     - A CPU budget of 14,400 CPU-s for the whole sign-off, recorded bench
       by bench.
     - CPU time of each bench, in the design notes.
   * - 20
     - A floorplan with S3 and S5 beside the phase lines couples each 3.3 V
       phase edge onto the null output.
     - Threatens the nominal model row and both offset rows.
     - S3 to S6 in one cluster at the null output, NOUT in a metal that no
       phase line shares or crosses, with VSS on both sides.
     - Extracted NOUT capacitance, 9.36 fF at tt against 10 fF, and its
       phase coupling, at most 0.187 fF (PHI1B), all inside the switch
       cells. Recorded in the README.
   * - 21
     - ngspice draws mismatch in netlist order, and the sequencer came
       first, so one seed named different circuits in the d_cosim and the
       transistor benches.
     - Hides a READY-before-settling case.
     - The sequencer is the last instance of the macro.
     - ``mismatch_cosim`` and ``mismatch_gates`` records: the same delvto
       on a main primary-pair device for seeds 1 and 2.
   * - 22
     - A readback source at the amplifier's input reaches OUT through the
       noise gain of 21, so 50 uV reads 52.5 uV.
     - Misreports the tolerance check.
     - The 50 uV source sits at the macro's input, between the SENSP pin
       and R3, and the network's share is printed beside the amplifier's.
     - ``offset`` bench with ``plant`` at 0 and 50 uV, recorded in the
       design notes.
   * - 23
     - With 20 fF added on the null output the macro's residual moves by
       -0.78 uV at tt and the model's by +0.83 uV. The added capacitance
       halves the null output's swing in the gap, the pedestals and the
       charge that lands on Cn1 as S3 closes, and the model's injection
       and charge-sharing terms each move by more than the whole shift.
     - The model cannot yet predict a sub-microvolt change of the layout
       within 20%, although the three model rows are met.
     - The model was derived again per phase (finding 26), and the case
       became the project's row ``model_change_nout_20f`` (finding 41),
       with 5 mV of raw null offset under both sides of the comparison,
       where the core loop bench moves by +23.2 uV and the model by
       +20.8 uV.
     - ``model_change_nout_20f``, ``model`` bench at tt.
   * - 24
     - The core bench that feeds the model reads its own residual at
       +2.34 uV at tt, while the macro reads -3.14 uV and the model
       evaluated on that bench's figures reads -3.18 uV.
     - The nominal model row may be met partly by chance.
     - The core loop bench that feeds the model is driven by the phase
       driver now (finding 30), and reads -5.68 uV against the macro's
       -5.50 uV.
     - ``model`` bench prints ``core_bench_residual_uv`` beside the
       macro's figure.
   * - 25
     - An offset sample costs about 920 time points a clock period, some
       410 of them within 16 ns of each clock edge, so a whole CI run
       takes about 38 minutes on 8 cores.
     - Breaks the 30-minute aim, not the 120-minute limit.
     - None found. KLU, a 50 ns step limit, slower bridge edges and trtol
       3 were tried and recorded, and none gives more than 3%. The wake
       bench stops at 80 us in place of 102 us.
     - Simulation time in the design notes.
   * - 26
     - The model returned the charge that lands on Cn1 as S3 closes through
       the null's primary input for the whole period. In phase 1 S2 shorts
       that input, so the self-zero loop removes it through the aux pair,
       and only the remainder at the end of phase 1 counts. The weight of
       the wrong term lay near 1/alpha_n, so it cancelled the Cn pedestal
       term by chance.
     - The model rows were met by cancellation, not by the physics.
     - The model is derived per phase: the self-zero remainder with its
       time constant, the Cn and Cm pedestals, the remainder of the main's
       correction from a two-state model of phase 2, the charge that
       returns Cm1's step through the null's input in phase 2, and the
       input switches. The model is first compared with the core loop
       bench's own residual and phase split. It sits 3.0 uV below that
       bench on the drawn core and 3.2 to 5.1 uV below the macro, so the
       three model rows of the specification are missed (1.05, 1.38 and
       1.71 of the band) and listed in ``signoff/pending``.
     - ``model`` bench at tt: each core case's residual and phase split
       against the model, and the specification's three model rows; the
       design notes, Offset model.
   * - 27
     - A constant of -3 uV passed all three agreement rows, because every
       compared residual lay inside the 3 uV floor, and the 5 mV shift sat
       on one of four parallel devices of a side.
     - The model's agreement proved nothing.
     - The shift sits on every finger of the INN side of the main pair and
       of the NP side of the null pair (5.12 mV of raw offset each). Three
       rows of the project's own compare the change from a base case on
       the core loop bench, within 20% of the bench's change: S6 without
       its NMOS dummy (+18.5 uV), S4 without its NMOS dummy (-23.2 uV) and
       20 fF on the null output under 5 mV of raw null offset (+23.2 uV).
       All three are met (0.63, 0.002 and 0.52 of the band).
     - ``model_change_*`` rows of ``signoff/ducaz.toml``, ``model`` bench
       at tt.
   * - 28
     - The ``cn2_tenth`` fault failed the nominal model row only because
       the model was wrong, and its patch was an engineered edit rather
       than a slip.
     - The fault on the model would stop being caught.
     - ``rref_decimal_slip``: the bias reference resistor entered 13.2 um
       long in place of 132 um, a slipped decimal point. The bias current,
       and with it the null's gm and gain that the model reads, move far
       from their design values, and the start-up row fails.
     - The fault entry, run in CI, fails ``bias_startup``.
   * - 29
     - The offset extractor's tests passed with the signed minimum in place
       of the worst by magnitude and with before and after swapped; the
       doubled-Cp test passed with Cp dropped or its sign flipped.
     - A worst of +120 and -20 uV would have read 20 uV.
     - The worst-of cases come in mirrored pairs in both orders, and the
       model's tests have known answers. Each named mutation, made on a
       copy, fails the tests.
     - ``tests/test_measure.py`` and ``tests/test_model.py``; the mutation
       tables in the design notes, Benches and Offset model.
   * - 30
     - S1 and S2 kick INP and INN, the model had no input-switch term, and
       the core bench ran on ideal phases: it read +2.34 uV against the
       macro's -3.14 uV.
     - Part of the residual that no term explained.
     - The input-switch term, from the charge that the core draws at INP
       and INN each period and the network's source impedance there
       (-0.19 uV at tt), and the core loop bench driven from the phase
       driver, which reads -5.68 uV against the macro's -5.50 uV.
     - ``model`` bench at tt.
   * - 31
     - Every hold node and the capacitors' shared bottom plate hung on
       single via cuts: one Via4 tied the 24 pF plate to VSS, and each
       capacitor landing was one Via4 and one TopVia1. One open cut would
       float one hold capacitor, or all four.
     - Yield.
     - Two cuts or more in every hold-path stack, cut arrays in the
       landing pads, and the plate tied to VSS along its edge by 313 Via4
       cuts. The stacks of one cut that are left are switch stripes with
       no room for a second cut, each joined on Metal1 and Metal2 to a
       neighbouring stripe with a cut of its own.
     - DRC and LVS of the core (``signoff/ducaz_core.toml``); the cut
       count of each hold net in the design notes, Core layout.
   * - 32
     - The four capacitor landings rose on Metal4 over the ten Metal3
       phase lines with no VSS between. CM2 coupled 0.77 fF to INP
       against CM1's 0.19 fF, and 0.88 fF to VAZ.
     - Degrades the offset margin.
     - The landings rise on Metal5 over a VSS sheet on Metal3 that crosses
       the same straps for all four. What each hold net still sees of a
       phase net is the gate overlap of its own switches; INP sees CM2 at
       0.33 fF against CM1's 0.10 fF.
     - Extracted coupling of each hold net to the phase nets, INP, INN,
       VAZ and the other hold nets, before and after, in the design
       notes, Core layout.
   * - 33
     - The null amplifier's aux pair was D A B D, and the main fold sinks a
       checkerboard on four columns, with the centroids 3.13 and 4.75 um
       apart.
     - Degrades matching.
     - The null aux pair is two units a side in common centroid, and the
       main fold sinks are ABBA over BAAB.
     - LVS of the core; the macro's offset rows with the extracted core.
   * - 34
     - CN1 coupled 7.64 fF to CM1 and 4.63 fF to CM2, so every phase 1
       write on CN1 disturbed the held Cm pair.
     - Degrades the offset margin.
     - The Cn landings centred in their gap, with VSS lines on Metal5
       between and beside the Cm and Cn hold lines. The coupling across
       the pairs fell to at most 0.50 fF.
     - Extracted hold-to-hold coupling, before and after, in the design
       notes, Core layout.
   * - 35
     - In power-down OUT floats and REF still feeds R4 and R3 into SENSP,
       about 2.1 uA, which no bench counted while the datasheet read under
       1 uA in power-down. SENSN sinks several microamps when active.
     - Misleads a system designer.
     - The supply bench prints the currents of REF, SENSP and SENSN in
       both states, and the pin table and the datasheet give them, with
       the output ripple at the clock frequency. The power-down row still
       counts VDD and VDDD only, as the specification defines it.
     - ``supply`` bench at every corner.
   * - 36
     - The stability bench held OUT at 1.5 V only, while the output
       stage's gm and the Miller pole move with OUT.
     - Could hide a margin loss at either end of the output range.
     - Both held phases run at OUT = 0.3, 1.5 and 2.5 V, and the worst of
       the three is printed and judged.
     - ``stability`` bench at every corner.
   * - 37
     - R1 and R3 were 4 units each against 20 for R2 and R4, so they
       carried 83% of the ratio error's variance, 11.8 uV a sigma at
       SENSN = 0.
     - The stretch offset row was missed.
     - R1 and R3 are five strings of five units, 25 each: 44% of a
       variance of 6.5 uV a sigma. The network is drawn in one row with
       dummies, its own image under a half turn, in its own
       configuration.
     - ``network_offset`` in ``signoff/ducaz_gain_network.toml``; the
       macro's offset rows with the drawn network.
   * - 38
     - The held-phase noise is 123 nV/rtHz at fast, 72 to 95% of it
       flicker of the pairs, sinks and loads.
     - The noise stretch row is missed.
     - None in this work; the noise stretch row is outside it.
     - ``noise`` bench; listed in ``signoff/pending``.
   * - 39
     - Five times the gate area on the mirror loads would lower the main
       mirror pole and the phase 2 margin, and a larger sink gate node
       would delay the null loop past READY at slow.
     - Would block the phase margin and READY rows if the noise fix were
       made by area alone.
     - None yet; the noise work is outside this work. The plan keeps the
       loads' size with source degeneration and grows pairs and sinks
       only.
     - Stability at three output levels and the wake rows at slow, once
       the noise work is made.
   * - 40
     - Area alone divides only the flicker part of the noise, and phase 2
       has a white floor of about 45 to 50 nV/rtHz from the null amplifier
       at 105 C, so 60 nV/rtHz is out of reach by area.
     - The noise stretch row would stay missed while its costs are paid.
     - None yet; the noise work is outside this work.
     - ``noise`` bench; listed in ``signoff/pending``.
   * - 41
     - The planned validation cases moved the residual too little (half of
       Cn2 about 14.5 uV, both dummies of a reference switch about 8 uV),
       and the Cp case mixed in the raw offset's own finite-gain term.
     - The model would have stayed shown only inside the 3 uV floor.
     - Each case was sized by one run first: a third of Cn2 moved the
       residual by only 2.2 uV and was not taken. The cases taken move the
       core loop bench by 18.5 to 23.2 uV, and the Cp case is compared with
       the same 5 mV of raw null offset without the capacitance. The model
       is fed the bench's figures of each changed circuit.
     - The project's three ``model_change_*`` rows.
   * - 42
     - The network's bench as first planned forced OUT from an independent
       source, so the drop of REF's source resistance read as an offset
       share on a perfect network; C-only extraction adds nothing at DC,
       so an unmatched via cut in one feed would go unseen; and its bar
       of 100 uV sat far above the 12 to 16 uV budgeted.
     - Would degrade the stretch offset margin unseen.
     - ``network_offset`` drives OUT from a bench source at V(REF) + 20
       (V(SENSP) - V(SENSN)) at the pins and prints 21/20 of
       V(INP) - V(INN). The layout is its own image under a half turn, so
       every feed has an exact copy on its partner: 22.8 squares of
       Metal3, 9 Via2 and 30 Via1 cuts a head on SENSP and SENSN alike,
       a difference of zero squares and zero cuts, and INP and INN leave
       past the last string, where no string current flows. Every via
       has at least four cuts. The project's own row holds the same
       figure at 20 uV.
     - ``offset_residual`` and ``offset_residual_budget`` in
       ``signoff/ducaz_gain_network.toml`` (worst 12.6 uV, sample 6, every
       corner); the count in the design notes, Gain network.
   * - 43
     - The sign-off cost about 16,200 CPU-s, and validation transients of
       the macro, the network's bench and a larger network would have taken
       CI to 45 to 58 minutes.
     - Breaks the 30-minute aim.
     - No macro transient was added: the network's bench is an operating
       point, the validation cases run on the core loop bench, and the
       core configuration's offset bench keeps its bench phases. The offset
       sample's settling was cut by 6 us to the measured figure (the
       windows lie within 0.35 uV of the settled value). The aim is still
       missed: the fresh-clone CI run of commit 6b2efa7 took 98.7 minutes
       on 8 cores, with about 40,100 s of CPU, because every macro
       transient carries the drawn network's extraction with its 282
       floating rppd body nets.
     - The whole CI time and each bench's run times, in the design notes,
       Simulation time.
   * - 44
     - With PD low through a slow VDD ramp, READY rises before OUT settles,
       because BIAS_OK rises far below 3.0 V.
     - Breaks READY outside documented use.
     - Datasheet, Supply sequencing: hold PD high until VDD is within range.
     - None.

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project,
and each must fail the row named. All four were caught in the fresh-clone CI
run of commit 6b2efa7 (the faults check of each configuration).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - ``miller_quarter``
     - The Miller capacitor of the output stage drawn at a quarter of its
       area.
     - ``loop_phase_margin_phase1``, ``stability`` bench at every corner.
   * - ``ready_kept_on_bias_loss``
     - READY cleared by PD alone, so it stays high when BIAS_OK falls.
     - ``sequencer_bench``, 129 failures of the Icarus bench.
   * - ``rref_decimal_slip``
     - The bias reference resistor entered 13.2 um long in place of
       132 um, so the bias runs at about 33 times its current and the
       model's null gm and gain move.
     - ``bias_startup``, ``startup`` bench at every corner: no start-up
       figure, the final unit current is 30.6 uA at tt.
   * - ``s6_clock_crossed``
     - The two clock lines of the reference switch S6 crossed in the
       layout.
     - LVS of the core, ``signoff/ducaz_core.toml``.
