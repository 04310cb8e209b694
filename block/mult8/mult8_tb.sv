// ============================================================================
// mult8_tb.sv    Every operand pair of mult8 against a * b
// ============================================================================

`timescale 1ns / 1ps

module mult8_tb;

    localparam int PAIRS    = 1 << 16;
    localparam int WATCHDOG = PAIRS + 64;
    localparam int SHOWN    = 8;

    real         period_ns = 8.0;
    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic [7:0]  a         = 8'hff;
    logic [7:0]  b         = 8'hff;
    logic [15:0] p;
    int          errors    = 0;
    int          cycles    = 0;

    mult8 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .p(p));

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns))
            period_ns = 8.0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // Watchdog
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles > WATCHDOG) begin
            $display("BENCH FAIL watchdog after %0d cycles", cycles);
            $finish;
        end
    end

    task automatic expect_product(input logic [15:0] expected, input string what);
        if (p !== expected) begin
            errors++;
            if (errors <= SHOWN)
                $display("mismatch %s: p = %h, expected %h", what, p, expected);
        end
    endtask

    task automatic reset_between_edges(input logic [7:0] left, input logic [7:0] right);
        logic [15:0] product;
        a = left;
        b = right;
        product = left * right;
        @(negedge clk);
        expect_product(product, $sformatf("%0d * %0d before the reset", left, right));
        #(period_ns / 4.0) rst_n = 1'b0;
        #(period_ns / 8.0);
        expect_product(16'h0000, "reset between edges");
        @(negedge clk);
        expect_product(16'h0000, "reset over an edge");
        rst_n = 1'b1;
        @(negedge clk);
        expect_product(product, $sformatf("%0d * %0d after the reset", left, right));
    endtask

    initial begin
        logic [15:0] product;

        // Reset held over two edges
        repeat (2) @(negedge clk);
        expect_product(16'h0000, "in reset");
        rst_n = 1'b1;

        // Every operand pair, checked one edge later
        for (int pair = 0; pair < PAIRS; pair++) begin
            {a, b} = pair[15:0];
            product = a * b;
            @(negedge clk);
            expect_product(product, $sformatf("%0d * %0d", a, b));
        end

        // Asynchronous reset between edges, from two products that set every bit
        reset_between_edges(8'hff, 8'hff);
        reset_between_edges(8'h02, 8'hff);

        $display("FIGURE cycles %0d", cycles);
        if (errors == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL %0d mismatches", errors);
        $finish;
    end

endmodule
