// READY and CODE handshake bench of kt_digital, checked on every rising clock edge.
`timescale 1ns / 1ps

module tb_kt_ready;

    localparam time PERIOD = 1000;
    localparam int FIRST_DELAY = 55;    // rising edges from a READY rise to the first bias_ok drop
    localparam int LAST_DELAY = 66;
    localparam int LOW_EDGES = 9;       // bias_ok low time of each drop
    localparam int EDGE_LIMIT = 4000;   // the schedule ends near 2300 edges

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic [6:0]  comp;
    logic [9:0]  offset;
    logic [13:0] code;
    logic        ready, run, rst, pre, vz, fl, chop;

    kt_digital dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ANALOG MODEL
    // The loop bit follows a fixed bitstream and the flash reads r = conversion mod 8,
    // so that successive words differ. Both settle 20 ns after the rising edge.
    int conversion = 0;
    int cycle_index = 0;

    function automatic logic loop_bit(input int n);
        return n % 3 == 0 || n >= 48;
    endfunction

    function automatic logic [6:0] flash(input int ones);
        return 7'((8'd1 << ones) - 8'd1);
    endfunction

    // The flash fires in the cycle that starts with FL high.
    always @(posedge clk) begin
        #20;
        if (run && vz) begin
            conversion++;
            cycle_index = 0;
        end else if (run && !rst && !fl)
            cycle_index++;

        if (run && !rst && !fl)
            comp = {3'b000, loop_bit(cycle_index), 3'b000};
        else
            comp = flash(conversion % 8);
    end

    // OUTPUT RULES
    // Outputs are sampled on the falling edge, so two successive samples bracket one
    // rising edge. An en or bias_ok drop between them clears everything at once and is
    // checked apart.
    int edges_checked = 0;
    int en_low_samples = 0;
    int rises = 0;
    int falls = 0;
    int changes = 0;
    int abandons = 0;
    int clears = 0;
    int failures = 0;

    logic [13:0] last_code;
    logic        last_ready, last_run;
    logic        last_held = 1'b1;
    logic        held_fell = 1'b0;
    logic        published = 1'b0;  // a word has been flagged since the last start
    logic        pending = 1'b0;    // code left zero before the first word
    int          window_changes = 0;

    wire held = en !== 1'b1 || bias_ok !== 1'b1;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    always @(posedge held) begin
        held_fell = 1'b1;
        if (en === 1'b1 && run)
            abandons++;
        if (en === 1'b1 && code !== '0)
            clears++;
        #1;
        if ({code, ready, run, rst, pre, vz, fl, chop} !== '0)
            fail("en or bias_ok low did not clear every output at once");
    end

    // Icarus misreads $isunknown on a concatenation, so the outputs are gathered first.
    always @(negedge clk) begin
        logic [20:0] outputs;
        logic        changed;

        outputs = {code, ready, run, rst, pre, vz, fl, chop};
        if ($isunknown(outputs))
            fail("unknown output bit");

        if (held) begin
            if (en !== 1'b1)
                en_low_samples++;
            if (code !== '0 || ready !== 1'b0)
                fail("code or ready set while en or bias_ok is low");
            published = 1'b0;
            pending = 1'b0;
            window_changes = 0;
        end else if (!last_held && !held_fell) begin
            edges_checked++;
            changed = code !== last_code;
            if (changed)
                changes++;

            if (last_run && !run)
                fail("run fell with en and bias_ok high");
            if (!last_run && run && !pre)
                fail("run rose without pre");

            // Handshake
            if (last_ready && ready && changed)
                fail($sformatf("code moved from %0d to %0d while ready was high", last_code, code));

            if (last_ready && !ready) begin
                falls++;
                window_changes = 0;
                if (changed)
                    fail("code moved on the edge that dropped ready");
            end

            if (!last_ready && !ready && changed && last_run)
                if (++window_changes > 1)
                    fail("code moved twice while ready was low");

            if (pending && !ready)
                fail("code left zero before the first word");

            if (!last_ready && ready) begin
                rises++;
                published = 1'b1;
                if (changed)
                    fail("code moved on the edge that raised ready");
                $display("word %0d %0d", code, (conversion - 1) % 8);
            end

            if (!run) begin
                published = 1'b0;
                window_changes = 0;
            end
            pending = !published && run && !ready && code !== '0;
        end

        last_code = code;
        last_ready = ready;
        last_run = run;
        last_held = held;
        held_fell = 1'b0;
    end

    // WATCHDOG
    // The schedule waits on ready, which a broken handshake may never raise.
    initial begin
        repeat (EDGE_LIMIT) @(posedge clk);
        $fatal(1, "schedule not done after %0d edges", EDGE_LIMIT);
    end

    // STIMULUS
    // Inputs change 300 ns after a rising edge, clear of both clock edges.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #300;
    endtask

    task automatic after_ready(input int count);
        @(posedge ready);
        edges(count);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        bias_ok = 1'b0;
        comp = '0;
        offset = -10'sd37;
        #10 en = 1'b0;

        // Power-up and three words
        edges(3);
        en = 1'b1;
        bias_ok = 1'b1;
        repeat (3) @(posedge ready);

        // Bias loss swept across the handshake
        for (int delay = FIRST_DELAY; delay <= LAST_DELAY; delay++) begin
            after_ready(delay);
            bias_ok = 1'b0;
            edges(LOW_EDGES);
            bias_ok = 1'b1;
        end
        @(posedge ready);

        // En loss during wake, then while ready is high
        edges(2);
        en = 1'b0;
        edges(3);
        en = 1'b1;
        edges(8);
        en = 1'b0;
        edges(2);
        en = 1'b1;
        after_ready(20);
        en = 1'b0;
        edges(4);
        en = 1'b1;
        repeat (2) @(posedge ready);
        edges(2);

        $display("edges_checked = %0d", edges_checked);
        $display("en_low_samples = %0d", en_low_samples);
        $display("rises = %0d", rises);
        $display("falls = %0d", falls);
        $display("changes = %0d", changes);
        $display("abandons = %0d", abandons);
        $display("clears = %0d", clears);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
