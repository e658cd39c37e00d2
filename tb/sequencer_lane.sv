// Sequencer bench lane

`timescale 1ns / 1ps

module sequencer_lane #(
    parameter int N_READY       = 8,
    parameter int PHI1_FB_DELAY = 35,
    parameter int PHI2_FB_DELAY = 45,
    parameter int SAMPLE_DELAY  = 1000,
    parameter int MAX_REPORTS   = 20
) (
    input  logic CLK,
    input  logic PD,
    input  logic BIAS_OK,
    input  logic hold_phi1_fb,
    input  logic hold_phi2_fb,
    output int   failures
);

    localparam int COUNT_WIDTH = (N_READY > 1) ? $clog2(N_READY) : 1;
    localparam int RUN_EDGE    = 3;

    logic PHI1, PHI2, RST, READY;
    logic PHI1_FB, PHI2_FB;
    logic phi1_delayed, phi2_delayed;

    ducaz_sequencer #(.N_READY(N_READY)) dut (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .PHI1_FB(PHI1_FB), .PHI2_FB(PHI2_FB),
        .PHI1(PHI1), .PHI2(PHI2), .RST(RST), .READY(READY)
    );

    // Stand in for the level shifters
    assign #(PHI1_FB_DELAY) phi1_delayed = PHI1;
    assign #(PHI2_FB_DELAY) phi2_delayed = PHI2;
    assign PHI1_FB = phi1_delayed | hold_phi1_fb;
    assign PHI2_FB = phi2_delayed | hold_phi2_fb;

    // Reference model
    // The model counts rising clock edges since the clear lifted. The release reaches
    // the synchroniser's output on the second edge, reset lifts on the third, and each
    // further edge closes one phi1-phi2 cycle.
    logic clear;
    int   edges = 0;

    assign clear = PD | ~BIAS_OK;

    always @(clear)
        if (clear !== 1'b0)
            edges = 0;

    always @(posedge CLK)
        if (clear === 1'b0 && edges < RUN_EDGE + N_READY)
            edges <= edges + 1;

    function automatic logic expect_running();
        return clear === 1'b0 && edges >= RUN_EDGE;
    endfunction

    function automatic logic expect_ready();
        return clear === 1'b0 && edges >= RUN_EDGE + N_READY;
    endfunction

    // Count and report failures
    initial failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("lane %0d: %s at %0d ns", N_READY, what, $time);
    endtask

    task automatic compare(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s reads %b, model %b", name, actual, expected));
    endtask

    // Compare every output with the model in mid phase
    always @(CLK) begin
        #(SAMPLE_DELAY);
        compare("PHI1", PHI1, clear === 1'b0 && (!expect_running() || CLK) && !hold_phi2_fb);
        compare("PHI2", PHI2, expect_running() && !CLK && !hold_phi1_fb);
        compare("RST", RST, !expect_running());
        compare("READY", READY, expect_ready());
    end

    // Check the safe state just after a clear
    always @(posedge clear) begin
        #1;
        if (PHI1 !== 1'b0 || PHI2 !== 1'b0 || RST !== 1'b1 || READY !== 1'b0)
            fail("outputs not safe 1 ns after the clear");
    end

    // Check edges against the model
    always @(posedge READY) begin
        #1;
        if (!expect_ready())
            fail("READY rose before the full count");
    end

    always @(negedge RST) begin
        #1;
        if (!expect_running())
            fail("RST fell before its time");
    end

    // Check break-before-make on the feedback
    always @(posedge PHI1)
        if (PHI2_FB !== 1'b0 || PHI2 !== 1'b0)
            fail("PHI1 rose before PHI2 was reported low");

    always @(posedge PHI2)
        if (PHI1_FB !== 1'b0 || PHI1 !== 1'b0)
            fail("PHI2 rose before PHI1 was reported low");

    always @(PHI1 or PHI2)
        if (PHI1 === 1'b1 && PHI2 === 1'b1)
            fail("phases overlap");

    // Check that the counter is quiet once READY is up
    always @(dut.cycles or dut.done)
        if (READY === 1'b1 && clear === 1'b0)
            fail("counter moved after READY");

    // Load the READY state into every flop, as after a power-up
    task automatic force_ready_state();
        force dut.sync_first = 1'b1;
        force dut.released   = 1'b1;
        force dut.running    = 1'b1;
        force dut.cycles     = COUNT_WIDTH'(N_READY - 1);
        force dut.done       = 1'b1;
    endtask

    task automatic release_state();
        release dut.sync_first;
        release dut.released;
        release dut.running;
        release dut.cycles;
        release dut.done;
    endtask

endmodule
