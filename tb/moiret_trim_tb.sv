// ----------------------------------------------------------------------------
// moiret_trim_tb.sv : trim search and normal mode on the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module moiret_trim_tb;

    localparam real PERIOD       = 8.0;
    localparam int  STEPS        = 64;
    localparam int  CODE_CYCLES  = 67;
    localparam int  SEARCH_LIMIT = 16 * CODE_CYCLES + 10;
    localparam int  PASS_VECTORS = 32;
    localparam int  SEED         = 1729;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  code_load = 4'd0;
    logic        load = 1'b0;
    logic        user_ce = 1'b0;
    logic        user_we = 1'b0;
    logic [3:0]  user_a = 4'd0;
    logic [15:0] user_d = 16'd0;

    wire         mem_ce, mem_we;
    wire  [3:0]  mem_a, trim, code;
    wire  [15:0] mem_d, mem_q;
    wire         done, fail;

    moiret_trim dut (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .code_load(code_load), .load(load),
        .user_ce(user_ce), .user_we(user_we), .user_a(user_a), .user_d(user_d),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .trim(trim),
        .mem_q(mem_q), .code(code), .done(done), .fail(fail));

    moiret_model macro (
        .CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .TRIM(trim),
        .Q(mem_q), .VDD(1'b1), .VSS(1'b0));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    failures = 0;
    string case_name;

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s: %s at %0t", case_name, what, $time);
        end
    endtask

    function automatic logic [15:0] pattern_word(int address, bit inverse);
        logic [15:0] word;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            word[bit_index] = ((address + bit_index) % 2) ^ inverse;
        return word;
    endfunction

    // outputs known
    bit unknown_seen = 1'b0;
    always @(clk) begin
        if (rst_n === 1'b1 && !unknown_seen
            && ^{mem_ce, mem_we, mem_a, mem_d, trim, code, done, fail} === 1'bx) begin
            unknown_seen = 1'b1;
            check(1'b0, "an output is unknown");
        end
    end

    // Every macro access of the search is held against the pattern, with the
    // trim code stepping down from 15 once for each pass.
    int operations = 0;
    bit watching = 1'b0;
    int step, tried, address;
    bit write, inverse;
    always @(posedge clk) begin
        if (watching && mem_ce === 1'b1) begin
            step    = operations % STEPS;
            tried   = 15 - operations / STEPS;
            write   = step < 16 || (step >= 32 && step < 48);
            inverse = step >= 32;
            address = step < 48 ? step % 16 : 63 - step;
            check(mem_we === write, $sformatf("operation %0d: WE is %b", operations, mem_we));
            check(mem_a === address[3:0], $sformatf("operation %0d: A is %0d, not %0d",
                                                    operations, mem_a, address));
            if (write)
                check(mem_d === pattern_word(address, inverse),
                      $sformatf("operation %0d: D is %h", operations, mem_d));
            check(trim === tried[3:0], $sformatf("operation %0d: TRIM is %0d, not %0d",
                                                 operations, trim, tried));
            operations++;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic reset_logic();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Cycles count the rising edges after the one that takes start, up to
    // and including the one that raises done.
    task automatic search(input int reset_cycle, output int cycles);
        @(negedge clk);
        test = 1'b1;
        start = 1'b1;
        operations = 0;
        watching = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (cycles == reset_cycle) begin
                reset_cycle = 0;
                #1.3 rst_n = 1'b0;
                #0.1;
                check(code === 4'd15 && trim === 4'd15, "reset during a search left the code");
                check(done === 1'b0 && fail === 1'b0, "reset during a search left done or fail");
                check(mem_ce === 1'b0, "reset during a search left CE asserted");
                $display("%s: reset after %0d cycles, %0d accesses", case_name, cycles, operations);
                watching = 1'b0;
                repeat (2) @(negedge clk);
                rst_n = 1'b1;
                @(negedge clk);
                start = 1'b1;
                operations = 0;
                watching = 1'b1;
                @(negedge clk);
                start = 1'b0;
                cycles = 0;
            end
        end
        watching = 1'b0;
        check(done === 1'b1, $sformatf("the search did not end within %0d cycles", SEARCH_LIMIT));
    endtask

    // ------------------------------------------------------------------------
    // Normal mode
    // ------------------------------------------------------------------------

    task automatic pass_through();
        int seed = SEED;
        logic [3:0] held = code;
        @(negedge clk);
        test = 1'b0;
        for (int vector = 0; vector < PASS_VECTORS; vector++) begin
            user_ce = $random(seed);
            user_we = $random(seed);
            user_a  = $random(seed);
            user_d  = $random(seed);
            start   = vector == 5;
            #1;
            check({mem_ce, mem_we, mem_a, mem_d} === {user_ce, user_we, user_a, user_d},
                  $sformatf("pass-through vector %0d", vector));
            check(trim === held && code === held, "the code moved in normal mode");
            @(negedge clk);
        end
        start = 1'b0;
        user_ce = 1'b0;
    endtask

    task automatic normal_access(input int address, input logic [15:0] word);
        @(negedge clk);
        {user_ce, user_we, user_a, user_d} = {1'b1, 1'b1, address[3:0], word};
        @(negedge clk);
        {user_ce, user_we, user_a, user_d} = {1'b1, 1'b0, address[3:0], ~word};
        @(negedge clk);
        user_ce = 1'b0;
        @(posedge clk);
        check(mem_q === word, $sformatf("normal read of word %0d gave %h, not %h", address, mem_q, word));
    endtask

    task automatic fuse_load();
        @(negedge clk);
        code_load = 4'd6;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code_load = 4'd9;
        check(code === 4'd6 && trim === 4'd6, $sformatf("fuse load gave code %0d, trim %0d", code, trim));
        @(negedge clk);
        check(code === 4'd6, "the code followed code_load without load");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        int expect_code, expect_fail, reset_cycle, cycles;
        logic [15:0] held_word;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
        if (!$value$plusargs("expect_code=%d", expect_code)) $fatal(1, "no +expect_code");
        if (!$value$plusargs("expect_fail=%d", expect_fail)) $fatal(1, "no +expect_fail");
        if (!$value$plusargs("reset_cycle=%d", reset_cycle)) reset_cycle = 0;
        if (!$value$plusargs("held_word=%h", held_word)) held_word = 'x;

        reset_logic();
        check(code === 4'd15 && trim === 4'd15 && done === 1'b0 && fail === 1'b0,
              "state after reset");

        // Q held from a normal read, so that a late read leaves a known word
        if (held_word !== 'x) begin
            code_load = 4'd2;
            load = 1'b1;
            @(negedge clk);
            load = 1'b0;
            normal_access(0, held_word);
        end

        // search
        search(reset_cycle, cycles);
        $display("%s: code = %0d fail = %0d cycles = %0d codes_tried = %0d (expected code %0d fail %0d)",
                 case_name, code, fail, cycles, operations / STEPS, expect_code, expect_fail);
        check(code === expect_code[3:0], "searched code");
        check(fail === expect_fail[0], "fail flag");
        check(trim === code, "trim does not follow the searched code");
        check(operations % STEPS == 0, $sformatf("%0d accesses is not a whole number of passes", operations));
        if (expect_code < 15)
            check(operations / STEPS == (expect_fail ? 16 : 18 - expect_code),
                  "the search did not stop at the first failing code");
        repeat (3) @(negedge clk);
        check(done === 1'b1 && code === expect_code[3:0], "the result did not hold");

        // normal mode
        pass_through();
        if (expect_fail == 0)
            normal_access(9, 16'h3c5a);
        fuse_load();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
