module first_block (in0, in1, in2, in3, in4, in5, out0, out1, out2, out3, out4, out5, out6, out7);
  input in0, in1, in2, in3, in4, in5;
  output out0, out1, out2, out3, out4, out5, out6, out7;

  // every pair of neighbours, placed in a row of each flip by the script
  wire sc_n_n00, sc_n_n01, sc_n_n03, sc_n_n05, sc_n_n07, sc_n_n25;
  tehvrow_inv_x1 sc_n_00 (.A(in0), .Y(sc_n_n00));
  tehvrow_inv_x1 sc_n_01 (.A(sc_n_n00), .Y(sc_n_n01));
  tehvrow_tap sc_n_02 ();
  tehvrow_inv_x1 sc_n_03 (.A(sc_n_n01), .Y(sc_n_n03));
  tehvrow_fill_x1 sc_n_04 ();
  tehvrow_inv_x1 sc_n_05 (.A(sc_n_n03), .Y(sc_n_n05));
  tehvrow_fill_x2 sc_n_06 ();
  tehvrow_inv_x1 sc_n_07 (.A(sc_n_n05), .Y(sc_n_n07));
  tehvrow_fill_x4 sc_n_08 ();
  tehvrow_tap sc_n_09 ();
  tehvrow_tap sc_n_10 ();
  tehvrow_fill_x1 sc_n_11 ();
  tehvrow_tap sc_n_12 ();
  tehvrow_fill_x2 sc_n_13 ();
  tehvrow_tap sc_n_14 ();
  tehvrow_fill_x4 sc_n_15 ();
  tehvrow_fill_x1 sc_n_16 ();
  tehvrow_fill_x1 sc_n_17 ();
  tehvrow_fill_x2 sc_n_18 ();
  tehvrow_fill_x1 sc_n_19 ();
  tehvrow_fill_x4 sc_n_20 ();
  tehvrow_fill_x2 sc_n_21 ();
  tehvrow_fill_x2 sc_n_22 ();
  tehvrow_fill_x4 sc_n_23 ();
  tehvrow_fill_x4 sc_n_24 ();
  tehvrow_inv_x1 sc_n_25 (.A(sc_n_n07), .Y(sc_n_n25));

  // the tapered buffer fills the second tap gap of the row
  tehvrow_buf_tp bt_n (.A(sc_n_n25), .Y(out0));

  wire sc_s_n00, sc_s_n01, sc_s_n03, sc_s_n05, sc_s_n07, sc_s_n25;
  tehvrow_inv_x1 sc_s_00 (.A(in1), .Y(sc_s_n00));
  tehvrow_inv_x1 sc_s_01 (.A(sc_s_n00), .Y(sc_s_n01));
  tehvrow_tap sc_s_02 ();
  tehvrow_inv_x1 sc_s_03 (.A(sc_s_n01), .Y(sc_s_n03));
  tehvrow_fill_x1 sc_s_04 ();
  tehvrow_inv_x1 sc_s_05 (.A(sc_s_n03), .Y(sc_s_n05));
  tehvrow_fill_x2 sc_s_06 ();
  tehvrow_inv_x1 sc_s_07 (.A(sc_s_n05), .Y(sc_s_n07));
  tehvrow_fill_x4 sc_s_08 ();
  tehvrow_tap sc_s_09 ();
  tehvrow_tap sc_s_10 ();
  tehvrow_fill_x1 sc_s_11 ();
  tehvrow_tap sc_s_12 ();
  tehvrow_fill_x2 sc_s_13 ();
  tehvrow_tap sc_s_14 ();
  tehvrow_fill_x4 sc_s_15 ();
  tehvrow_fill_x1 sc_s_16 ();
  tehvrow_fill_x1 sc_s_17 ();
  tehvrow_fill_x2 sc_s_18 ();
  tehvrow_fill_x1 sc_s_19 ();
  tehvrow_fill_x4 sc_s_20 ();
  tehvrow_fill_x2 sc_s_21 ();
  tehvrow_fill_x2 sc_s_22 ();
  tehvrow_fill_x4 sc_s_23 ();
  tehvrow_fill_x4 sc_s_24 ();
  tehvrow_inv_x1 sc_s_25 (.A(sc_s_n07), .Y(sc_s_n25));

  // the tapered buffer fills the second tap gap of the row
  tehvrow_buf_tp bt_s (.A(sc_s_n25), .Y(out1));

  // the dual-path buffers, two in a row of each flip, each driving the next
  wire bd_n_mid, bd_s_mid;
  tehvrow_buf_dp bd_n0 (.A(in4), .Y(bd_n_mid));
  tehvrow_buf_dp bd_n1 (.A(bd_n_mid), .Y(out6));
  tehvrow_buf_dp bd_s0 (.A(in5), .Y(bd_s_mid));
  tehvrow_buf_dp bd_s1 (.A(bd_s_mid), .Y(out7));

  // inverter chain
  wire ch_n00, ch_n01, ch_n02, ch_n03, ch_n04, ch_n05, ch_n06, ch_n07, ch_n08, ch_n09,
       ch_n10, ch_n11, ch_n12, ch_n13, ch_n14, ch_n15, ch_n16, ch_n17, ch_n18, ch_n19,
       ch_n20, ch_n21, ch_n22, ch_n23, ch_n24, ch_n25, ch_n26, ch_n27, ch_n28, ch_n29,
       ch_n30, ch_n31, ch_n32, ch_n33, ch_n34, ch_n35, ch_n36, ch_n37, ch_n38;
  tehvrow_inv_x1 ch_00 (.A(in2), .Y(ch_n00));
  tehvrow_inv_x1 ch_01 (.A(ch_n00), .Y(ch_n01));
  tehvrow_inv_x1 ch_02 (.A(ch_n01), .Y(ch_n02));
  tehvrow_inv_x1 ch_03 (.A(ch_n02), .Y(ch_n03));
  tehvrow_inv_x1 ch_04 (.A(ch_n03), .Y(ch_n04));
  tehvrow_inv_x1 ch_05 (.A(ch_n04), .Y(ch_n05));
  tehvrow_inv_x1 ch_06 (.A(ch_n05), .Y(ch_n06));
  tehvrow_inv_x1 ch_07 (.A(ch_n06), .Y(ch_n07));
  tehvrow_inv_x1 ch_08 (.A(ch_n07), .Y(ch_n08));
  tehvrow_inv_x1 ch_09 (.A(ch_n08), .Y(ch_n09));
  tehvrow_inv_x1 ch_10 (.A(ch_n09), .Y(ch_n10));
  tehvrow_inv_x1 ch_11 (.A(ch_n10), .Y(ch_n11));
  tehvrow_inv_x1 ch_12 (.A(ch_n11), .Y(ch_n12));
  tehvrow_inv_x1 ch_13 (.A(ch_n12), .Y(ch_n13));
  tehvrow_inv_x1 ch_14 (.A(ch_n13), .Y(ch_n14));
  tehvrow_inv_x1 ch_15 (.A(ch_n14), .Y(ch_n15));
  tehvrow_inv_x1 ch_16 (.A(ch_n15), .Y(ch_n16));
  tehvrow_inv_x1 ch_17 (.A(ch_n16), .Y(ch_n17));
  tehvrow_inv_x1 ch_18 (.A(ch_n17), .Y(ch_n18));
  tehvrow_inv_x1 ch_19 (.A(ch_n18), .Y(ch_n19));
  tehvrow_inv_x1 ch_20 (.A(ch_n19), .Y(ch_n20));
  tehvrow_inv_x1 ch_21 (.A(ch_n20), .Y(ch_n21));
  tehvrow_inv_x1 ch_22 (.A(ch_n21), .Y(ch_n22));
  tehvrow_inv_x1 ch_23 (.A(ch_n22), .Y(ch_n23));
  tehvrow_inv_x1 ch_24 (.A(ch_n23), .Y(ch_n24));
  tehvrow_inv_x1 ch_25 (.A(ch_n24), .Y(ch_n25));
  tehvrow_inv_x1 ch_26 (.A(ch_n25), .Y(ch_n26));
  tehvrow_inv_x1 ch_27 (.A(ch_n26), .Y(ch_n27));
  tehvrow_inv_x1 ch_28 (.A(ch_n27), .Y(ch_n28));
  tehvrow_inv_x1 ch_29 (.A(ch_n28), .Y(ch_n29));
  tehvrow_inv_x1 ch_30 (.A(ch_n29), .Y(ch_n30));
  tehvrow_inv_x1 ch_31 (.A(ch_n30), .Y(ch_n31));
  tehvrow_inv_x1 ch_32 (.A(ch_n31), .Y(ch_n32));
  tehvrow_inv_x1 ch_33 (.A(ch_n32), .Y(ch_n33));
  tehvrow_inv_x1 ch_34 (.A(ch_n33), .Y(ch_n34));
  tehvrow_inv_x1 ch_35 (.A(ch_n34), .Y(ch_n35));
  tehvrow_inv_x1 ch_36 (.A(ch_n35), .Y(ch_n36));
  tehvrow_inv_x1 ch_37 (.A(ch_n36), .Y(ch_n37));
  tehvrow_inv_x1 ch_38 (.A(ch_n37), .Y(ch_n38));
  tehvrow_inv_x1 ch_39 (.A(ch_n38), .Y(out2));

  // fanout of three
  wire tr_root, tr_n0, tr_n1, tr_n2;
  tehvrow_inv_x1 tr_0 (.A(in3), .Y(tr_root));
  tehvrow_inv_x1 tr_1_0 (.A(tr_root), .Y(tr_n0));
  tehvrow_inv_x1 tr_1_1 (.A(tr_root), .Y(tr_n1));
  tehvrow_inv_x1 tr_1_2 (.A(tr_root), .Y(tr_n2));
  tehvrow_inv_x1 tr_2_0 (.A(tr_n0), .Y(out3));
  tehvrow_inv_x1 tr_2_1 (.A(tr_n1), .Y(out4));
  tehvrow_inv_x1 tr_2_2 (.A(tr_n2), .Y(out5));
endmodule
