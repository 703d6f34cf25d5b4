// ----------------------------------------------------------------------------
// open_rail.v    AND gate and spare buffer with unused output rails
// ----------------------------------------------------------------------------

module open_rail (
    input  A,
    input  B,
    output Y
);

    wire a_in, a_in_n, b_in, b_in_n, both_n, one, zero, spare;

    uxel5v__s2d_1  u_in_a  (.A(A), .Y(a_in), .Y_N(a_in_n));
    uxel5v__s2d_1  u_in_b  (.A(B), .Y(b_in), .Y_N(b_in_n));
    uxel5v__and2_1 u_and   (.A(a_in), .A_N(a_in_n), .B(b_in), .B_N(b_in_n), .Y(Y), .Y_N(both_n));

    // spare cell, tied off, one rail left open
    uxel5v__tie_1  u_tie   (.Y(one), .Y_N(zero));
    uxel5v__dbuf_1 u_spare (.A(one), .A_N(zero), .Y(spare), .Y_N());

endmodule
