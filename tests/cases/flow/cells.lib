library (flow_cases) {
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 65.0;
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(SCE'*D)";
      preset : "SET_B'";
    }
  }
  cell (test_dff_1) {
    area : 40.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
