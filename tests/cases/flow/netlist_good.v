module corvid_logic (clk);
 input clk;
 sg13g2_dfrbpq_1 \capture[0].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[0] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[1] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[2] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[3] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[4] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[5] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[6] ),
    .CLK(\capture[0].strobe ));
 sg13g2_sdfbbp_1 \capture[0].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].held[7] ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[0].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[0].hit ),
    .CLK(\capture[0].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[0] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[1] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[2] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[3] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[4] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[5] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[6] ),
    .CLK(\capture[1].strobe ));
 sg13g2_sdfbbp_1 \capture[1].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].held[7] ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[1].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[1].hit ),
    .CLK(\capture[1].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[0] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[1] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[2] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[3] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[4] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[5] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[6] ),
    .CLK(\capture[2].strobe ));
 sg13g2_sdfbbp_1 \capture[2].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].held[7] ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[2].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[2].hit ),
    .CLK(\capture[2].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[0] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[1] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[2] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[3] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[4] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[5] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[6] ),
    .CLK(\capture[3].strobe ));
 sg13g2_sdfbbp_1 \capture[3].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].held[7] ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[3].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[3].hit ),
    .CLK(\capture[3].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[0] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[1] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[2] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[3] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[4] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[5] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[6] ),
    .CLK(\capture[4].strobe ));
 sg13g2_sdfbbp_1 \capture[4].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].held[7] ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[4].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[4].hit ),
    .CLK(\capture[4].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[0] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[1] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[2] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[3] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[4] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[5] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[6] ),
    .CLK(\capture[5].strobe ));
 sg13g2_sdfbbp_1 \capture[5].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].held[7] ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[5].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[5].hit ),
    .CLK(\capture[5].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[0] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[1] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[2] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[3] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[4] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[5] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[6] ),
    .CLK(\capture[6].strobe ));
 sg13g2_sdfbbp_1 \capture[6].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].held[7] ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[6].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[6].hit ),
    .CLK(\capture[6].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[0] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[1] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[2] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[3] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[4] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[5] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[6] ),
    .CLK(\capture[7].strobe ));
 sg13g2_sdfbbp_1 \capture[7].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].held[7] ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[7].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[7].hit ),
    .CLK(\capture[7].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[0] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[1] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[2] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[3] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[4] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[5] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[6] ),
    .CLK(\capture[8].strobe ));
 sg13g2_sdfbbp_1 \capture[8].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].held[7] ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[8].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[8].hit ),
    .CLK(\capture[8].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[0] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[1] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[2] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[3] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[4] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[5] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[6] ),
    .CLK(\capture[9].strobe ));
 sg13g2_sdfbbp_1 \capture[9].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].held[7] ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[9].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[9].hit ),
    .CLK(\capture[9].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[0] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[1] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[2] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[3] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[4] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[5] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[6] ),
    .CLK(\capture[10].strobe ));
 sg13g2_sdfbbp_1 \capture[10].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].held[7] ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[10].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[10].hit ),
    .CLK(\capture[10].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[0] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[1] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[2] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[3] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[4] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[5] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[6] ),
    .CLK(\capture[11].strobe ));
 sg13g2_sdfbbp_1 \capture[11].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].held[7] ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[11].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[11].hit ),
    .CLK(\capture[11].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[0] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[1] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[2] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[3] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[4] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[5] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[6] ),
    .CLK(\capture[12].strobe ));
 sg13g2_sdfbbp_1 \capture[12].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].held[7] ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[12].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[12].hit ),
    .CLK(\capture[12].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[0] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[1] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[2] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[3] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[4] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[5] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[6] ),
    .CLK(\capture[13].strobe ));
 sg13g2_sdfbbp_1 \capture[13].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].held[7] ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[13].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[13].hit ),
    .CLK(\capture[13].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[0] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[1] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[2] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[3] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[4] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[5] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[6] ),
    .CLK(\capture[14].strobe ));
 sg13g2_sdfbbp_1 \capture[14].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].held[7] ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[14].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[14].hit ),
    .CLK(\capture[14].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[0]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[0] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[1]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[1] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[2]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[2] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[3]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[3] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[4]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[4] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[5]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[5] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].held[6]$_DFFE_PP0N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[6] ),
    .CLK(\capture[15].strobe ));
 sg13g2_sdfbbp_1 \capture[15].held[7]$_DFFE_PP1N_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].held[7] ),
    .CLK(\capture[15].strobe ));
 sg13g2_dfrbpq_1 \capture[15].hit$_DFF_PP0_  (.RESET_B(_10_),
    .D(_11_),
    .Q(\capture[15].hit ),
    .CLK(\capture[15].strobe ));
 sg13g2_tiehi \capture[3].hit$_DFF_PP0__10  (.L_HI(net9));
 sg13g2_dfrbpq_1 \gray[0]$_DFF_PN0_  (.RESET_B(rst_n), .D(_12_), .Q(\gray[0] ), .CLK(clk));
endmodule
