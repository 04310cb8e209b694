// ============================================================================
// kit_equivalent.v    Functions of the cells for mapping onto sg13g2_stdcell
// ============================================================================

module vc_maj3_x1 (input A, input B, input C, output X);
    assign X = (A & B) | (A & C) | (B & C);
endmodule

module vc_ha_x1 (input A, input B, output S, output CO);
    assign S  = A ^ B;
    assign CO = A & B;
endmodule

// The full adder is written as a sum. ABC maps the same function written as
// XOR and sum of products onto six cells of 48.95 um^2 instead of four.
module vc_fa_mirror_x1 (input A, input B, input CI, output S, output CO);
    assign {CO, S} = A + B + CI;
endmodule

module vc_fa_mirror_ts (input A, input B, input CI, output S, output CO);
    assign {CO, S} = A + B + CI;
endmodule

module vc_xor3_x1 (input A, input B, input C, output X);
    assign X = A ^ B ^ C;
endmodule
