// Self-checking testbench of kt_digital against conversions worked out in Python.
`timescale 1ns / 1ps

module tb_kt_digital;

    localparam time PERIOD = 1000;
    localparam int MAX_CASES = 4096;
    localparam int MAX_STEPS = 256;

    logic        clk = 1'b0;
    logic        en;
    logic        bias_ok;
    logic [6:0]  comp;
    logic [9:0]  offset;
    logic [13:0] code;
    logic        ready, run, rst, pre, vz, fl, chop;

    kt_digital dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CASES AND SCHEDULE
    // A case is the loop bitstream v[0..63] (v[0] as the analog would give it),
    // the seven flash bits, the offset and the code that must come out.
    logic [63:0] case_bits   [MAX_CASES];
    logic [6:0]  case_flash  [MAX_CASES];
    logic [9:0]  case_offset [MAX_CASES];
    logic [13:0] case_code   [MAX_CASES];
    int          case_count;

    // The schedule sets en and bias_ok 300 ns after the given rising edge.
    int          step_edge    [MAX_STEPS];
    logic        step_en      [MAX_STEPS];
    logic        step_bias_ok [MAX_STEPS];
    int          step_count;

    int seed = 1;   // fixed for repeatable runs
    int edges, failures, checked, trace_file;
    string cases_name, schedule_name, trace_name;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic read_inputs;
        int file, fields;
        logic [63:0] bits;
        logic [6:0] flash;
        logic [9:0] value;
        logic [13:0] result;
        int edge_index, en_level, bias_level;

        if (!$value$plusargs("cases=%s", cases_name) || !$value$plusargs("schedule=%s", schedule_name)
            || !$value$plusargs("trace=%s", trace_name) || !$value$plusargs("edges=%d", edges))
            $fatal(1, "needs +cases= +schedule= +trace= +edges=");

        file = $fopen(cases_name, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", cases_name);
        case_count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%h %h %h %h\n", bits, flash, value, result);
            if (fields == 4) begin
                case_bits[case_count]   = bits;
                case_flash[case_count]  = flash;
                case_offset[case_count] = value;
                case_code[case_count]   = result;
                case_count++;
            end else if (fields > 0)
                $fatal(1, "%s: case %0d is garbled", cases_name, case_count);
            else
                break;
        end
        $fclose(file);

        file = $fopen(schedule_name, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", schedule_name);
        step_count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d\n", edge_index, en_level, bias_level);
            if (fields == 3) begin
                step_edge[step_count]    = edge_index;
                step_en[step_count]      = en_level[0];
                step_bias_ok[step_count] = bias_level[0];
                step_count++;
            end else if (fields > 0)
                $fatal(1, "%s: step %0d is garbled", schedule_name, step_count);
            else
                break;
        end
        $fclose(file);

        trace_file = $fopen(trace_name, "w");
        if (trace_file == 0)
            $fatal(1, "cannot write %s", trace_name);
    endtask

    // ANALOG MODEL
    // Comparators decide 20 ns after each rising edge. The flash fires with the middle
    // comparator in the cycle that starts with FL high, as kt_phases latches FL before
    // phase one. Bits that the logic must ignore are random, so that a wrong sample shows.
    int          current = -1;
    int          next_case = 0;
    int          cycle_index;
    logic [13:0] expected [$];

    task automatic decide;
        comp = 7'($urandom(seed));
        if (run && fl) begin
            if (current >= 0) begin
                comp = case_flash[current];
                offset = case_offset[current];
                expected.push_back(case_code[current]);
            end
        end else begin
            if (run && vz) begin
                current = next_case < case_count ? next_case : -1;
                next_case++;
                cycle_index = 0;
            end else if (run && !rst)
                cycle_index++;

            if (run && !rst && current >= 0)
                comp[3] = case_bits[current][cycle_index];
        end
    endtask

    // OUTPUT RULES
    time last_code_change = 0;
    time last_ready_edge = 0;

    always @(code) begin
        if (en === 1'b1) begin
            if ($time - last_ready_edge < PERIOD)
                fail($sformatf("code changed %0t ns after a ready edge", $time - last_ready_edge));
            if (code !== '0 && (expected.size() == 0 || code !== expected[0]))
                fail($sformatf("code took %0d, expected %0d", code, expected.size() ? expected[0] : 0));
        end
        last_code_change = $time;
    end

    always @(ready) begin
        if (en === 1'b1) begin
            if ($time - last_code_change < PERIOD)
                fail($sformatf("ready moved %0t ns after a code change", $time - last_code_change));
            if (ready === 1'b1) begin
                if (expected.size() == 0)
                    fail("ready rose with no result due");
                else if (code !== expected[0])
                    fail($sformatf("ready rose on code %0d, expected %0d", code, expected[0]));
                else
                    checked++;
                if (expected.size() != 0)
                    void'(expected.pop_front());
            end
        end
        last_ready_edge = $time;
    end

    // An abandoned conversion publishes nothing. The flush waits 1 ns so that a
    // code loaded on the edge that drops run is still compared.
    always @(negedge en) begin
        expected.delete();
        #1;
        if ({code, ready, run, rst, pre, vz, fl, chop} !== '0)
            fail("en low did not clear every output at once");
    end

    always @(negedge run) begin
        #1;
        if (en === 1'b1)
            expected.delete();
    end

    // TRACE
    // One line a cycle. rst can change on the falling edge, so it is given for both halves.
    int edge_count = -1;

    // Icarus misreads $isunknown on a concatenation, so the outputs are gathered first.
    always @(negedge clk) begin
        logic [20:0] outputs;
        logic        rst_first;

        if (edge_count >= 0) begin
            rst_first = rst;
            #1;
            $fdisplay(trace_file, "%0d %b %b %b %b %b %b %b %b %b %b %0d", edge_count, en, bias_ok,
                      run, rst_first, rst, pre, vz, fl, chop, ready, code);
            outputs = {code, ready, run, rst, pre, vz, fl, chop};
            if ($isunknown(outputs) || $isunknown(rst_first))
                fail("unknown output bit");
        end
    end

    // STIMULUS
    initial begin
        $timeformat(-9, 0, " ns", 0);
        read_inputs();
        en = 1'b0;
        bias_ok = 1'b0;
        comp = '0;
        offset = '0;

        for (int k = 0; k < edges; k++) begin
            @(posedge clk);
            edge_count = k;
            #20 decide();
            #280;
            for (int s = 0; s < step_count; s++)
                if (step_edge[s] == k) begin
                    en = step_en[s];
                    bias_ok = step_bias_ok[s];
                end
        end
        // The last trace line is written 1 ns after this falling edge, so the file closes after it.
        @(negedge clk);
        #2 $fclose(trace_file);

        $display("cases = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
