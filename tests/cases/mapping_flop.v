// A flip-flop, which no written library provides
module mapping_flop (
    input  wire clk,
    input  wire d,
    output reg  q
);

    always @(posedge clk)
        q <= d;

endmodule
