`timescale 1ns/1ps

// d_cosim binds each vector most significant bit first, so the first node of the deck's list is din[20]
module controller_cosim (
    input  logic [20:0] din,
    output logic [10:0] dout
);

    logic clk_in, clk;
    logic pd, bias_ok;
    logic h1i, l1i, h2i, l2i, h3i, l3i, f0i, f1i, f2i;
    logic h1q, l1q, h2q, l2q, h3q, l3q, f0q, f1q, f2q;
    logic [4:0] di, dq;
    logic valid;

    assign {clk_in, pd, bias_ok, h1i, l1i, h2i, l2i, h3i, l3i, f0i, f1i, f2i,
            h1q, l1q, h2q, l2q, h3q, l3q, f0q, f1q, f2q} = din;
    assign dout = {di, dq, valid};

    // the clock's bridge reads x inside its band, and 0 to x and x to 1 would each be a posedge,
    // so the clock keeps its last known level until the bridge reads a level again
    always @(clk_in)
        if (clk_in === 1'b0 || clk_in === 1'b1) clk = clk_in;

    controller core (.*);

endmodule
