// Model figures at one corner: efficiency and its range at a held 1.0 V, the trim search and the main operating points.
module model_tb;

  localparam real F0 = 900e6;
  localparam real Q_COIL = 40.0;
  localparam real R_TRIM = 100e3;
  localparam real SWEEP_FIRST = -25.0;
  localparam real SWEEP_LAST = 0.0;
  localparam real SWEEP_STEP = 0.5;
  localparam int  SWEEP_POINTS = 51;

  real pin_dbm, freq_hz, r_load, i_load, v_hold, l_coil, q_coil, c_pad;
  logic [4:0] code;
  logic tester;
  real vout, iout, eff_pct, s11_db, v_leg, p_in;

  lobrect_model dut (.*);

  int  table_code;
  real efficiency [0:SWEEP_POINTS-1];
  real held_current [0:SWEEP_POINTS-1];

  task automatic settle_point(input real power, input logic [4:0] bits, input logic from_tester,
                              input real resistance, input real hold);
    pin_dbm = power;
    code = bits;
    tester = from_tester;
    r_load = resistance;
    v_hold = hold;
    #1;
  endtask

  function automatic string tag(real power);
    int whole;
    whole = $rtoi(power < 0 ? -power + 0.5 : power + 0.5);
    return $sformatf("%s%0d", power < 0 ? "m" : "p", whole);
  endfunction

  initial begin : run
    string powers_file, line;
    int fd, k, best, r;
    real power, peak, peak_dbm, limit, low_edge, high_edge, below, above, swing;
    real trim_v [0:31];
    real trim_s11 [0:31];

    if (!$value$plusargs("code=%d", table_code)) $fatal(1, "no +code");
    if (!$value$plusargs("lcoil=%f", l_coil)) $fatal(1, "no +lcoil");
    freq_hz = F0;
    q_coil = Q_COIL;
    c_pad = 0.0;
    i_load = 0.0;
    wait (dut.loaded);

    // PROBE
    // the tables' own capacitance at the macro's trim point, before the fixed term is known
    if ($value$plusargs("probe_swing=%f", swing)) begin
      if (!$value$plusargs("probe_vout=%f", power)) $fatal(1, "no +probe_vout");
      $display("probe_c = %.9e", dut.rectifier(2, swing, power)
               + dut.bank(2, swing, table_code[4:0], 1'b1));
      $finish;
    end

    // AGREEMENT POWERS
    if ($value$plusargs("powers=%s", powers_file)) begin
      fd = $fopen(powers_file, "r");
      if (fd == 0) $fatal(1, "cannot read %s", powers_file);
      while ($fscanf(fd, "%f", power) == 1) begin
        settle_point(power, table_code[4:0], 1'b0, 0.0, 1.0);
        $display("sweep_eff_pct_%s = %.6g", tag(power), eff_pct);
      end
      $fclose(fd);
      $finish;
    end

    // HELD 1.0 V AND 100 kOHM
    fd = $fopen("curves.csv", "w");
    $fdisplay(fd, "pin_dbm,eff_pct,vout_held_v,vout_100k_v,s11_db");
    for (k = 0; k < SWEEP_POINTS; k++) begin
      power = SWEEP_FIRST + k * SWEEP_STEP;
      settle_point(power, table_code[4:0], 1'b0, 0.0, 1.0);
      efficiency[k] = eff_pct;
      held_current[k] = iout;
      settle_point(power, table_code[4:0], 1'b0, R_TRIM, 0.0);
      $fdisplay(fd, "%.2f,%.5f,%.4f,%.5f,%.4f", power, efficiency[k], 1.0, vout, s11_db);
    end
    $fclose(fd);

    // EFFICIENCY RANGE
    // the span around the peak where efficiency stays above 80 % of it; an edge of the sweep
    // inside that span leaves the figure undecided
    best = 0;
    for (k = 1; k < SWEEP_POINTS; k++) if (efficiency[k] > efficiency[best]) best = k;
    peak = efficiency[best];
    peak_dbm = SWEEP_FIRST + best * SWEEP_STEP;
    limit = 0.8 * peak;
    k = best;
    while (k > 0 && efficiency[k - 1] >= limit) k--;
    if (k == 0) $fatal(1, "efficiency above 80 %% of its peak down to the sweep's start");
    low_edge = SWEEP_FIRST + (k - 1 + (limit - efficiency[k - 1]) / (efficiency[k] - efficiency[k - 1]))
               * SWEEP_STEP;
    k = best;
    while (k < SWEEP_POINTS - 1 && efficiency[k + 1] >= limit) k++;
    if (k == SWEEP_POINTS - 1) $fatal(1, "efficiency above 80 %% of its peak up to the sweep's end");
    high_edge = SWEEP_FIRST + (k + (efficiency[k] - limit) / (efficiency[k] - efficiency[k + 1]))
                * SWEEP_STEP;
    $display("peak_pct = %.6g", peak);
    $display("peak_dbm = %.6g", peak_dbm);
    $display("dr_low_dbm = %.6g", low_edge);
    $display("dr_high_dbm = %.6g", high_edge);
    $display("dr_db = %.6g", high_edge - low_edge);

    // TRIM SEARCH
    // the tester's search at -17 dBm on 100 kOhm with the nominal coils
    fd = $fopen("code.csv", "w");
    $fdisplay(fd, "code,vout_v,s11_db");
    best = 0;
    for (k = 0; k < 32; k++) begin
      settle_point(-17.0, k[4:0], 1'b1, R_TRIM, 0.0);
      trim_v[k] = vout;
      trim_s11[k] = s11_db;
      $fdisplay(fd, "%0d,%.5f,%.4f", k, vout, s11_db);
      if (vout > trim_v[best]) best = k;
    end
    $fclose(fd);
    below = best > 0 ? trim_v[best - 1] : 0.0;
    above = best < 31 ? trim_v[best + 1] : 0.0;
    $display("code = %0d", best);
    $display("code_error = %0d", best > table_code ? best - table_code : table_code - best);
    $display("trim_vout_v = %.6g", trim_v[best]);
    $display("trim_margin_mv = %.6g", 1e3 * (trim_v[best] - (below > above ? below : above)));
    $display("table_code_vout_v = %.6g", trim_v[table_code]);
    $display("s11_17_db = %.6g", trim_s11[table_code]);

    // BANK UNDER THE TRIM SWING
    settle_point(-17.0, table_code[4:0], 1'b1, R_TRIM, 0.0);
    swing = v_leg;
    $display("trim_swing_v = %.6g", swing);
    fd = $fopen("bank_swing.csv", "w");
    $fdisplay(fd, "code,c_ff,q");
    for (k = 0; k < 32; k++)
      $fdisplay(fd, "%0d,%.4f,%.2f", k, 1e15 * dut.bank_total(2, swing, k[4:0], 1'b1),
                2.0 * 3.14159265358979 * F0 * dut.bank_total(2, swing, k[4:0], 1'b1)
                / dut.bank_total(1, swing, k[4:0], 1'b1));
    $fclose(fd);

    // OPERATING POINTS AT THE COMMITTED CODE
    settle_point(-15.0, table_code[4:0], 1'b0, 0.0, 1.0);
    $display("iout_15_ua = %.6g", 1e6 * iout);
    settle_point(-17.0, table_code[4:0], 1'b0, 0.0, 1.0);
    $display("iout_17_ua = %.6g", 1e6 * iout);
    settle_point(-15.0, table_code[4:0], 1'b0, R_TRIM, 0.0);
    $display("vout_15_v = %.6g", vout);
    settle_point(-10.0, table_code[4:0], 1'b0, R_TRIM, 0.0);
    $display("vout_10_v = %.6g", vout);
    $finish;
  end

endmodule
