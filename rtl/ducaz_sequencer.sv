// Ducaz auto-zero sequencer

module ducaz_sequencer #(
    parameter int N_READY = 8
) (
    input  logic CLK,
    input  logic PD,
    input  logic BIAS_OK,
    input  logic PHI1_FB,
    input  logic PHI2_FB,
    output logic PHI1,
    output logic PHI2,
    output logic RST,
    output logic READY
);

    localparam int COUNT_WIDTH = (N_READY > 1) ? $clog2(N_READY) : 1;

    logic                   clear;
    logic                   sync_first;
    logic                   released;
    logic                   running;
    logic                   done;
    logic [COUNT_WIDTH-1:0] cycles;

    // Clear everything while powered down or the bias is not up
    assign clear = PD | ~BIAS_OK;

    // Synchronise the release
    // Only sync_first sees its D differ from its reset value when the clear lifts,
    // so every other flop may leave reset asynchronously.
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            sync_first <= 1'b0;
            released   <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            released   <= sync_first;
        end
    end

    // Hold reset one more period, then run the phases
    always_ff @(posedge CLK or posedge clear) begin
        if (clear)
            running <= 1'b0;
        else
            running <= released;
    end

    // Count whole phi1-phi2 cycles and stop at N_READY
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            cycles <= '0;
            done   <= 1'b0;
        end else if (running && !done) begin
            if (cycles == COUNT_WIDTH'(N_READY - 1))
                done <= 1'b1;
            else
                cycles <= cycles + 1'b1;
        end
    end

    // Gate the outputs with the clear itself
    // The clear level, not only the flops, forces the safe state, so the outputs
    // are safe at once and whatever state the flops powered up in.
    // Hold phi1 through the reset period as well
    // S3 then ties the null output to the shorted Cn1 and Cn2 at VAZ, so the
    // null output does not rail before the first phi1.
    assign RST   = clear | ~running;
    assign PHI1  = ~clear & (~running | CLK) & ~PHI2_FB;
    assign PHI2  = ~clear & running & ~CLK & ~PHI1_FB;
    assign READY = ~clear & done;

endmodule
