`timescale 1ns / 1ps

module akeno_top (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [1:0] SEL,
    input  logic       PHASE,
    output logic       RDY,
    input  wire        PAD0,
    input  wire        PAD1,
    input  wire        PAD2,
    input  wire        PAD3,
    input  wire        IBIAS,
    output wire        OUT
);

    // reset synchroniser, released on CLK
    logic [1:0] reset_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    // converter side registers
    logic       enable_q;
    logic [1:0] select_q;
    logic       phase_q;
    logic       ready;
    logic       ready_q;

    always_ff @(posedge CLK or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            enable_q <= 1'b0;
            select_q <= 2'b00;
            phase_q <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            enable_q <= EN;
            select_q <= SEL;
            phase_q <= PHASE;
            ready_q <= ready;
        end
    end

    assign RDY = ready_q;

    akeno u_akeno (
        .CLK(CLK),
        .RST_N(reset_sync[1]),
        .EN(enable_q),
        .SEL0(select_q[0]),
        .SEL1(select_q[1]),
        .PHASE(phase_q),
        .RDY(ready),
        .PAD0(PAD0),
        .PAD1(PAD1),
        .PAD2(PAD2),
        .PAD3(PAD3),
        .IBIAS(IBIAS),
        .OUT(OUT)
    );

endmodule
