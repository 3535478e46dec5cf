// Reset test of kt_digital: no output bit may be unknown once en or bias_ok has been low.
`timescale 1ns / 1ps

module tb_kt_reset;

    localparam time PERIOD = 1000;

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic [6:0]  comp;
    logic [9:0]  offset;
    logic [13:0] code;
    logic        ready, run, rst, pre, vz, fl, chop;
    int          seed = 1;          // fixed for repeatable runs
    int          unknown_bits = 0;
    int          samples = 0;

    kt_digital dut (.*);

    // Inputs other than en stay unknown through reset, as they may at power-up. With
    // +en_high, DVDD arrives with EN already high and bias_ok still low, as kt_bias
    // holds it until the reference has started.
    initial begin
        if ($test$plusargs("en_high")) begin
            en = 1'b1;
            bias_ok = 1'b0;
        end else begin
            en = 1'b0;
            bias_ok = 1'bx;
        end
        comp = 'x;
        offset = 'x;
    end

    task automatic count_unknowns;
        logic [20:0] outputs;
        outputs = {code, ready, run, rst, pre, vz, fl, chop};
        for (int k = 0; k < 21; k++)
            if ($isunknown(outputs[k]))
                unknown_bits++;
        samples++;
    endtask

    initial begin
        #1 count_unknowns();

        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            count_unknowns();
        end

        bias_ok = 1'b1;
        offset = 10'($urandom(seed));
        #300 en = 1'b1;
        repeat (200) begin
            #(PERIOD / 2) clk = 1'b1;
            #20 comp = 7'($urandom(seed));
            #(PERIOD / 2 - 20) clk = 1'b0;
            count_unknowns();
        end

        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
