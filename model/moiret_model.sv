// ----------------------------------------------------------------------------
// moiret_model.sv : real-number timing model of the Moiret macro
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module moiret_model (
    input  wire        CLK, CE, WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire [3:0]  TRIM,
    output logic [15:0] Q,
    input  wire        VDD, VSS);

    localparam int WORDS      = 16;
    localparam int BITS       = 16;
    localparam int CODES      = 16;
    localparam int MAX_POINTS = 32;
    localparam int MAX_LINES  = 512;

    // ------------------------------------------------------------------------
    // Parameters of the corner (ps, mV, mV/ps)
    // ------------------------------------------------------------------------

    real vdd_v;
    real clk_to_start_ps;
    real start_to_wl_ps;
    real pulse_ps [0:CODES-1];
    real on_lead_ps;
    real off_lag_ps;
    real sae_lag_ps;
    real fall_extra_ps;
    real slew [0:WORDS-1][0:1];
    real margin [0:BITS-1][0:1];
    int  sense_points;
    real sense_mv [0:MAX_POINTS-1];
    real sense_ps [0:MAX_POINTS-1];
    real close_ps;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    string entry_name [0:MAX_LINES-1];
    real   entry_value [0:MAX_LINES-1];
    int    entry_line [0:MAX_LINES-1];
    bit    entry_used [0:MAX_LINES-1];
    int    entries;
    string params_path;

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // sign, digits with one optional point, optional exponent and nothing else
    function automatic bit is_real(input string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    task automatic read_file(input string path);
        int    file;
        int    line_number;
        int    fields;
        string line;
        string name;
        string value;
        string extra;
        real   number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "moiret_model: cannot open parameter file %s", path);

        entries = 0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %s %s", name, value, extra);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "moiret_model: %s line %0d is not 'name value'", path, line_number);
            if (!is_real(value))
                $fatal(1, "moiret_model: %s line %0d: %s is not a number: %s",
                       path, line_number, name, value);

            // An exponent out of range parses to inf, which no equation can use.
            number = value.atoreal();
            if (number - number != 0.0)
                $fatal(1, "moiret_model: %s line %0d: %s is out of range: %s",
                       path, line_number, name, value);
            if (entries == MAX_LINES)
                $fatal(1, "moiret_model: %s holds more than %0d values", path, MAX_LINES);

            entry_name[entries] = name;
            entry_value[entries] = number;
            entry_line[entries] = line_number;
            entry_used[entries] = 0;
            entries++;
        end
        $fclose(file);
    endtask

    function automatic real take(input string name);
        int found = -1;
        for (int index = 0; index < entries; index++) begin
            if (entry_name[index] != name)
                continue;
            if (found >= 0)
                $fatal(1, "moiret_model: %s is repeated in %s (lines %0d and %0d)",
                       name, params_path, entry_line[found], entry_line[index]);
            found = index;
        end
        if (found < 0)
            $fatal(1, "moiret_model: %s is missing from %s", name, params_path);
        entry_used[found] = 1;
        return entry_value[found];
    endfunction

    task automatic load_parameters(input string path);
        real points;

        read_file(path);

        // sense points first, since they set the names that follow
        points = take("sense_points");
        if (points != $floor(points) || points < 2 || points > MAX_POINTS)
            $fatal(1, "moiret_model: sense_points must be a whole number from 2 to %0d, is %g",
                   MAX_POINTS, points);
        sense_points = int'(points);

        vdd_v           = take("vdd_v");
        clk_to_start_ps = take("clk_to_start_ps");
        start_to_wl_ps  = take("start_to_wl_ps");
        for (int code = 0; code < CODES; code++)
            pulse_ps[code] = take($sformatf("pulse_ps_%0d", code));
        on_lead_ps      = take("on_lead_ps");
        off_lag_ps      = take("off_lag_ps");
        sae_lag_ps      = take("sae_lag_ps");
        fall_extra_ps   = take("fall_extra_ps");
        for (int row = 0; row < WORDS; row++)
            for (int value = 0; value < 2; value++)
                slew[row][value] = take($sformatf("slew_%0d_%0d", row, value));
        for (int column = 0; column < BITS; column++)
            for (int value = 0; value < 2; value++)
                margin[column][value] = take($sformatf("margin_mv_%0d_%0d", column, value));
        for (int point = 0; point < sense_points; point++) begin
            sense_mv[point] = take($sformatf("sense_mv_%0d", point));
            sense_ps[point] = take($sformatf("sense_ps_%0d", point));
        end
        close_ps = take("close_ps");

        for (int index = 0; index < entries; index++)
            if (!entry_used[index])
                $fatal(1, "moiret_model: %s line %0d: unknown name %s",
                       path, entry_line[index], entry_name[index]);

        // limits
        for (int code = 0; code < CODES; code++)
            if (pulse_ps[code] <= 0)
                $fatal(1, "moiret_model: pulse_ps_%0d must be positive, is %g", code, pulse_ps[code]);
        for (int row = 0; row < WORDS; row++)
            for (int value = 0; value < 2; value++)
                if (slew[row][value] <= 0)
                    $fatal(1, "moiret_model: slew_%0d_%0d must be positive, is %g",
                           row, value, slew[row][value]);
        for (int point = 0; point < sense_points; point++)
            if (sense_mv[point] <= 0 || (point > 0 && sense_mv[point] <= sense_mv[point - 1]))
                $fatal(1, "moiret_model: sense_mv_%0d must be positive and above the point before, is %g",
                       point, sense_mv[point]);

        // A negative close_ps would close the latch before the clock edge that
        // closes it has been seen, so the model could not decide a bit in time.
        if (close_ps < 0)
            $fatal(1, "moiret_model: close_ps must not be negative, is %g", close_ps);
    endtask

    initial begin
        if (!$value$plusargs("moiret_params=%s", params_path))
            $fatal(1, "moiret_model: no +moiret_params=PATH given");
        load_parameters(params_path);
    end

    // ------------------------------------------------------------------------
    // Sense delay
    // ------------------------------------------------------------------------

    // linear in ln(overdrive), first segment extended down, held above the last point
    function automatic real sense(input real overdrive);
        int  segment = 0;
        real slope;
        real t_sense;
        if (overdrive >= sense_mv[sense_points - 1])
            return sense_ps[sense_points - 1];
        while (segment < sense_points - 2 && overdrive >= sense_mv[segment + 1])
            segment++;
        slope   = (sense_ps[segment + 1] - sense_ps[segment])
                / ($ln(sense_mv[segment + 1]) - $ln(sense_mv[segment]));
        t_sense = sense_ps[segment] + slope * ($ln(overdrive) - $ln(sense_mv[segment]));
        return t_sense;
    endfunction

    // ------------------------------------------------------------------------
    // Array and read timing
    // ------------------------------------------------------------------------

    logic [BITS-1:0] memory [0:WORDS-1];
    logic [BITS-1:0] word;
    int  row;
    int  code;
    int  read_serial = 0;
    real read_edge_ns;
    real read_fall_ns;
    bit  read_fell = 1;
    real t_wl_rise;
    real window;
    real t_sae;
    event read_started;

    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    initial Q = 'x;

    always @(VDD or VSS)
        if (!powered)
            Q = 'x;

    // unknown controls, address or trim code make Q unknown
    always @(posedge CLK)
        if (powered && CE !== 1'b0) begin
            if (CE !== 1'b1 || WE === 1'bx || WE === 1'bz || ^A === 1'bx) begin
                Q = 'x;
            end else if (WE) begin
                memory[A] = D;
            end else if (^TRIM === 1'bx) begin
                Q = 'x;
            end else begin
                read_serial++;
                read_edge_ns = $realtime;
                read_fell    = 0;
                row          = A;
                code         = TRIM;
                word         = memory[A];

                t_wl_rise = clk_to_start_ps + start_to_wl_ps;
                window    = on_lead_ps + pulse_ps[code] + off_lag_ps;
                t_sae     = t_wl_rise + pulse_ps[code] + sae_lag_ps;
                -> read_started;
            end
        end

    always @(negedge CLK)
        if (!read_fell) begin
            read_fell    = 1;
            read_fall_ns = $realtime;
        end

    // Q[column] takes its value t_q after the edge unless the output latch has
    // closed (rule S2). A result that lands after a later read has started is
    // dropped, so Q never returns to an older word.
    task automatic settle(input int column, input logic resolved, input real t_q,
                          input real t_sae, input int serial);
        real t_clk_fall;
        real t_close;

        #(t_q / 1000.0);
        if (serial != read_serial)
            return;

        // CLK still high here means the latch is still open, since close_ps >= 0
        if (read_fell) begin
            t_clk_fall = (read_fall_ns - read_edge_ns) * 1000.0;
            t_close    = (t_clk_fall > t_sae ? t_clk_fall : t_sae) + close_ps;
            if (t_q > t_close)
                return;
        end
        Q[column] = powered ? resolved : 1'bx;
    endtask

    // ------------------------------------------------------------------------
    // Columns
    // ------------------------------------------------------------------------

    for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : column
        logic stored;
        logic resolved;
        real  diff;
        real  overdrive;
        real  t_sense;
        real  t_q;

        always @(read_started) begin
            stored = word[bit_index];

            // a cell never written resolves like a failing read, to x
            if (stored === 1'bx || stored === 1'bz) begin
                resolved = 1'bx;
                t_q      = t_sae + sense_ps[0];
            end else begin
                diff      = slew[row][stored] * window;
                overdrive = diff - margin[bit_index][stored];
                if (overdrive > 0) begin
                    resolved = stored;
                    t_sense  = sense(overdrive);
                end else begin
                    // rule R3
                    resolved = !stored;
                    t_sense  = sense_ps[0];
                end

                // the output stage pulls Q down more slowly than up
                t_q = t_sae + t_sense + (resolved ? 0.0 : fall_extra_ps);
            end

            fork
                settle(bit_index, resolved, t_q, t_sae, read_serial);
            join_none
        end
    end

endmodule
