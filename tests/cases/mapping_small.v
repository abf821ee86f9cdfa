// Small combinational design that uses every written cell kind
module mapping_small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y_nand3,
    output wire y_and3,
    output wire y_not,
    output wire y_nor3,
    output wire y_two_level,
    output wire y_xor,
    output wire y_mux,
    output wire y_aoi,
    output wire y_buf
);

    assign y_nand3 = ~(a & b & c);
    assign y_and3  = a & b & c;
    assign y_not   = ~d;
    assign y_nor3  = ~(a | b | d);

    // two NAND levels
    wire upper = ~(a & b & d);
    wire lower = ~(b & c & d);
    assign y_two_level = ~(upper & lower & a);

    assign y_xor = a ^ c;
    assign y_mux = d ? b : c;
    assign y_aoi = ~((b & c) | a);

    // a plain connection, which insbuf turns into a buffer cell
    assign y_buf = c;

endmodule
