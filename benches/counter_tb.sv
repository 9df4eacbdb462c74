// -----------------------------------------------------------------------------
// counter_tb.sv        Window counter against a pulse-counting model
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module counter_tb;

    // -------------------------------------------------------------------------
    // parameters
    // -------------------------------------------------------------------------
    localparam int     WINDOW_CLKS = 1280;
    localparam int     FULL_SCALE  = 4095;
    localparam longint CLK_HALF    = 64'd15_258_789;      // 32.768 kHz to 1 ps
    localparam longint CLK_PERIOD  = 2 * CLK_HALF;
    localparam longint PULSE_HIGH  = 64'd40_000;
    localparam longint FAST_HIGH   = 64'd30_000;
    localparam longint FAST_LOW    = 64'd30_000;
    localparam longint GAP_MIN     = 64'd30_000;
    localparam longint GAP_SPAN    = 64'd25_000_000;      // random gaps, mean 12.5 us (ratio 4)
    localparam longint HIGH_SPAN   = 64'd30_000;
    localparam longint TIME_LIMIT  = 64'd2_000_000_000_000;
    localparam int     SHOWN       = 12;
    localparam int     RECORDS     = 64;

    // -------------------------------------------------------------------------
    // design
    // -------------------------------------------------------------------------
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        pulse = 1'b0;
    logic [11:0] code;
    logic        valid;

    window_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pulse (pulse),
        .code  (code),
        .valid (valid)
    );

    // Rising clk edges fall on odd picoseconds, PULSE edges on multiples of
    // 4 ps and rst_n edges 2 ps past one, so no two of them ever meet. The
    // model could not know the order of two edges in one time step.
    always #(CLK_HALF) clk = ~clk;

    // -------------------------------------------------------------------------
    // reference model
    // -------------------------------------------------------------------------
    // Each pulse is counted at the first clk edge after it. With edges numbered
    // from the release of rst_n, window n holds the pulses counted at edges
    // (n - 1) * WINDOW_CLKS + 1 to n * WINDOW_CLKS, and its code and valid
    // appear two edges later, behind the synchroniser.
    longint      pulse_total;
    longint      window_base;
    int          clk_edges;
    longint      edge_at;
    int          windows_closed;
    longint      window_counts [0:RECORDS-1];
    int          pending_edge;
    logic [11:0] pending_code;
    logic [11:0] model_code;
    logic        model_valid;
    event        model_edge;

    always @(posedge pulse)
        if (rst_n) pulse_total++;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pulse_total  = 0;
            window_base  = 0;
            clk_edges    = 0;
            pending_edge = -1;
            model_code   = '0;
            model_valid  = 1'b0;
        end else begin
            clk_edges++;
            edge_at     = $time;
            model_valid = 1'b0;
            if (clk_edges == pending_edge) begin
                model_valid = 1'b1;
                model_code  = pending_code;
            end
            if (clk_edges % WINDOW_CLKS == 0) begin
                window_counts[windows_closed % RECORDS] = pulse_total - window_base;
                pending_code = (pulse_total - window_base > FULL_SCALE) ? 12'(FULL_SCALE)
                                                                        : 12'(pulse_total - window_base);
                window_base  = pulse_total;
                pending_edge = clk_edges + 2;
                windows_closed++;
            end
            -> model_edge;
        end

    // -------------------------------------------------------------------------
    // checker
    // -------------------------------------------------------------------------
    int     mismatches;
    int     valids_seen;
    int     aligned_edges;
    bit     checking;
    int     rtl_codes [0:RECORDS-1];
    longint last_clk_rise   = -1;
    longint last_pulse_rise = -1;

    always @(negedge clk)
        if (checking) begin
            if (valid !== model_valid || code !== model_code) begin
                mismatches++;
                if (mismatches <= SHOWN)
                    $display("  mismatch at %0t ps: code %0d valid %b, model code %0d valid %b",
                             $time, code, valid, model_code, model_valid);
            end
            if (valid === 1'b1) begin
                rtl_codes[valids_seen % RECORDS] = int'(code);
                valids_seen++;
            end
        end

    always @(posedge clk) begin
        last_clk_rise = $time;
        if (last_pulse_rise == $time) aligned_edges++;
    end

    always @(posedge pulse) begin
        last_pulse_rise = $time;
        if (last_clk_rise == $time) aligned_edges++;
    end

    // -------------------------------------------------------------------------
    // stimulus helpers
    // -------------------------------------------------------------------------
    integer seed = 7;
    int     failures;

    function automatic longint pulse_grid(input longint moment);
        return (moment + 3) / 4 * 4;
    endfunction

    function automatic longint reset_grid(input longint moment);
        return (moment + 1) / 4 * 4 + 2;
    endfunction

    // time of the clk edge with the given count since the release of rst_n
    function automatic longint edge_time(input int edge_index);
        return edge_at + (edge_index - clk_edges) * CLK_PERIOD;
    endfunction

    function automatic int window_end(input int edge_index);
        return (edge_index / WINDOW_CLKS + 1) * WINDOW_CLKS;
    endfunction

    function automatic longint random_span(input longint span);
        return longint'({$random(seed)} % span);
    endfunction

    task automatic pulse_at(input longint rise, input longint high);
        #(rise - $time) pulse = 1'b1;
        #(high)         pulse = 1'b0;
    endtask

    task automatic wait_for_edge(input int edge_index);
        while (clk_edges < edge_index) @(model_edge);
    endtask

    task automatic random_pulses(input longint stop);
        longint rise;
        rise = pulse_grid($time + GAP_MIN + random_span(GAP_SPAN));
        while (rise < stop) begin
            pulse_at(rise, pulse_grid(FAST_HIGH + random_span(HIGH_SPAN)));
            rise = pulse_grid($time + GAP_MIN + random_span(GAP_SPAN));
        end
    endtask

    task automatic reset_pulse(input longint assert_at, input longint cycles);
        #(reset_grid(assert_at) - $time) rst_n = 1'b0;
        #(reset_grid($time + cycles * CLK_PERIOD) - $time) rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // case bookkeeping
    // -------------------------------------------------------------------------
    int case_mismatches;
    int case_valids;
    int case_windows;

    task automatic case_start;
        case_mismatches = mismatches;
        case_valids     = valids_seen;
        case_windows    = windows_closed;
    endtask

    // Closes a case once its last valid has been checked. A window whose
    // strobe never came is one failure more than its mismatch.
    task automatic case_end(input string name, input string note);
        int    windows, strobes;
        string codes;
        windows = windows_closed - case_windows;
        strobes = valids_seen - case_valids;
        codes   = "";
        for (int index = case_valids; index < valids_seen; index++)
            codes = $sformatf("%s %0d", codes, rtl_codes[index % RECORDS]);
        if (strobes != windows) failures += windows - strobes > 0 ? windows - strobes : strobes - windows;
        $display("%-14s windows %0d, strobes %0d, codes%s, mismatches %0d%s", name, windows, strobes, codes,
                 mismatches - case_mismatches, note);
    endtask

    // -------------------------------------------------------------------------
    // cases
    // -------------------------------------------------------------------------
    // count pulses spread evenly over the rest of the current window
    task automatic count_case(input int count);
        int     last_edge;
        longint first, span;
        string  name, note;
        case_start();
        last_edge = window_end(clk_edges);
        first     = $time + CLK_PERIOD / 3;
        span      = edge_time(last_edge) - CLK_PERIOD / 3 - first;
        for (int index = 0; index < count; index++)
            pulse_at(pulse_grid(first + (2 * index + 1) * span / (2 * count)), PULSE_HIGH);
        wait_for_edge(last_edge + 3);
        note = "";
        if (window_counts[(windows_closed - 1) % RECORDS] != count) begin
            failures++;
            note = $sformatf(", stimulus put %0d pulses in the window", window_counts[(windows_closed - 1) % RECORDS]);
        end
        name = $sformatf("count_%0d", count);
        case_end(name, note);
    endtask

    // 30 ns high and 30 ns low from three clk cycles before a whole window to
    // three after it
    task automatic fastest_case;
        int     first_edge, last_edge;
        longint stop;
        string  note;
        case_start();
        first_edge = window_end(clk_edges);
        last_edge  = first_edge + WINDOW_CLKS;
        wait_for_edge(first_edge - 3);
        stop = edge_time(last_edge + 3);
        #(pulse_grid($time + CLK_HALF) - $time);
        while ($time < stop) begin
            pulse = 1'b1;
            #(FAST_HIGH) pulse = 1'b0;
            #(FAST_LOW);
        end
        wait_for_edge(last_edge + 3);
        note = $sformatf(", whole window %0d pulses", window_counts[(windows_closed - 1) % RECORDS]);
        if (rtl_codes[(valids_seen - 1) % RECORDS] != FULL_SCALE) begin
            failures++;
            note = {note, ", whole window not at full scale"};
        end
        case_end("fastest", note);
    endtask

    task automatic random_case(input int windows);
        int last_edge;
        case_start();
        last_edge = window_end(clk_edges) + (windows - 1) * WINDOW_CLKS;
        random_pulses(edge_time(last_edge) + CLK_PERIOD / 2);
        wait_for_edge(last_edge + 3);
        case_end("random", "");
    endtask

    // reset for about three cycles in mid-window with random pulses running,
    // then two whole windows from the release
    task automatic reset_case;
        longint assert_at;
        case_start();
        assert_at = edge_time(window_end(clk_edges) - WINDOW_CLKS / 2) + CLK_HALF / 3;
        fork
            random_pulses(assert_at + (2 * WINDOW_CLKS + 4) * CLK_PERIOD);
            reset_pulse(assert_at, 3);
        join
        wait_for_edge(2 * WINDOW_CLKS + 3);
        case_end("reset", ", two windows after the release");
    endtask

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------
    initial begin
        #(reset_grid(CLK_PERIOD + CLK_HALF / 2)) rst_n = 1'b0;
        #(reset_grid($time + 3 * CLK_PERIOD) - $time) rst_n = 1'b1;
        checking = 1'b1;
        wait_for_edge(3);

        count_case(3125);
        count_case(0);
        count_case(1);
        count_case(4095);
        count_case(4096);
        count_case(9050);
        fastest_case();
        random_case(4);
        reset_case();

        if (aligned_edges > 0) $display("PULSE met a clk edge %0d times", aligned_edges);
        failures += mismatches + aligned_edges;
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("counter_tb stopped at its time limit");
        $finish;
    end

endmodule
