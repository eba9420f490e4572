// ----------------------------------------------------------------------------
// moiret_search_tb.sv : one trim search on the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module moiret_search_tb;

    localparam real PERIOD       = 8.0;
    localparam int  SEARCH_LIMIT = 16 * 67 + 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic start = 1'b0;

    wire         mem_ce, mem_we;
    wire  [3:0]  mem_a, trim, code;
    wire  [15:0] mem_d, mem_q;
    wire         done, fail;

    moiret_trim dut (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .code_load(4'd0), .load(1'b0),
        .user_ce(1'b0), .user_we(1'b0), .user_a(4'd0), .user_d(16'd0),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .trim(trim),
        .mem_q(mem_q), .code(code), .done(done), .fail(fail));

    moiret_model macro (
        .CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .TRIM(trim),
        .Q(mem_q), .VDD(1'b1), .VSS(1'b0));

    always #(PERIOD / 2) clk = ~clk;

    // Cycles count the rising edges after the one that takes start, up to
    // and including the one that raises done.
    initial begin
        int cycles;

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        test = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1) begin
            @(negedge clk);
            cycles++;
            if (cycles > SEARCH_LIMIT)
                $fatal(1, "moiret_search_tb: no result within %0d cycles", SEARCH_LIMIT);
        end
        if (^{code, fail} === 1'bx)
            $fatal(1, "moiret_search_tb: the result is unknown");

        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
