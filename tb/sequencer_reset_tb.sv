// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb #(
    parameter int N_READY = 8
);

    localparam int HALF_PERIOD = 2000;
    localparam int READY_HALF_PERIODS = 2 * (N_READY + 3) + 1;
    localparam int RUN_HALF_PERIODS = READY_HALF_PERIODS + 13;
    localparam int FB_DELAY = 40;

    logic CLK = 1'b0;
    logic PD = 1'b1;
    logic BIAS_OK = 1'b0;
    logic checking = 1'b0;

    logic [3:0] rtl_out, gates_out;
    logic       rtl_phi1_fb, rtl_phi2_fb, gates_phi1_fb, gates_phi2_fb;
    logic [3:0] rtl_unknown = '0;
    logic [3:0] gates_unknown = '0;
    int         mismatches = 0;
    int         samples = 0;

    string names [4] = '{"PHI1", "PHI2", "RST", "READY"};

    ducaz_sequencer #(.N_READY(N_READY)) rtl (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .PHI1_FB(rtl_phi1_fb), .PHI2_FB(rtl_phi2_fb),
        .PHI1(rtl_out[0]), .PHI2(rtl_out[1]), .RST(rtl_out[2]), .READY(rtl_out[3])
    );

    ducaz_sequencer_gates gates (
        .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
        .PHI1_FB(gates_phi1_fb), .PHI2_FB(gates_phi2_fb),
        .PHI1(gates_out[0]), .PHI2(gates_out[1]), .RST(gates_out[2]), .READY(gates_out[3])
    );

    // Feed the phases back through a level-shifter delay
    assign #(FB_DELAY) rtl_phi1_fb = rtl_out[0];
    assign #(FB_DELAY) rtl_phi2_fb = rtl_out[1];
    assign #(FB_DELAY) gates_phi1_fb = gates_out[0];
    assign #(FB_DELAY) gates_phi2_fb = gates_out[1];

    // Record unknown outputs on every change and in mid phase
    task automatic check_outputs();
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(rtl_out[i]) && !rtl_unknown[i]) begin
                rtl_unknown[i] = 1'b1;
                $display("rtl: %s unknown at %0d ns", names[i], $time);
            end
            if ($isunknown(gates_out[i]) && !gates_unknown[i]) begin
                gates_unknown[i] = 1'b1;
                $display("gates: %s unknown at %0d ns", names[i], $time);
            end
        end
    endtask

    always @(rtl_out or gates_out)
        if (checking)
            #1 check_outputs();

    always @(CLK)
        if (checking) begin
            #(HALF_PERIOD / 2);
            check_outputs();
            samples++;
            if (rtl_out !== gates_out) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("gates differ from rtl at %0d ns: %b against %b", $time, gates_out, rtl_out);
            end
        end

    initial begin
        // Power up in power-down with the bias still off
        #10;
        checking = 1'b1;
        $display("reset: PD applied, checking outputs");

        // Run the bounded clock
        fork
            repeat (RUN_HALF_PERIODS) #(HALF_PERIOD) CLK = ~CLK;
            begin
                #(3 * HALF_PERIOD + 1000);
                BIAS_OK = 1'b1;
                #(2 * HALF_PERIOD);
                PD = 1'b0;
                $display("reset: PD released");
                #(READY_HALF_PERIODS * HALF_PERIOD);
                if (rtl_out[3] !== 1'b1 || gates_out[3] !== 1'b1)
                    $display("reset: READY is not up in both netlists");
                PD = 1'b1;
                $display("reset: PD applied again");
                #(2 * HALF_PERIOD);
                PD = 1'b0;
            end
        join
        #100;

        $display("reset: %0d mid-phase samples, gates differ from rtl in %0d", samples, mismatches);
        $display("unknown_outputs = %0d", $countones(rtl_unknown) + $countones(gates_unknown));
        $finish(0);
    end

endmodule
