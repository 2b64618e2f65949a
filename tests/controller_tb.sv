`timescale 1ns/1ps

module controller_tb;

    localparam realtime HALF = 20ns;
    // decisions change this long after the edge opposite to their capture edge, like the subdac latches
    localparam realtime SETTLE = 2ns;
    localparam int SYNC_CLOCKS = 2;
    localparam int LATENCY = 4;
    localparam int DEPTH = 4096;
    localparam int REPORTED = 10;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_ok = 1'b0;
    logic [8:0] decide_i, decide_q;
    logic [4:0] di, dq;
    logic valid;

    controller dut (
        .clk, .pd, .bias_ok,
        .h1i(decide_i[8]), .l1i(decide_i[7]), .h2i(decide_i[6]), .l2i(decide_i[5]),
        .h3i(decide_i[4]), .l3i(decide_i[3]), .f0i(decide_i[2]), .f1i(decide_i[1]), .f2i(decide_i[0]),
        .h1q(decide_q[8]), .l1q(decide_q[7]), .h2q(decide_q[6]), .l2q(decide_q[5]),
        .h3q(decide_q[4]), .l3q(decide_q[3]), .f0q(decide_q[2]), .f1q(decide_q[1]), .f2q(decide_q[0]),
        .di, .dq, .valid
    );

    // vectors
    logic [27:0] vectors [DEPTH];
    int samples = 0;
    string path, line;
    int file;

    function automatic int slot(int sample);
        return ((sample % samples) + samples) % samples;
    endfunction

    function automatic logic [8:0] decisions_i(int sample);
        return vectors[slot(sample)][27:19];
    endfunction

    function automatic logic [8:0] decisions_q(int sample);
        return vectors[slot(sample)][18:10];
    endfunction

    // clock, and rising edges since the last reset release
    int cycle = 0;
    int awake = 0;
    wire asleep = pd | ~bias_ok;

    always begin
        #HALF;
        cycle = cycle + 1;
        awake = asleep ? 0 : awake + 1;
        clk = 1'b1;
        #HALF;
        clk = 1'b0;
    end

    // I sample k is taken at F(k) and Q sample k at R(k+1); while asleep the decisions are unknown
    always @(posedge clk) begin
        logic [8:0] last_i, last_q, older_i, older_q;
        #SETTLE;
        last_i = decisions_i(cycle - 1);
        older_i = decisions_i(cycle - 2);
        last_q = decisions_q(cycle - 1);
        older_q = decisions_q(cycle - 2);
        decide_i[6:5] = asleep ? 'x : last_i[6:5];
        decide_i[2:0] = asleep ? 'x : older_i[2:0];
        decide_q[8:7] = asleep ? 'x : last_q[8:7];
        decide_q[4:3] = asleep ? 'x : older_q[4:3];
    end

    always @(negedge clk) begin
        logic [8:0] this_i, last_i, last_q, older_q;
        #SETTLE;
        this_i = decisions_i(cycle);
        last_i = decisions_i(cycle - 1);
        last_q = decisions_q(cycle - 1);
        older_q = decisions_q(cycle - 2);
        decide_i[8:7] = asleep ? 'x : this_i[8:7];
        decide_i[4:3] = asleep ? 'x : last_i[4:3];
        decide_q[6:5] = asleep ? 'x : last_q[6:5];
        decide_q[2:0] = asleep ? 'x : older_q[2:0];
    end

    // checks
    int checks = 0;
    int failures = 0;
    int code_checks = 0;
    logic [31:0] seen_i = '0, seen_q = '0;
    bit [DEPTH-1:0] covered = '0;
    int wake_clocks = -1;
    logic was_valid = 1'b0;

    function automatic void fail(string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t cycle %0d: %s", $realtime, cycle, what);
    endfunction

    // outputs registered at R(m) are read at F(m), in the middle of their steady window
    always @(negedge clk) begin
        logic expect_valid;
        logic [4:0] code_i, code_q;
        int sample;

        expect_valid = !asleep && awake >= SYNC_CLOCKS + dut.WAKE_CLOCKS;
        checks++;
        if (valid !== expect_valid)
            fail($sformatf("valid %b, expected %b, %0d clocks after the release", valid, expect_valid, awake));
        if (valid === 1'b1 && was_valid !== 1'b1)
            wake_clocks = awake - SYNC_CLOCKS;
        was_valid = valid;

        if (expect_valid) begin
            sample = cycle - LATENCY;
            code_i = vectors[slot(sample)][9:5];
            code_q = vectors[slot(sample)][4:0];
            checks += 2;
            code_checks++;
            if (di !== code_i)
                fail($sformatf("di %b, expected %b for vector %0d", di, code_i, slot(sample)));
            if (dq !== code_q)
                fail($sformatf("dq %b, expected %b for vector %0d", dq, code_q, slot(sample)));
            seen_i[code_i] = 1'b1;
            seen_q[code_q] = 1'b1;
            covered[slot(sample)] = 1'b1;
        end
    end

    // valid must fall with the asynchronous reset, not at the next clock
    always @(posedge asleep) begin
        #0.1ns;
        checks++;
        if (valid !== 1'b0)
            fail($sformatf("valid %b 0.1 ns after the reset was asserted", valid));
    end

    // scenario
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #(HALF / 2);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/controller_vectors.mem";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (samples < DEPTH && $fgets(line, file)) begin
            if (line.substr(0, 1) == "//")
                continue;
            if ($sscanf(line, "%b", vectors[samples]) != 1 || $isunknown(vectors[samples]))
                $fatal(1, "%s: unreadable vector %s", path, line);
            samples++;
        end
        $fclose(file);
        if (samples == 0)
            $fatal(1, "no vectors read from %s", path);

        // power-up in power-down, then the bias settles after the release
        clocks(4);
        pd = 1'b0;
        clocks(5);
        bias_ok = 1'b1;

        // one whole pass over the record
        clocks(samples + SYNC_CLOCKS + dut.WAKE_CLOCKS + LATENCY + 2);

        // pd in mid-record with the bias kept up, then a release that counts anew
        pd = 1'b1;
        clocks(3);
        pd = 1'b0;
        clocks(dut.WAKE_CLOCKS + 20);

        // a pd pulse during the count must restart it
        pd = 1'b1;
        clocks(12);
        pd = 1'b0;
        clocks(dut.WAKE_CLOCKS - 3);
        pd = 1'b1;
        clocks(1);
        pd = 1'b0;
        clocks(dut.WAKE_CLOCKS + 30);

        // bias_ok lost while awake
        bias_ok = 1'b0;
        clocks(4);
        bias_ok = 1'b1;
        clocks(dut.WAKE_CLOCKS + 40);

        // power-down as the pins see it: bias_ok falls after pd and rises well after its release
        pd = 1'b1;
        clocks(1);
        bias_ok = 1'b0;
        clocks(6);
        pd = 1'b0;
        clocks(7);
        bias_ok = 1'b1;

        // a second whole pass
        clocks(samples + SYNC_CLOCKS + dut.WAKE_CLOCKS + LATENCY + 2);

        if (seen_i !== '1 || seen_q !== '1)
            fail($sformatf("codes not reached while valid: I %h, Q %h", ~seen_i, ~seen_q));
        for (int k = 0; k < samples; k++)
            if (!covered[k]) begin
                fail($sformatf("vector %0d was never checked", k));
                break;
            end
        if (code_checks < samples)
            fail($sformatf("%0d code checks, fewer than the %0d vectors", code_checks, samples));

        $display("samples = %0d", samples);
        $display("wake_clocks = %0d", wake_clocks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
