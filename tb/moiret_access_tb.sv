// ----------------------------------------------------------------------------
// moiret_access_tb.sv : checkerboard access testbench for the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module moiret_access_tb;

    localparam int  WORDS              = 16;
    localparam int  BITS               = 16;
    localparam int  CYCLES             = 4 * WORDS;
    localparam real PERIOD             = 8.0;
    localparam real FIRST_EDGE         = 2.0;
    localparam real SETUP              = 2.0;
    localparam real SAMPLE_BEFORE_EDGE = 0.2;

    logic        CLK = 0;
    logic        CE = 0;
    logic        WE = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    logic [3:0]  TRIM = 0;
    logic        VDD = 1;
    logic        VSS = 0;
    wire  [15:0] Q;

    moiret_model dut (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .TRIM(TRIM), .Q(Q), .VDD(VDD), .VSS(VSS));

    // ------------------------------------------------------------------------
    // Pattern
    // ------------------------------------------------------------------------

    function automatic logic [15:0] checkerboard(input int address, input bit inverse);
        logic [15:0] word;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            word[bit_index] = ((address + bit_index) % 2) ^ inverse;
        return word;
    endfunction

    // write, read up, write the inverse, read it down
    function automatic bit is_write(input int cycle);
        return (cycle / WORDS) % 2 == 0;
    endfunction

    function automatic int address_of(input int cycle);
        return cycle / WORDS == 3 ? WORDS - 1 - cycle % WORDS : cycle % WORDS;
    endfunction

    function automatic logic [15:0] data_of(input int cycle);
        return checkerboard(address_of(cycle), cycle >= 2 * WORDS);
    endfunction

    function automatic real edge_time(input int cycle);
        return FIRST_EDGE + cycle * PERIOD;
    endfunction

    task automatic wait_until(input real when);
        #(when - $realtime);
    endtask

    // ------------------------------------------------------------------------
    // Clock and stimulus
    // ------------------------------------------------------------------------

    initial begin
        #(FIRST_EDGE);
        forever begin
            CLK = 1;
            #(PERIOD / 2);
            CLK = 0;
            #(PERIOD / 2);
        end
    end

    string code_text;
    int    code;

    initial begin
        if (!$value$plusargs("code=%s", code_text))
            $fatal(1, "moiret_access_tb: no +code=N given");

        // digits only, because $sscanf takes x and z as digits
        code = 0;
        for (int position = 0; position < code_text.len(); position++)
            if (code_text[position] >= "0" && code_text[position] <= "9" && code < 16)
                code = 10 * code + (code_text[position] - "0");
            else
                code = 16;
        if (code_text.len() == 0 || code > 15)
            $fatal(1, "moiret_access_tb: +code=%s is not a trim code from 0 to 15", code_text);
        TRIM = code;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            wait_until(edge_time(cycle) - SETUP);
            CE = 1;
            WE = is_write(cycle);
            A  = address_of(cycle);
            D  = is_write(cycle) ? data_of(cycle) : 16'h0000;
        end
        wait_until(edge_time(CYCLES) - SETUP);
        CE = 0;
        WE = 0;
    end

    // ------------------------------------------------------------------------
    // Access time
    // ------------------------------------------------------------------------

    int  edges = 0;
    real read_edge = -1.0;
    real t_access = -1.0;

    always @(posedge CLK) begin
        if (edges < CYCLES && !is_write(edges))
            read_edge = $realtime;
        edges++;
    end

    always @(Q)
        if (read_edge >= 0 && $realtime - read_edge > t_access)
            t_access = $realtime - read_edge;

    // ------------------------------------------------------------------------
    // Bit errors
    // ------------------------------------------------------------------------

    int          bit_errors = 0;
    logic [15:0] expected;

    initial begin
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (is_write(cycle))
                continue;
            wait_until(edge_time(cycle + 1) - SAMPLE_BEFORE_EDGE);
            expected = data_of(cycle);
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (Q[bit_index] !== expected[bit_index])
                    bit_errors++;
        end

        // one more period, so that late changes of the last read still count
        wait_until(edge_time(CYCLES) + PERIOD);
        if (t_access < 0)
            $display("t_access_ns = inf");
        else
            $display("t_access_ns = %.3f", t_access);
        $display("bit_errors = %0d", bit_errors);
        $finish;
    end

endmodule
