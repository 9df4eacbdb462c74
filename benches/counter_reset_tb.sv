// -----------------------------------------------------------------------------
// counter_reset_tb.sv  Window counter outputs known from reset on
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module counter_reset_tb;

    // -------------------------------------------------------------------------
    // parameters
    // -------------------------------------------------------------------------
    localparam int     WINDOW_CLKS = 1280;
    localparam longint CLK_HALF    = 64'd15_258_789;      // 32.768 kHz to 1 ps
    localparam longint CLK_PERIOD  = 2 * CLK_HALF;
    localparam longint PULSE_HIGH  = 64'd40_000;
    localparam longint PULSE_LOW   = 64'd12_460_000;      // 80 kHz, ratio 4
    localparam int     OUTPUT_BITS = 13;

    // -------------------------------------------------------------------------
    // design
    // -------------------------------------------------------------------------
    logic        clk   = 1'b0;
    logic        pulse = 1'b0;
    logic        rst_n;
    logic [11:0] code;
    logic        valid;
    logic [12:0] outputs;

    window_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pulse (pulse),
        .code  (code),
        .valid (valid)
    );

    assign outputs = {valid, code};

    always #(CLK_HALF) clk = ~clk;

    always begin
        #(PULSE_LOW)  pulse = 1'b1;
        #(PULSE_HIGH) pulse = 1'b0;
    end

    // -------------------------------------------------------------------------
    // monitor
    // -------------------------------------------------------------------------
    // Each output bit that is ever unknown while checking sets its own bit.
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    bit                     checking;
    int                     strobes;

    task automatic look;
        if (checking)
            for (int index = 0; index < OUTPUT_BITS; index++)
                if ($isunknown(outputs[index])) ever_unknown[index] = 1'b1;
    endtask

    always @(negedge clk)     look();
    always @(posedge clk)     #1 look();
    always @(outputs)         #0 look();
    always @(posedge valid)   strobes++;

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------
    // rst_n goes low after a zero delay at time 0, once every process of the
    // design waits for its edge. A declared initial value gives no edge, and
    // the flops would stay unknown until their first clock.
    initial begin
        #0 rst_n = 1'b0;
        #1 checking = 1'b1;
        look();

        #(8 * CLK_PERIOD + CLK_HALF / 3) rst_n = 1'b1;
        #((5 * WINDOW_CLKS / 2) * CLK_PERIOD);

        rst_n = 1'b0;
        #(3 * CLK_PERIOD) rst_n = 1'b1;
        #((3 * WINDOW_CLKS / 2) * CLK_PERIOD);

        $display("reset test: %0d valid strobes, last code %0d", strobes, code);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
