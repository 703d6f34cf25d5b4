// ----------------------------------------------------------------------------
// complement_path.v    dbuf_1 driving and2_1 on both rails
// ----------------------------------------------------------------------------

module complement_path (
    input  a,
    input  a_n,
    input  b,
    input  b_n,
    output y,
    output y_n
);

    wire rail;
    wire rail_n;

    uxel5v__dbuf_1 u1 (.A(a), .A_N(a_n), .Y(rail), .Y_N(rail_n));
    uxel5v__and2_1 u2 (.A(rail), .A_N(rail_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));

endmodule
