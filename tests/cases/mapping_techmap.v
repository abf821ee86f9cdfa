// Gates ABC needs but the libraries lack, rebuilt from the reference gates

// The third input is tied high, as a tie cell would hold it.
module mapping_nand2 (
    input  wire A,
    input  wire B,
    output wire Y
);
    mapping_nand3 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule
