// ------------------------------------------------------------------------
// hnor4_1.v   functional model, hardened four-input NOR
// ------------------------------------------------------------------------

module hnor4_1 (Y, A, B, C, D);
    output Y;
    input  A, B, C, D;

    assign Y = ~(A | B | C | D);
endmodule
