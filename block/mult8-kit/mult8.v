// ============================================================================
// mult8.v    Reference mult8 synthesised from sg13g2_stdcell alone
// ============================================================================

module mult8 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output reg  [15:0] p
);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            p <= 16'h0000;
        else
            p <= a * b;

endmodule
