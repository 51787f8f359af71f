// ------------------------------------------------------------------------
// hdffor.v   functional model, hardened trailing-edge flop, clock on D + Q
// ------------------------------------------------------------------------

module hdffor (Q, CLK, D);
    output Q;
    input  CLK, D;
    reg    Q;

    always @(negedge CLK)
        if (D | Q)
            Q <= D;
endmodule
