// ============================================================================
// mult8_path.v    mult8 with the port buffers that the flow inserts
// ============================================================================
// Written by hand for benches/mult8_path.tcl. The flow puts one sg13g2_buf_1
// on every input port but the clock, and the RTL holds none, so OpenSTA
// times the block inside this wrapper.

module mult8_path (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output wire [15:0] p
);

    wire       rst_n_buffered;
    wire [7:0] a_buffered;
    wire [7:0] b_buffered;

    sg13g2_buf_1 u_port_rst_n (.A(rst_n), .X(rst_n_buffered));

    sg13g2_buf_1 u_port_a0 (.A(a[0]), .X(a_buffered[0]));
    sg13g2_buf_1 u_port_a1 (.A(a[1]), .X(a_buffered[1]));
    sg13g2_buf_1 u_port_a2 (.A(a[2]), .X(a_buffered[2]));
    sg13g2_buf_1 u_port_a3 (.A(a[3]), .X(a_buffered[3]));
    sg13g2_buf_1 u_port_a4 (.A(a[4]), .X(a_buffered[4]));
    sg13g2_buf_1 u_port_a5 (.A(a[5]), .X(a_buffered[5]));
    sg13g2_buf_1 u_port_a6 (.A(a[6]), .X(a_buffered[6]));
    sg13g2_buf_1 u_port_a7 (.A(a[7]), .X(a_buffered[7]));

    sg13g2_buf_1 u_port_b0 (.A(b[0]), .X(b_buffered[0]));
    sg13g2_buf_1 u_port_b1 (.A(b[1]), .X(b_buffered[1]));
    sg13g2_buf_1 u_port_b2 (.A(b[2]), .X(b_buffered[2]));
    sg13g2_buf_1 u_port_b3 (.A(b[3]), .X(b_buffered[3]));
    sg13g2_buf_1 u_port_b4 (.A(b[4]), .X(b_buffered[4]));
    sg13g2_buf_1 u_port_b5 (.A(b[5]), .X(b_buffered[5]));
    sg13g2_buf_1 u_port_b6 (.A(b[6]), .X(b_buffered[6]));
    sg13g2_buf_1 u_port_b7 (.A(b[7]), .X(b_buffered[7]));

    mult8 u_core (
        .clk(clk),
        .rst_n(rst_n_buffered),
        .a(a_buffered),
        .b(b_buffered),
        .p(p)
    );

endmodule
