// kt_digital's requests to the analog blocks in each half of every clock cycle, for block benches.
`timescale 1ns / 1ps

module logic_levels;

    localparam time PERIOD = 1000;

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic [6:0]  comp = '0;
    logic [9:0]  offset = '0;
    logic [13:0] code;
    logic        ready, run, rst, pre, vz, fl, chop;
    int          edges;

    kt_digital dut (.*);

    // One line a clock edge, 1 ns after it: the edge's index from 0 (even rising, odd
    // falling) and the levels that hold until the next edge. The sequence does not depend
    // on the comparator bits, which stay low.
    // en and bias_ok start unknown and fall at time 0, which resets the logic.
    initial begin
        if (!$value$plusargs("edges=%d", edges))
            $fatal(1, "needs +edges=");
        {en, bias_ok} = 2'b00;
        #(PERIOD / 2 - 300) {en, bias_ok} = 2'b11;
        #300;
        for (int k = 0; k < edges; k++) begin
            clk = !clk;
            #1 $display("%0d %b %b %b %b %b %b", k, run, rst, pre, vz, fl, chop);
            #(PERIOD / 2 - 1);
        end
        $finish;
    end

endmodule
