`timescale 1ns / 1ps

module akeno_ctrl #(
    parameter int WAKE_CYCLES = 40,
    parameter int SETTLE_CYCLES = 19
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] SEL,
    input  logic       PHASE,
    output logic [3:0] S,
    output logic       PDB,
    output logic       PH,
    output logic       RDY
);

    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

    // EN low clears every flop at once, so power-down needs no clock edge.
    // Only the release goes through the synchroniser. The other flops load
    // their cleared values until it has passed, so releasing their reset
    // between edges changes nothing.
    logic clear_n;
    assign clear_n = RST_N & EN;

    // enable synchroniser
    logic enable_meta, enable_sync;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    logic wake, running, select_new, phase_new;
    assign wake = enable_meta & ~enable_sync;
    assign running = enable_sync;

    // channel and switches
    logic [1:0] served;
    logic [3:0] switches;

    assign select_new = running & (SEL != served);

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            served <= 2'd0;
            switches <= 4'd0;
        end else if (wake) begin
            served <= SEL;
            switches <= 4'd1 << SEL;
        end else if (select_new) begin
            served <= SEL;
            switches <= 4'd0;
        end else if (running) begin
            switches <= 4'd1 << served;
        end
    end

    // chopper phase
    // It takes the common clear because the phase level shifter draws
    // current from the analog supply while its input is high.
    logic phase_served;

    assign phase_new = running & (PHASE != phase_served);

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            phase_served <= 1'b0;
        end else if (wake || phase_new) begin
            phase_served <= PHASE;
        end
    end

    // wake and settle counters
    logic [WAKE_WIDTH-1:0] wake_count;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic wake_done, settle_done;

    assign wake_done = wake_count == WAKE_WIDTH'(WAKE_CYCLES);
    assign settle_done = settle_count == SETTLE_WIDTH'(SETTLE_CYCLES);

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            wake_count <= '0;
        end else if (wake) begin
            wake_count <= WAKE_WIDTH'(1);
        end else if (running && !wake_done) begin
            wake_count <= wake_count + 1'b1;
        end
    end

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            settle_count <= '0;
        end else if (wake || select_new || phase_new) begin
            settle_count <= SETTLE_WIDTH'(1);
        end else if (running && !settle_done) begin
            settle_count <= settle_count + 1'b1;
        end
    end

    // ready flag
    logic ready;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            ready <= 1'b0;
        end else begin
            ready <= running & ~select_new & ~phase_new & wake_done & settle_done;
        end
    end

    // a converter that changes SEL or PHASE at one edge and samples RDY from
    // the next would otherwise read RDY of the old channel or phase, because
    // the new value is only taken at that next edge. RDY therefore drops as
    // soon as the pins differ from the channel and phase being served.
    assign RDY = ready & (SEL == served) & (PHASE == phase_served);
    assign S = switches;
    assign PDB = enable_sync;
    assign PH = phase_served;

endmodule
