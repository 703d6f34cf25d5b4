// ----------------------------------------------------------------------------
// commutation.v    Registered six-step commutation decoder of uxel5v cells
// ----------------------------------------------------------------------------

module commutation (
    input  H1,
    input  H2,
    input  H3,
    input  DIR,
    input  EN,
    input  CLK,
    output AH,
    output AL,
    output BH,
    output BL,
    output CH,
    output CL
);

    wire hall1_in, hall1_in_n, hall2_in, hall2_in_n, hall3_in, hall3_in_n,
         rev_in, rev_in_n, enable_in, enable_in_n,
         hall1, hall1_n, hall2, hall2_n, hall3, hall3_n,
         rev, rev_n, enable, enable_n, enable_buf, enable_buf_n,
         one, zero, ed, ed_n, edn, edn_n,
         pa, pa_n, na, na_n, pb, pb_n,
         nb, nb_n, pc, pc_n, nc, nc_n,
         tah, tah_n, sel_ah, sel_ah_n, tal, tal_n,
         sel_al, sel_al_n, tbh, tbh_n, sel_bh, sel_bh_n,
         tbl, tbl_n, sel_bl, sel_bl_n, tch, tch_n,
         sel_ch, sel_ch_n, tcl, tcl_n, sel_cl, sel_cl_n,
         reg_ah, reg_ah_n, reg_al, reg_al_n, reg_bh, reg_bh_n,
         reg_bl, reg_bl_n, reg_ch, reg_ch_n, reg_cl, reg_cl_n,
         gate_ah, gate_ah_n, gate_al, gate_al_n, gate_bh, gate_bh_n,
         gate_bl, gate_bl_n, gate_ch, gate_ch_n, gate_cl, gate_cl_n;

    // input converters
    uxel5v__s2d_1 u_in_h1  (.A(H1),  .Y(hall1_in),  .Y_N(hall1_in_n));
    uxel5v__s2d_1 u_in_h2  (.A(H2),  .Y(hall2_in),  .Y_N(hall2_in_n));
    uxel5v__s2d_1 u_in_h3  (.A(H3),  .Y(hall3_in),  .Y_N(hall3_in_n));
    uxel5v__s2d_1 u_in_dir (.A(DIR), .Y(rev_in),    .Y_N(rev_in_n));
    uxel5v__s2d_1 u_in_en  (.A(EN),  .Y(enable_in), .Y_N(enable_in_n));

    // input registers
    // H1 to H3, DIR and EN are asynchronous to CLK. Registering them gives the
    // decoder one legal state for a whole period, so the output registers never
    // capture a decoder that is half way through a change.
    uxel5v__dff_1 u_reg_h1 (.D(hall1_in), .D_N(hall1_in_n), .CLK(CLK), .Q(hall1), .Q_N(hall1_n));
    uxel5v__dff_1 u_reg_h2 (.D(hall2_in), .D_N(hall2_in_n), .CLK(CLK), .Q(hall2), .Q_N(hall2_n));
    uxel5v__dff_1 u_reg_h3 (.D(hall3_in), .D_N(hall3_in_n), .CLK(CLK), .Q(hall3), .Q_N(hall3_n));
    uxel5v__dff_1 u_reg_dir (.D(rev_in), .D_N(rev_in_n), .CLK(CLK), .Q(rev), .Q_N(rev_n));
    uxel5v__dff_1 u_reg_en (.D(enable_in), .D_N(enable_in_n), .CLK(CLK), .Q(enable), .Q_N(enable_n));

    // enable buffer and constant
    uxel5v__dbuf_1 u_en_buf (.A(enable), .A_N(enable_n), .Y(enable_buf), .Y_N(enable_buf_n));
    uxel5v__tie_1  u_tie    (.Y(one), .Y_N(zero));

    // hall decode
    // pa, pb and pc pick the high side of phases A, B and C for DIR = 0, and
    // na, nb and nc their low side. DIR = 1 exchanges the two sets.
    uxel5v__and2_1 u_pa (.A(hall1), .A_N(hall1_n), .B(hall2_n), .B_N(hall2), .Y(pa), .Y_N(pa_n));
    uxel5v__and2_1 u_pb (.A(hall2), .A_N(hall2_n), .B(hall3_n), .B_N(hall3), .Y(pb), .Y_N(pb_n));
    uxel5v__and2_1 u_pc (.A(hall3), .A_N(hall3_n), .B(hall1_n), .B_N(hall1), .Y(pc), .Y_N(pc_n));
    uxel5v__and2_1 u_na (.A(hall2), .A_N(hall2_n), .B(hall1_n), .B_N(hall1), .Y(na), .Y_N(na_n));
    uxel5v__and2_1 u_nb (.A(hall3), .A_N(hall3_n), .B(hall2_n), .B_N(hall2), .Y(nb), .Y_N(nb_n));
    uxel5v__and2_1 u_nc (.A(hall1), .A_N(hall1_n), .B(hall3_n), .B_N(hall3), .Y(nc), .Y_N(nc_n));

    // direction and enable
    // The tie holds B1 of u_ed low, so that ao21 serves as a two-input AND.
    uxel5v__ao21_1 u_ed  (.A1(enable_buf), .A1_N(enable_buf_n), .A2(rev), .A2_N(rev_n),
                          .B1(zero), .B1_N(one), .Y(ed), .Y_N(ed_n));
    uxel5v__and2_1 u_edn (.A(enable_buf), .A_N(enable_buf_n), .B(rev_n), .B_N(rev), .Y(edn), .Y_N(edn_n));

    // phase select
    uxel5v__and2_1 u_tah (.A(edn), .A_N(edn_n), .B(pa), .B_N(pa_n), .Y(tah), .Y_N(tah_n));
    uxel5v__ao21_1 u_ah (.A1(ed), .A1_N(ed_n), .A2(na), .A2_N(na_n),
                         .B1(tah), .B1_N(tah_n), .Y(sel_ah), .Y_N(sel_ah_n));
    uxel5v__and2_1 u_tal (.A(edn), .A_N(edn_n), .B(na), .B_N(na_n), .Y(tal), .Y_N(tal_n));
    uxel5v__ao21_1 u_al (.A1(ed), .A1_N(ed_n), .A2(pa), .A2_N(pa_n),
                         .B1(tal), .B1_N(tal_n), .Y(sel_al), .Y_N(sel_al_n));
    uxel5v__and2_1 u_tbh (.A(edn), .A_N(edn_n), .B(pb), .B_N(pb_n), .Y(tbh), .Y_N(tbh_n));
    uxel5v__ao21_1 u_bh (.A1(ed), .A1_N(ed_n), .A2(nb), .A2_N(nb_n),
                         .B1(tbh), .B1_N(tbh_n), .Y(sel_bh), .Y_N(sel_bh_n));
    uxel5v__and2_1 u_tbl (.A(edn), .A_N(edn_n), .B(nb), .B_N(nb_n), .Y(tbl), .Y_N(tbl_n));
    uxel5v__ao21_1 u_bl (.A1(ed), .A1_N(ed_n), .A2(pb), .A2_N(pb_n),
                         .B1(tbl), .B1_N(tbl_n), .Y(sel_bl), .Y_N(sel_bl_n));
    uxel5v__and2_1 u_tch (.A(edn), .A_N(edn_n), .B(pc), .B_N(pc_n), .Y(tch), .Y_N(tch_n));
    uxel5v__ao21_1 u_ch (.A1(ed), .A1_N(ed_n), .A2(nc), .A2_N(nc_n),
                         .B1(tch), .B1_N(tch_n), .Y(sel_ch), .Y_N(sel_ch_n));
    uxel5v__and2_1 u_tcl (.A(edn), .A_N(edn_n), .B(nc), .B_N(nc_n), .Y(tcl), .Y_N(tcl_n));
    uxel5v__ao21_1 u_cl (.A1(ed), .A1_N(ed_n), .A2(pc), .A2_N(pc_n),
                         .B1(tcl), .B1_N(tcl_n), .Y(sel_cl), .Y_N(sel_cl_n));

    // output registers
    uxel5v__dff_1 u_reg_ah (.D(sel_ah), .D_N(sel_ah_n), .CLK(CLK), .Q(reg_ah), .Q_N(reg_ah_n));
    uxel5v__dff_1 u_reg_al (.D(sel_al), .D_N(sel_al_n), .CLK(CLK), .Q(reg_al), .Q_N(reg_al_n));
    uxel5v__dff_1 u_reg_bh (.D(sel_bh), .D_N(sel_bh_n), .CLK(CLK), .Q(reg_bh), .Q_N(reg_bh_n));
    uxel5v__dff_1 u_reg_bl (.D(sel_bl), .D_N(sel_bl_n), .CLK(CLK), .Q(reg_bl), .Q_N(reg_bl_n));
    uxel5v__dff_1 u_reg_ch (.D(sel_ch), .D_N(sel_ch_n), .CLK(CLK), .Q(reg_ch), .Q_N(reg_ch_n));
    uxel5v__dff_1 u_reg_cl (.D(sel_cl), .D_N(sel_cl_n), .CLK(CLK), .Q(reg_cl), .Q_N(reg_cl_n));

    // enable gates
    // EN is taken ahead of its register, so EN low turns every enable off at
    // once and holds them off while the registers settle after power-up.
    uxel5v__and2_1 u_gate_ah (.A(reg_ah), .A_N(reg_ah_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_ah), .Y_N(gate_ah_n));
    uxel5v__and2_1 u_gate_al (.A(reg_al), .A_N(reg_al_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_al), .Y_N(gate_al_n));
    uxel5v__and2_1 u_gate_bh (.A(reg_bh), .A_N(reg_bh_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_bh), .Y_N(gate_bh_n));
    uxel5v__and2_1 u_gate_bl (.A(reg_bl), .A_N(reg_bl_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_bl), .Y_N(gate_bl_n));
    uxel5v__and2_1 u_gate_ch (.A(reg_ch), .A_N(reg_ch_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_ch), .Y_N(gate_ch_n));
    uxel5v__and2_1 u_gate_cl (.A(reg_cl), .A_N(reg_cl_n), .B(enable_in), .B_N(enable_in_n),
                              .Y(gate_cl), .Y_N(gate_cl_n));

    // output buffers
    uxel5v__d2s_1 u_out_ah (.A(gate_ah), .A_N(gate_ah_n), .Y(AH));
    uxel5v__d2s_1 u_out_al (.A(gate_al), .A_N(gate_al_n), .Y(AL));
    uxel5v__d2s_1 u_out_bh (.A(gate_bh), .A_N(gate_bh_n), .Y(BH));
    uxel5v__d2s_1 u_out_bl (.A(gate_bl), .A_N(gate_bl_n), .Y(BL));
    uxel5v__d2s_1 u_out_ch (.A(gate_ch), .A_N(gate_ch_n), .Y(CH));
    uxel5v__d2s_1 u_out_cl (.A(gate_cl), .A_N(gate_cl_n), .Y(CL));

endmodule
