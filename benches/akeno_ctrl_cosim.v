`timescale 1ns / 10ps

// d_cosim binds ports in declaration order, inputs first
module akeno_ctrl_cosim (
    input  CLK,
    input  RST_N,
    input  EN,
    input  SEL0,
    input  SEL1,
    input  PHASE,
    output S0,
    output S1,
    output S2,
    output S3,
    output PDB,
    output PH,
    output RDY
);

    akeno_ctrl ctrl (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .SEL({SEL1, SEL0}),
        .PHASE(PHASE),
        .S({S3, S2, S1, S0}),
        .PDB(PDB),
        .PH(PH),
        .RDY(RDY)
    );

endmodule
