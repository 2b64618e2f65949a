`timescale 1ns/1ps

module controller_reset_tb;

    localparam realtime HALF = 20ns;
    localparam realtime SETTLE = 2ns;
    localparam int REPORTED = 10;

    logic clk = 1'b0;

    always #HALF clk = ~clk;

    // two controllers: one powered up in power-down, one with pd low and the bias not yet up
    logic [1:0] pd, bias_ok;
    logic [8:0] decide_i [2], decide_q [2];
    logic [4:0] di [2], dq [2];
    logic [1:0] valid;
    logic [1:0] armed = 2'b00;
    wire [1:0] asleep = pd | ~bias_ok;

    for (genvar n = 0; n < 2; n++) begin : unit
        controller dut (
            .clk, .pd(pd[n]), .bias_ok(bias_ok[n]),
            .h1i(decide_i[n][8]), .l1i(decide_i[n][7]), .h2i(decide_i[n][6]), .l2i(decide_i[n][5]),
            .h3i(decide_i[n][4]), .l3i(decide_i[n][3]),
            .f0i(decide_i[n][2]), .f1i(decide_i[n][1]), .f2i(decide_i[n][0]),
            .h1q(decide_q[n][8]), .l1q(decide_q[n][7]), .h2q(decide_q[n][6]), .l2q(decide_q[n][5]),
            .h3q(decide_q[n][4]), .l3q(decide_q[n][3]),
            .f0q(decide_q[n][2]), .f1q(decide_q[n][1]), .f2q(decide_q[n][0]),
            .di(di[n]), .dq(dq[n]), .valid(valid[n])
        );

        // first application of the asynchronous reset
        always @(posedge asleep[n])
            armed[n] <= 1'b1;

        // decisions float while the unit is asleep and are random otherwise
        always @(clk) begin
            #SETTLE;
            decide_i[n] = asleep[n] ? 'x : 9'($urandom);
            decide_q[n] = asleep[n] ? 'x : 9'($urandom);
        end
    end

    // every output read at every clock edge once its unit has been reset
    int checks = 0;
    int unknown_outputs = 0;
    int valid_clocks [2] = '{0, 0};

    function automatic void count(int n, string name, logic [4:0] value);
        checks++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("UNKNOWN %0t unit %0d: %s %b", $realtime, n, name, value);
        end
    endfunction

    always @(clk) begin
        #(HALF / 2);
        for (int n = 0; n < 2; n++)
            if (armed[n]) begin
                count(n, "di", di[n]);
                count(n, "dq", dq[n]);
                count(n, "valid", 5'(valid[n]));
                if (valid[n] === 1'b1 && clk)
                    valid_clocks[n]++;
            end
    end

    task automatic clocks(int number);
        repeat (number) @(posedge clk);
        #(HALF / 2);
    endtask

    initial begin
        pd = 2'bx0;
        bias_ok = 2'bxx;

        // supplies up: unit 1 in power-down, unit 0 awake with its bias off
        #(HALF / 4);
        pd = 2'b10;
        bias_ok = 2'b00;
        clocks(5);
        pd[1] = 1'b0;
        clocks(4);
        bias_ok = 2'b11;
        clocks(20);

        // bias_ok falling while awake
        bias_ok = 2'b00;
        clocks(3);
        bias_ok = 2'b11;
        clocks(20);

        // power-down and release with the bias following
        pd = 2'b11;
        clocks(1);
        bias_ok = 2'b00;
        clocks(5);
        pd = 2'b00;
        clocks(6);
        bias_ok = 2'b11;
        clocks(20);

        if (valid_clocks[0] == 0 || valid_clocks[1] == 0)
            $fatal(1, "valid never rose, so the test did not reach its awake phases");
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
