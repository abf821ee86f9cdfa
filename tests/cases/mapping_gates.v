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
