// Small combinational design for an inverter and a 3-input NAND
module mapping_small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y_nand3,
    output wire y_and3,
    output wire y_not,
    output wire y_nor3,
    output wire y_two_level
);

    assign y_nand3 = ~(a & b & c);
    assign y_and3  = a & b & c;
    assign y_not   = ~d;
    assign y_nor3  = ~(a | b | d);

    // two NAND levels
    wire upper = ~(a & b & d);
    wire lower = ~(b & c & d);
    assign y_two_level = ~(upper & lower & a);

endmodule
