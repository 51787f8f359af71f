// ------------------------------------------------------------------------
// hdffg.v   functional model, hardened gated trailing-edge flop
// ------------------------------------------------------------------------

module hdffg (Q, CLK, D, A);
    output Q;
    input  CLK, D, A;
    reg    Q;

    always @(negedge CLK)
        if (A)
            Q <= D;
endmodule
