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
was built and the sign-off was timed.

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
     - None yet. The charge measured within 5 ns of a closing edge is not
       the charge that the null amplifier must return, and a better
       measure of it is the open step.
     - ``make records`` (``model`` with ``extra_nout`` at 20 fF), listed
       in ``signoff/pending``.
   * - 24
     - The core bench that feeds the model reads its own residual at
       +2.34 uV at tt, while the macro reads -3.14 uV and the model
       evaluated on that bench's figures reads -3.18 uV.
     - The nominal model row may be met partly by chance.
     - None. The core bench drives the switches with ideal bench phases,
       and the macro with the phase driver, so the bench does not carry
       the driver's own edges.
     - ``model`` bench prints ``bench_residual_uv`` beside the macro's
       figure.
   * - 25
     - An offset sample costs about 920 time points a clock period, some
       410 of them within 16 ns of each clock edge, so a whole CI run
       takes about 38 minutes on 8 cores.
     - Breaks the 30-minute aim, not the 120-minute limit.
     - None found. KLU, a 50 ns step limit, slower bridge edges and trtol
       3 were tried and recorded, and none gives more than 3%. The wake
       bench stops at 80 us in place of 102 us.
     - Simulation time in the design notes.

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project,
and each must fail the row named. All four were caught in the fresh-clone CI
run of commit 4884dbd (the faults check of each configuration).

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
