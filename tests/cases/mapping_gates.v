// Reference gates that cellmatch pairs with library cells by truth table
module mapping_inv (
    input  wire A,
    output wire Y
);
    assign Y = ~A;
endmodule

module mapping_nand3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);
    assign Y = ~(A & B & C);
endmodule

module mapping_buf (
    input  wire A,
    output wire Y
);
    assign Y = A;
endmodule

module mapping_a21oi (
    input  wire A1,
    input  wire A2,
    input  wire B1,
    output wire Y
);
    assign Y = ~((A1 & A2) | B1);
endmodule

module mapping_xor2 (
    input  wire A,
    input  wire B,
    output wire Y
);
    assign Y = A ^ B;
endmodule

module mapping_mux2 (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire Y
);
    assign Y = S ? A1 : A0;
endmodule
