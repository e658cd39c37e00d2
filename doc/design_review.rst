Design review
=============

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Each finding below was worked through as a concrete
case, and the plan was changed where the case held. The table gives the
failing case, its severity, the fix and the test or run that covers it. A
second reading of the plan added the sequencer case at the end of the table.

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
       ``cp_ff`` against its 10 fF target. The model rows are not built yet.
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
       datasheet states that OUT and READY are valid only while CLK runs. A
       clock-loss detector is an open item.
     - None yet. Listed as an open item.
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
