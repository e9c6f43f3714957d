// Model on linear tables, for a known answer of the match equations.
module model_check_tb;
  real pin_dbm, freq_hz, r_load, i_load, v_hold, l_coil, q_coil, c_pad;
  logic [4:0] code;
  logic tester;
  real vout, iout, eff_pct, s11_db, v_leg, p_in;

  lobrect_model dut (.*);

  initial begin
    pin_dbm = -15.0;
    freq_hz = 900e6;
    l_coil = 0.5e-6;
    q_coil = 40.0;
    c_pad = 2e-15;
    code = 5'd3;
    tester = 1'b1;
    r_load = 0.0;
    i_load = 0.0;
    v_hold = 1.0;
    wait (dut.loaded);
    #1;
    $display("held v_leg = %.9g", v_leg);
    $display("held s11_db = %.9g", s11_db);
    $display("held p_in = %.9g", p_in);
    $display("held iout = %.9g", iout);
    $display("held eff_pct = %.9g", eff_pct);
    v_hold = 0.0;
    r_load = 50e3;
    #1;
    $display("loaded vout = %.9g", vout);
    $finish;
  end
endmodule
