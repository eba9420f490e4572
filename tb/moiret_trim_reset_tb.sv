// ----------------------------------------------------------------------------
// moiret_trim_reset_tb.sv : known trim outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module moiret_trim_reset_tb;

    localparam real PERIOD      = 8.0;
    localparam int  OUTPUT_BITS = 32;
    localparam int  RUN_CYCLES  = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  code_load = 4'd5;
    logic        load = 1'b0;
    logic        user_ce = 1'b1;
    logic        user_we = 1'b0;
    logic [3:0]  user_a = 4'd3;
    logic [15:0] user_d = 16'h1234;

    // Q of a macro that has not read yet
    wire  [15:0] mem_q = 16'bx;

    wire         mem_ce, mem_we;
    wire  [3:0]  mem_a, trim, code;
    wire  [15:0] mem_d;
    wire         done, fail;

    moiret_trim dut (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .code_load(code_load), .load(load),
        .user_ce(user_ce), .user_we(user_we), .user_a(user_a), .user_d(user_d),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .trim(trim),
        .mem_q(mem_q), .code(code), .done(done), .fail(fail));

    wire [OUTPUT_BITS-1:0] outputs = {mem_ce, mem_we, mem_a, mem_d, trim, code, done, fail};

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int checks = 0;

    task automatic look(input string when);
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown output bit %0d (%s) at %0t", index, when, $time);
            end
        checks++;
    endtask

    always @(clk)
        if (checks > 0)
            #1 look("running");

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 look("in reset");
        repeat (2) @(negedge clk);
        look("end of reset");
        rst_n = 1'b1;

        // normal mode, then a search that reads only unknown Q
        repeat (10) @(negedge clk);
        test = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (RUN_CYCLES) @(negedge clk);
        $display("search on unknown Q: done %b, fail %b, code %0d", done, fail, code);

        // fuse load, and a reset during a search
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (20) @(negedge clk);
        #1.5 rst_n = 1'b0;
        #1 look("reset during a search");
        @(negedge clk);
        rst_n = 1'b1;
        test = 1'b0;
        repeat (10) @(negedge clk);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
