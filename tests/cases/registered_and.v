// ----------------------------------------------------------------------------
// registered_and.v    Registered two-input AND of uxel5v cells
// ----------------------------------------------------------------------------

module registered_and (
    input  A,
    input  B,
    input  CLK,
    output Y
);

    wire a_in, a_in_n, b_in, b_in_n, both, both_n, held, held_n;

    uxel5v__s2d_1  u_in_a (.A(A), .Y(a_in), .Y_N(a_in_n));
    uxel5v__s2d_1  u_in_b (.A(B), .Y(b_in), .Y_N(b_in_n));
    uxel5v__and2_1 u_and  (.A(a_in), .A_N(a_in_n), .B(b_in), .B_N(b_in_n), .Y(both), .Y_N(both_n));
    uxel5v__dff_1  u_reg  (.D(both), .D_N(both_n), .CLK(CLK), .Q(held), .Q_N(held_n));
    uxel5v__d2s_1  u_out  (.A(held), .A_N(held_n), .Y(Y));

endmodule
