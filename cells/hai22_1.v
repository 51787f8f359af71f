// ------------------------------------------------------------------------
// hai22_1.v   functional model, hardened AND-OR-invert
// ------------------------------------------------------------------------

module hai22_1 (Y, A1, A2, B1, B2);
    output Y;
    input  A1, A2, B1, B2;

    assign Y = ~((A1 & A2) | (B1 & B2));
endmodule
