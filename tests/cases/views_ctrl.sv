module akeno_ctrl #(
    parameter int WAKE_CYCLES = 40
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
endmodule
