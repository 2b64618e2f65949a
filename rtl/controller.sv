`timescale 1ns/1ps

// Edge names: R(k) is the k-th rising edge of clk (start of p1), F(k) the falling edge that follows it.
// Channel I is sampled at F(k) and channel Q at R(k+1), half a clock later. Each held decision is
// captured at the edge that ends the half period in which it was made:
//   I: stage 1 at R(k+1), stage 2 at F(k+1), stage 3 at R(k+2), flash at F(k+2)
//   Q: stage 1 at F(k+1), stage 2 at R(k+2), stage 3 at F(k+2), flash at R(k+3)
// The output pair registered at R(k+4) holds the I sample taken at F(k) and the Q sample taken at R(k+1).

module controller (
    input  logic       clk,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       h1i, l1i, h2i, l2i, h3i, l3i, f0i, f1i, f2i,
    input  logic       h1q, l1q, h2q, l2q, h3q, l3q, f0q, f1q, f2q,
    output logic [4:0] di,
    output logic [4:0] dq,
    output logic       valid
);

    localparam int WAKE_CLOCKS = 8;
    localparam int COUNT_BITS = $clog2(WAKE_CLOCKS + 1);

    function automatic logic [1:0] stage_bits(input logic high, input logic low);
        return 2'd1 + {1'b0, high} - {1'b0, low};
    endfunction

    function automatic logic [1:0] flash_bits(input logic f0, input logic f1, input logic f2);
        return {1'b0, f0} + {1'b0, f1} + {1'b0, f2};
    endfunction

    function automatic logic [4:0] code(input logic [1:0] b1, input logic [1:0] b2,
                                        input logic [1:0] b3, input logic [1:0] b4);
        return {b1, 3'b000} + {1'b0, b2, 2'b00} + {2'b00, b3, 1'b0} + {3'b000, b4};
    endfunction

    // reset synchroniser
    logic async_reset;
    logic [1:0] reset_sync;
    logic reset;

    assign async_reset = pd | ~bias_ok;

    always_ff @(posedge clk or posedge async_reset)
        if (async_reset) reset_sync <= 2'b00;
        else             reset_sync <= {reset_sync[0], 1'b1};

    assign reset = ~reset_sync[1];

    // decisions made in p1
    logic [1:0] fall_b2i, fall_b4i, fall_b1q, fall_b3q;

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            fall_b2i <= '0;
            fall_b4i <= '0;
            fall_b1q <= '0;
            fall_b3q <= '0;
        end else begin
            fall_b2i <= stage_bits(h2i, l2i);
            fall_b4i <= flash_bits(f0i, f1i, f2i);
            fall_b1q <= stage_bits(h1q, l1q);
            fall_b3q <= stage_bits(h3q, l3q);
        end

    // decisions made in p2, and alignment
    logic [1:0] rise_b1i, rise_b3i, rise_b2q, rise_b4q;
    logic [1:0] held_b2i, held_b4i, held_b1q, held_b3q;
    logic [1:0] align_b1i, align_b1i_late, align_b2i, align_b3i;
    logic [1:0] align_b1q, align_b2q;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            rise_b1i <= '0;
            rise_b3i <= '0;
            rise_b2q <= '0;
            rise_b4q <= '0;
            held_b2i <= '0;
            held_b4i <= '0;
            held_b1q <= '0;
            held_b3q <= '0;
            align_b1i <= '0;
            align_b1i_late <= '0;
            align_b2i <= '0;
            align_b3i <= '0;
            align_b1q <= '0;
            align_b2q <= '0;
            di <= '0;
            dq <= '0;
            count <= '0;
            valid <= 1'b0;
        end else begin
            rise_b1i <= stage_bits(h1i, l1i);
            rise_b3i <= stage_bits(h3i, l3i);
            rise_b2q <= stage_bits(h2q, l2q);
            rise_b4q <= flash_bits(f0q, f1q, f2q);

            held_b2i <= fall_b2i;
            held_b4i <= fall_b4i;
            held_b1q <= fall_b1q;
            held_b3q <= fall_b3q;

            align_b1i <= rise_b1i;
            align_b1i_late <= align_b1i;
            align_b2i <= held_b2i;
            align_b3i <= rise_b3i;
            align_b1q <= held_b1q;
            align_b2q <= rise_b2q;

            di <= code(align_b1i_late, align_b2i, align_b3i, held_b4i);
            dq <= code(align_b1q, align_b2q, held_b3q, rise_b4q);

            if (count != COUNT_BITS'(WAKE_CLOCKS)) count <= count + 1'b1;
            valid <= (count >= COUNT_BITS'(WAKE_CLOCKS - 1));
        end

endmodule
