// Sequencer and decimator of the kaytherm incremental converter.
`timescale 1ns / 1ps

module kt_digital (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_ok,
    input  logic [6:0]  comp,     // comp[3] is the loop bit
    input  logic [9:0]  offset,   // two's complement
    output logic [13:0] code,
    output logic        ready,
    output logic        run,
    output logic        rst,
    output logic        pre,
    output logic        vz,
    output logic        fl,
    output logic        chop      // OTA1 chopper, 1 = crossed
);

    localparam int WAKE = 6;
    localparam int CODE_MAX = 16383;

    // RESET SYNCHRONISER
    // The logic is held in reset while EN or bias_ok is low, so it also starts clean when
    // DVDD arrives with EN already high (bias_ok is low until the reference has started).
    logic hold_n, reset_meta, reset_n;

    assign hold_n = en && bias_ok;

    always_ff @(posedge clk or negedge hold_n)
        if (!hold_n) {reset_n, reset_meta} <= 2'b00;
        else         {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // COMPARATOR SAMPLES
    // The analog decides on the rising edge, so its bits are taken half a cycle later.
    logic [6:0] comp_s;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) comp_s <= '0;
        else          comp_s <= comp;

    // STATE
    logic [2:0]  wake;       // W0..W5, then held at WAKE
    logic [5:0]  cycle;      // integration cycle, 0 outside integration
    logic [5:0]  sum;        // S; v[0] is forced to 0, so S stays below 64
    logic [10:0] sum2;       // SS
    logic [2:0]  ones;       // flash thermometer count r
    logic [1:0]  publish;    // load code, then raise ready
    logic        rst_request; // integrator reset, in whole cycles
    logic        integrated;  // set on a falling edge while the cycle integrates

    wire integrating = run && !rst_request;
    wire resetting   = run && rst_request && wake == WAKE;
    wire starting    = resetting || (run && wake == WAKE - 1);

    // CHOPPER
    // Integration cycle k runs with the state set on the edge that starts it, in the
    // sequence + - - + from k = 0, so a constant offset of OTA1 cancels in the CoI sums.
    wire [5:0] cycle_next = integrating ? cycle + 6'd1 : '0;

    // RESULT
    function automatic logic [2:0] count_ones(input logic [6:0] bits);
        count_ones = '0;
        for (int k = 0; k < 7; k++)
            count_ones += {2'b00, bits[k]};
    endfunction

    wire signed [16:0] total = $signed({1'b0, sum2, 4'b0000}) + $signed({1'b0, sum, 5'b00000})
                             + $signed({1'b0, ones, 3'b000}) + $signed(offset) - 17'sd4124;
    wire [13:0] result = total < 0 ? '0 : total > CODE_MAX ? 14'(CODE_MAX) : total[13:0];

    // RESET AFTER A CONVERSION
    // All seven comparators read U2 on the edge that ends I63, so the reset that follows
    // waits for the falling edge. rst changes on one clock edge at a time, so it has no
    // glitch. The wake reset starts with run, as the CMFB preset needs it.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) integrated <= 1'b0;
        else          integrated <= integrating;

    assign rst = rst_request && !integrated;

    // SEQUENCE
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {run, rst_request, pre, vz, fl, chop} <= '0;
            wake    <= '0;
            cycle   <= '0;
            sum     <= '0;
            sum2    <= '0;
            ones    <= '0;
            publish <= '0;
            ready   <= 1'b0;
            code    <= '0;
        end else begin
            if (publish[0])
                code <= result;

            run <= 1'b1;
            pre <= !run;
            rst_request <= !(starting || (integrating && cycle != 6'd63));
            vz          <= starting;
            fl          <= integrating && cycle == 6'd63;

            if (run && wake != WAKE)
                wake <= wake + 3'd1;

            cycle <= cycle_next;
            chop  <= cycle_next[1] ^ cycle_next[0];

            // The cycle that ends I0 clears the sums; the loop bit is 0 there anyway.
            if (integrating && cycle == 0) begin
                sum  <= '0;
                sum2 <= '0;
            end else if (integrating) begin
                sum2 <= sum2 + 11'(sum);
                sum  <= sum + 6'(comp_s[3]);
            end

            if (resetting)
                ones <= count_ones(comp_s);

            publish <= {publish[0], resetting};
            if (publish[1])
                ready <= 1'b1;
            else if (resetting)
                ready <= 1'b0;
        end

endmodule
