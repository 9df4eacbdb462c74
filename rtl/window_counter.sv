// -----------------------------------------------------------------------------
// window_counter.sv    Pulse count per clock window, 12-bit saturating
// -----------------------------------------------------------------------------
module window_counter #(
    parameter int GRAY_BITS   = 10,
    parameter int CODE_BITS   = 12,
    parameter int WINDOW_CLKS = 1280
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 pulse,
    output logic [CODE_BITS-1:0] code,
    output logic                 valid
);

    localparam int          SUM_BITS   = CODE_BITS + 1;
    localparam int          TIMER_BITS = $clog2(WINDOW_CLKS);
    localparam logic [CODE_BITS-1:0] FULL_SCALE = '1;

    function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] gray);
        logic [GRAY_BITS-1:0] binary;
        binary[GRAY_BITS-1] = gray[GRAY_BITS-1];
        for (int bit_index = GRAY_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ gray[bit_index];
        return binary;
    endfunction

    function automatic logic [GRAY_BITS-1:0] binary_to_gray(input logic [GRAY_BITS-1:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // -------------------------------------------------------------------------
    // pulse domain: Gray count of PULSE rising edges
    // -------------------------------------------------------------------------
    // rst_n clears the count directly. A release that meets a PULSE edge can only
    // leave bit 0 undecided, which is still a valid Gray value.
    logic [GRAY_BITS-1:0] pulse_gray;

    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n) pulse_gray <= '0;
        else        pulse_gray <= binary_to_gray(gray_to_binary(pulse_gray) + 1'b1);

    // -------------------------------------------------------------------------
    // clk domain: reset release, synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       clk_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign clk_rst_n = reset_sync[1];

    logic [GRAY_BITS-1:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= pulse_gray;
            gray_sync <= gray_meta;
        end

    // -------------------------------------------------------------------------
    // clk domain: difference, saturating sum, window
    // -------------------------------------------------------------------------
    logic [GRAY_BITS-1:0]  count_now, count_last, step;
    logic [SUM_BITS-1:0]   sum_wide;
    logic [CODE_BITS-1:0]  sum, sum_next;
    logic [TIMER_BITS-1:0] timer;
    logic                  window_end;

    assign count_now  = gray_to_binary(gray_sync);
    assign step       = count_now - count_last;
    assign sum_wide   = SUM_BITS'(sum) + SUM_BITS'(step);
    assign sum_next   = sum_wide[CODE_BITS] ? FULL_SCALE : sum_wide[CODE_BITS-1:0];
    assign window_end = (timer == TIMER_BITS'(WINDOW_CLKS - 1));

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            count_last <= '0;
            sum        <= '0;
            timer      <= '0;
            code       <= '0;
            valid      <= 1'b0;
        end else begin
            count_last <= count_now;
            valid      <= window_end;
            if (window_end) begin
                code  <= sum_next;
                sum   <= '0;
                timer <= '0;
            end else begin
                sum   <= sum_next;
                timer <= timer + 1'b1;
            end
        end

endmodule
