// Production trim on the model: the tester's code search at one corner, with the coils at -10 %, 0 and +10 %.
module trim_tb;

  localparam real F0 = 900e6;
  localparam real Q_COIL = 40.0;
  localparam real P_TRIM = -17.0;   // dBm
  localparam real R_TRIM = 100e3;
  localparam real S11_MAX = -10.0;  // dB, after trim
  localparam int  PAD_STEPS = 200;

  real pin_dbm, freq_hz, r_load, i_load, v_hold, l_coil, q_coil, c_pad;
  logic [4:0] code;
  logic tester;
  real vout, iout, eff_pct, s11_db, v_leg, p_in;

  lobrect_model dut (.*);

  real l_nominal;
  real levels [0:31];
  real reflections [0:31];
  int  chosen;

  // SEARCH
  // every code from 0 to 31 on 100 kOhm with the tester on the code pins; the highest output wins
  task automatic search(input real scale, input real pad);
    int k;
    l_coil = scale * l_nominal;
    c_pad = pad;
    chosen = 0;
    for (k = 0; k < 32; k++) begin
      code = k[4:0];
      #1;
      levels[k] = vout;
      reflections[k] = s11_db;
      if (vout > levels[chosen]) chosen = k;
    end
  endtask

  function automatic string outcome(int best);
    return (best == 0 || best == 31) ? "end of range" : "none";
  endfunction

  initial begin : procedure
    string corner, label;
    real scales [0:2];
    real step, below, above;
    int k, fd, failed;

    if (!$value$plusargs("lcoil=%f", l_nominal)) $fatal(1, "no +lcoil");
    if (!$value$plusargs("corner=%s", corner)) corner = "unnamed";
    scales[0] = 0.9;
    scales[1] = 1.0;
    scales[2] = 1.1;
    pin_dbm = P_TRIM;
    freq_hz = F0;
    q_coil = Q_COIL;
    r_load = R_TRIM;
    i_load = 0.0;
    v_hold = 0.0;
    tester = 1'b1;
    wait (dut.loaded);

    // CODES AT THE THREE COIL VALUES
    fd = $fopen("trim.csv", "w");
    $fdisplay(fd, "corner,coil_scale,code,vout_v,vout_below_v,vout_above_v,s11_db,miss");
    for (k = 0; k < 3; k++) begin
      search(scales[k], 0.0);
      below = chosen > 0 ? levels[chosen - 1] : -1.0;
      above = chosen < 31 ? levels[chosen + 1] : -1.0;
      label = $sformatf("%+0d", $rtoi(100.0 * scales[k] - 100.0 + (scales[k] < 1.0 ? -0.5 : 0.5)));
      $display("trim %s coils %s %%: code %0d, %.4f V (below %.4f V, above %.4f V), S11 %.2f dB, miss: %s",
               corner, label, chosen, levels[chosen], below, above, reflections[chosen],
               outcome(chosen));
      $fdisplay(fd, "%s,%.2f,%0d,%.5f,%.5f,%.5f,%.3f,%s", corner, scales[k], chosen,
                levels[chosen], below, above, reflections[chosen], outcome(chosen));
    end
    $fclose(fd);

    // PAD BUDGET
    // added capacitance on each RF pin, in steps, until S11 at the chosen code passes its limit;
    // the search may reach code 0 before that, which the sweep records as a miss
    if ($value$plusargs("pad_step=%f", step)) begin
      fd = $fopen("pad.csv", "w");
      $fdisplay(fd, "corner,pad_ff,code,vout_v,s11_db,miss");
      failed = 0;
      for (k = 0; k < PAD_STEPS && !failed; k++) begin
        search(1.0, k * step);
        $fdisplay(fd, "%s,%.3f,%0d,%.5f,%.3f,%s", corner, 1e15 * k * step, chosen, levels[chosen],
                  reflections[chosen], outcome(chosen));
        if (reflections[chosen] > S11_MAX) failed = 1;
      end
      $fclose(fd);
      if (!failed) $fatal(1, "pad sweep ended with S11 still within its limit");
      $display("pad %s: swept to %.2f fF per RF pin", corner, 1e15 * (k - 1) * step);
    end
    $finish;
  end

endmodule
