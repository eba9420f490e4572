// ----------------------------------------------------------------------------
// moiret_trim.sv : trim code search and macro access mux
// ----------------------------------------------------------------------------

module moiret_trim (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        test,
    input  logic        start,
    input  logic [3:0]  code_load,
    input  logic        load,

    input  logic        user_ce,
    input  logic        user_we,
    input  logic [3:0]  user_a,
    input  logic [15:0] user_d,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic [3:0]  trim,
    input  logic [15:0] mem_q,

    output logic [3:0]  code,
    output logic        done,
    output logic        fail
);

    // ------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------

    // Steps 0 to 63 are the pattern, 64 to 66 let the last read be judged.
    localparam int PATTERN_STEPS = 64;
    localparam int LAST_STEP     = 66;

    logic        busy;
    logic [6:0]  step;
    logic        wrong;
    logic        check;
    logic        check_odd;
    logic        judge;
    logic        judge_odd;
    logic [15:0] read_q;

    logic        step_ce;
    logic        step_we;
    logic        step_inverse;
    logic [3:0]  step_a;
    logic        step_odd;
    logic        word_wrong;

    // pattern decode
    assign step_ce      = busy && step < PATTERN_STEPS;
    assign step_we      = !step[4];
    assign step_inverse = step[5];
    assign step_a       = (step[5] && step[4]) ? ~step[3:0] : step[3:0];
    assign step_odd     = step_a[0] ^ step_inverse;

    // Bit b of word w is (w + b) % 2, so a word is 5555 or aaaa by w[0].
    function automatic logic [15:0] pattern_word(logic odd);
        return odd ? 16'h5555 : 16'haaaa;
    endfunction

    // Q is registered on the edge after the read and judged a cycle later,
    // so the macro's late Q does not share its cycle with the compare.
    always_ff @(posedge clk)
        if (check)
            read_q <= mem_q;

    // An unknown Q must count as a wrong word, so the default stays set
    // unless the comparison is known to match.
    always_comb begin
        word_wrong = 1'b1;
        if (read_q == pattern_word(judge_odd))
            word_wrong = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Search state and code register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            step      <= '0;
            wrong     <= 1'b0;
            check     <= 1'b0;
            check_odd <= 1'b0;
            judge     <= 1'b0;
            judge_odd <= 1'b0;
            code      <= 4'd15;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            check     <= test && step_ce && !step_we;
            check_odd <= step_odd;
            judge     <= check;
            judge_odd <= check_odd;

            if (judge && word_wrong)
                wrong <= 1'b1;

            // Leaving test mode abandons a search, so the code stays where
            // it was and done stays low.
            if (!test) begin
                busy <= 1'b0;
                if (load)
                    code <= code_load;
            end else if (!busy) begin
                if (start) begin
                    busy  <= 1'b1;
                    step  <= '0;
                    wrong <= 1'b0;
                    code  <= 4'd15;
                    done  <= 1'b0;
                    fail  <= 1'b0;
                end else if (load) begin
                    code <= code_load;
                end
            end else if (step != LAST_STEP) begin
                step <= step + 7'd1;
            end else if (wrong) begin
                busy <= 1'b0;
                done <= 1'b1;
                if (code >= 4'd14) begin
                    code <= 4'd15;
                    fail <= 1'b1;
                end else begin
                    code <= code + 4'd2;
                end
            end else if (code == 4'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
                code <= 4'd1;
                fail <= 1'b1;
            end else begin
                step <= '0;
                code <= code - 4'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Macro access
    // ------------------------------------------------------------------------

    always_comb begin
        if (test) begin
            mem_ce = step_ce;
            mem_we = step_we;
            mem_a  = step_a;
            mem_d  = pattern_word(step_odd);
        end else begin
            mem_ce = user_ce;
            mem_we = user_we;
            mem_a  = user_a;
            mem_d  = user_d;
        end
        trim = code;
    end

endmodule
