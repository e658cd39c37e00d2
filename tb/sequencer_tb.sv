// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int HALF_PERIOD = 2000;
    localparam int MAX_HALF_PERIODS = 500;
    localparam int FULL_COUNT = 8;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic BIAS_OK = 1'b0;
    logic hold_phi1_fb = 1'b0;
    logic hold_phi2_fb = 1'b0;
    int   failures_default, failures_short, failures_single;
    int   case_start;

    // Lanes with the default count and two short ones
    sequencer_lane #(.N_READY(FULL_COUNT)) lane_default (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .hold_phi1_fb(hold_phi1_fb), .hold_phi2_fb(hold_phi2_fb),
        .failures(failures_default)
    );

    sequencer_lane #(.N_READY(3), .PHI1_FB_DELAY(60), .PHI2_FB_DELAY(20)) lane_short (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .hold_phi1_fb(hold_phi1_fb), .hold_phi2_fb(hold_phi2_fb),
        .failures(failures_short)
    );

    sequencer_lane #(.N_READY(1)) lane_single (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .hold_phi1_fb(hold_phi1_fb), .hold_phi2_fb(hold_phi2_fb),
        .failures(failures_single)
    );

    // Run the 250 kHz clock for a bounded time
    initial
        repeat (MAX_HALF_PERIODS) #(HALF_PERIOD) CLK = ~CLK;

    function automatic int total_failures();
        return failures_default + failures_short + failures_single;
    endfunction

    task automatic begin_case();
        case_start = total_failures();
    endtask

    task automatic end_case(input string name);
        int found;
        found = total_failures() - case_start;
        if (found == 0)
            $display("case %s: ok", name);
        else
            $display("case %s: %0d failed checks", name, found);
        $display("%s_failures = %0d", name, found);
    endtask

    // Move to a point inside the high or the low half of the clock
    task automatic after_rise(input int edges, input int offset);
        repeat (edges) @(posedge CLK);
        #(offset);
    endtask

    task automatic after_fall(input int edges, input int offset);
        repeat (edges) @(negedge CLK);
        #(offset);
    endtask

    task automatic expect_all_ready(input logic level, input string name);
        if (lane_default.READY !== level || lane_short.READY !== level || lane_single.READY !== level) begin
            $display("case %s: READY is not %b in every lane at %0d ns", name, level, $time);
            lane_default.failures++;
        end
    endtask

    task automatic expect_not_ready(input string name);
        if (lane_default.READY !== 1'b0) begin
            $display("case %s: READY is up before the full count at %0d ns", name, $time);
            lane_default.failures++;
        end
    endtask

    initial begin
        // Power up with every flop in the READY state and the bias still off
        begin_case();
        lane_default.force_ready_state();
        lane_short.force_ready_state();
        lane_single.force_ready_state();
        #1;
        lane_default.release_state();
        lane_short.release_state();
        lane_single.release_state();
        #1;
        expect_all_ready(1'b0, "power_up_from_ready");
        after_rise(3, 1000);
        BIAS_OK = 1'b1;
        after_rise(2 + FULL_COUNT, 500);
        expect_not_ready("power_up_from_ready");
        after_rise(1, 500);
        expect_all_ready(1'b1, "power_up_from_ready");
        after_rise(2, 0);
        end_case("power_up_from_ready");

        // Wake up normally from power-down
        begin_case();
        after_fall(1, 700);
        PD = 1'b1;
        after_rise(2, 1000);
        PD = 1'b0;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "normal_wake");
        end_case("normal_wake");

        // Power down in mid-count, then count again from zero
        begin_case();
        after_fall(1, 500);
        PD = 1'b1;
        after_rise(1, 1000);
        PD = 1'b0;
        after_rise(3 + 4, 700);
        PD = 1'b1;
        #1;
        expect_all_ready(1'b0, "power_down_mid_count");
        after_rise(2, 1000);
        PD = 1'b0;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "power_down_mid_count");
        end_case("power_down_mid_count");

        // Lose the bias in mid-count
        begin_case();
        after_fall(1, 500);
        PD = 1'b1;
        after_rise(1, 1000);
        PD = 1'b0;
        after_rise(3 + 5, 1300);
        BIAS_OK = 1'b0;
        #1;
        expect_all_ready(1'b0, "bias_loss_mid_count");
        after_fall(1, 1200);
        BIAS_OK = 1'b1;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "bias_loss_mid_count");
        end_case("bias_loss_mid_count");

        // Lose the bias after READY
        begin_case();
        after_fall(1, 300);
        BIAS_OK = 1'b0;
        #1;
        expect_all_ready(1'b0, "bias_loss_after_ready");
        after_rise(1, 1000);
        BIAS_OK = 1'b1;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "bias_loss_after_ready");
        end_case("bias_loss_after_ready");

        // Release PD while the bias is still off
        begin_case();
        after_fall(1, 900);
        PD = 1'b1;
        BIAS_OK = 1'b0;
        after_rise(1, 1000);
        PD = 1'b0;
        after_rise(4, 300);
        expect_all_ready(1'b0, "pd_release_bias_low");
        after_fall(1, 700);
        BIAS_OK = 1'b1;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "pd_release_bias_low");
        end_case("pd_release_bias_low");

        // Pulse PD for 20 ns in mid-count
        begin_case();
        after_fall(1, 500);
        PD = 1'b1;
        after_rise(1, 1000);
        PD = 1'b0;
        after_rise(3 + 6, 1500);
        PD = 1'b1;
        #20;
        PD = 1'b0;
        after_rise(3 + FULL_COUNT + 2, 300);
        expect_all_ready(1'b1, "pd_glitch_mid_count");
        end_case("pd_glitch_mid_count");

        // Hold each feedback high and check that the other phase waits for it
        begin_case();
        after_fall(1, 1100);
        hold_phi2_fb = 1'b1;
        after_rise(2, 1100);
        if (lane_default.PHI1 !== 1'b0) lane_default.fail("PHI1 did not wait for PHI2_FB");
        hold_phi2_fb = 1'b0;
        #1;
        if (lane_default.PHI1 !== 1'b1) lane_default.fail("PHI1 did not follow PHI2_FB");
        hold_phi1_fb = 1'b1;
        after_fall(2, 1100);
        if (lane_default.PHI2 !== 1'b0) lane_default.fail("PHI2 did not wait for PHI1_FB");
        hold_phi1_fb = 1'b0;
        #1;
        if (lane_default.PHI2 !== 1'b1) lane_default.fail("PHI2 did not follow PHI1_FB");
        after_rise(2, 0);
        expect_all_ready(1'b1, "feedback_wait");
        #100;
        end_case("feedback_wait");

        $display("failures = %0d", total_failures());
        $finish(0);
    end

endmodule
