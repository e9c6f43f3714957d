// Real-number model of the lobrect harvester, from available power, frequency, code and load to its output.
module lobrect_model (
  input  real        pin_dbm,     // available power of the 50 Ohm source
  input  real        freq_hz,
  input  logic [4:0] code,
  input  logic       tester,      // code pins at 0.8 V through 10 kOhm, else at vout through 100 kOhm
  input  real        r_load,      // Ohm, 0 for none
  input  real        i_load,      // A, drawn beside r_load
  input  real        v_hold,      // V, holds the output when above 0
  input  real        l_coil,      // H, each leg
  input  real        q_coil,      // at 900 MHz
  input  real        c_pad,       // F, each RF pin to ground
  output real        vout,
  output real        iout,        // A into the load, or into the holding source
  output real        eff_pct,     // DC output power over available power
  output real        s11_db,
  output real        v_leg,       // V, peak of rfp - rfn at the fundamental
  output real        p_in         // W, taken by the rectifier side
);

  localparam real PI = 3.14159265358979;
  localparam real RS = 50.0;
  localparam real TURNS = 4.0;
  localparam real BALUN_DB = 0.5;
  localparam real F_CHAR = 900e6;   // coil Q and the tables are taken here
  localparam real VOUT_MAX = 2.6;
  localparam real SWING_MAX = 6.0;  // V, far beyond the legs' breakdown
  localparam real TOLERANCE = 1e-6; // V, both bisections
  localparam int  SIZE = 8192;
  localparam int  SOLVE_STEPS = 40;

  // TABLES
  // one flat store; each table is a run of (x, y...) series, found by offset
  real data [0:SIZE-1];
  int  rect_levels, rect_points, bank_points, limit_points;
  int  rect_base, bank_base, limit_base;
  real rect_vout [0:15];
  real fixed_c;                     // F, the macro's own shunt capacitance at the trim condition over the tables'
  bit  loaded = 0;

  initial begin : load
    string folder;
    int fd, r, k, j, q, fill;
    real a, g, c, i, v;

    if (!$value$plusargs("tables=%s", folder)) folder = ".";
    fill = 0;

    fd = $fopen({folder, "/rectifier.txt"}, "r");
    if (fd == 0) $fatal(1, "no rectifier table in %s", folder);
    r = $fscanf(fd, "%d %d", rect_levels, rect_points);
    rect_base = fill;
    for (k = 0; k < rect_levels; k++) begin
      r = $fscanf(fd, "%f", rect_vout[k]);
      for (j = 0; j < rect_points; j++) begin
        r = $fscanf(fd, "%f %f %f %f", a, g, c, i);
        if (r != 4) $fatal(1, "rectifier table ends early");
        data[rect_at(k, 0) + j] = a;
        data[rect_at(k, 1) + j] = g;
        data[rect_at(k, 2) + j] = c;
        data[rect_at(k, 3) + j] = i;
      end
    end
    $fclose(fd);
    fill = rect_base + 4 * rect_levels * rect_points;

    fd = $fopen({folder, "/bank.txt"}, "r");
    if (fd == 0) $fatal(1, "no bank table in %s", folder);
    r = $fscanf(fd, "%d", bank_points);
    bank_base = fill;
    for (k = 0; k < 64; k++)
      for (j = 0; j < bank_points; j++) begin
        r = $fscanf(fd, "%f %f %f", a, g, c);
        if (r != 3) $fatal(1, "bank table ends early");
        data[bank_at(k, 0) + j] = a;
        data[bank_at(k, 1) + j] = g;
        data[bank_at(k, 2) + j] = c;
      end
    $fclose(fd);
    fill = bank_base + 3 * 64 * bank_points;

    fd = $fopen({folder, "/limiter.txt"}, "r");
    if (fd == 0) $fatal(1, "no limiter table in %s", folder);
    r = $fscanf(fd, "%d", limit_points);
    limit_base = fill;
    for (j = 0; j < limit_points; j++) begin
      r = $fscanf(fd, "%f %f", v, i);
      if (r != 2) $fatal(1, "limiter table ends early");
      data[limit_base + j] = v;
      data[limit_base + limit_points + j] = i;
    end
    $fclose(fd);
    fill = limit_base + 2 * limit_points;
    if (fill > SIZE) $fatal(1, "tables overflow the store");

    fd = $fopen({folder, "/fixed.txt"}, "r");
    if (fd == 0) $fatal(1, "no fixed capacitance in %s", folder);
    r = $fscanf(fd, "%f", fixed_c);
    if (r != 1) $fatal(1, "fixed capacitance unreadable");
    $fclose(fd);
    loaded = 1;
  end

  function automatic int rect_at(int level, int series);
    return rect_base + (4 * level + series) * rect_points;
  endfunction

  // bank codes: 0 to 31 under the tester, 32 to 63 under the fuses, each against the swing
  function automatic int bank_at(int entry, int series);
    return bank_base + (3 * entry + series) * bank_points;
  endfunction

  // INTERPOLATION
  // monotone cubic (Fritsch and Butland slopes), straight beyond the ends
  function automatic real secant(int xo, int yo, int k);
    return (data[yo + k + 1] - data[yo + k]) / (data[xo + k + 1] - data[xo + k]);
  endfunction

  function automatic real slope(int xo, int yo, int n, int k);
    real h0, h1, d0, d1;
    if (k == 0) return secant(xo, yo, 0);
    if (k == n - 1) return secant(xo, yo, n - 2);
    h0 = data[xo + k] - data[xo + k - 1];
    h1 = data[xo + k + 1] - data[xo + k];
    d0 = secant(xo, yo, k - 1);
    d1 = secant(xo, yo, k);
    if (d0 * d1 <= 0.0) return 0.0;
    return 3.0 * (h0 + h1) / ((2.0 * h1 + h0) / d0 + (h1 + 2.0 * h0) / d1);
  endfunction

  function automatic real curve(int xo, int yo, int n, real x);
    int k;
    real h, t, y0, y1;
    if (x <= data[xo]) return data[yo] + secant(xo, yo, 0) * (x - data[xo]);
    if (x >= data[xo + n - 1])
      return data[yo + n - 1] + secant(xo, yo, n - 2) * (x - data[xo + n - 1]);
    k = 0;
    while (k < n - 2 && x > data[xo + k + 1]) k++;
    h = data[xo + k + 1] - data[xo + k];
    t = (x - data[xo + k]) / h;
    y0 = data[yo + k];
    y1 = data[yo + k + 1];
    return (2*t*t*t - 3*t*t + 1) * y0 + (t*t*t - 2*t*t + t) * h * slope(xo, yo, n, k)
         + (-2*t*t*t + 3*t*t) * y1 + (t*t*t - t*t) * h * slope(xo, yo, n, k + 1);
  endfunction

  // RECTIFIER SIDE
  // rectifier, wells, leg wires and the bank at code 0, against the leg swing and vout; each
  // level is read at the same swing over vout, since the conduction threshold moves with vout
  function automatic real rectifier(int series, real amplitude, real level);
    int k;
    real t, low, high;
    k = 0;
    while (k < rect_levels - 2 && level > rect_vout[k + 1]) k++;
    t = (level - rect_vout[k]) / (rect_vout[k + 1] - rect_vout[k]);
    if (t < 0.0) t = 0.0;
    if (t > 1.0) t = 1.0;
    low = curve(rect_at(k, 0), rect_at(k, series), rect_points,
                amplitude * rect_vout[k] / level);
    high = curve(rect_at(k + 1, 0), rect_at(k + 1, series), rect_points,
                 amplitude * rect_vout[k + 1] / level);
    return (1.0 - t) * low + t * high;
  endfunction

  // BANK
  // the code's step in admittance over code 0, which the rectifier side already holds
  function automatic real bank_total(int series, real amplitude, logic [4:0] bits,
                                     logic from_tester);
    int entry;
    entry = (from_tester ? 0 : 32) + bits;
    return curve(bank_at(entry, 0), bank_at(entry, series), bank_points, amplitude);
  endfunction

  function automatic real bank(int series, real amplitude, logic [4:0] bits, logic from_tester);
    return bank_total(series, amplitude, bits, from_tester)
         - bank_total(series, amplitude, 5'd0, from_tester);
  endfunction

  function automatic real limiter(real level);
    return curve(limit_base, limit_base + limit_points, limit_points, level);
  endfunction

  // MATCH
  // source behind the 1:4 balun: open-circuit peak voc and 800 Ohm, then two coils in series,
  // then the shunt admittance of rectifier side, bank steps and pads at the legs
  real pav, voc, r_sec, r_series, x_series, omega;

  function automatic real load_g(real amplitude, real level);
    return rectifier(1, amplitude, level) + bank(1, amplitude, code, tester);
  endfunction

  function automatic real load_b(real amplitude, real level);
    return omega * (rectifier(2, amplitude, level) + bank(2, amplitude, code, tester) + fixed_c
                    + c_pad / 2.0);
  endfunction

  // |1 + Z Y| with Z the source and coils, Y the shunt
  function automatic real divider(real amplitude, real level);
    real g, b, re, im;
    g = load_g(amplitude, level);
    b = load_b(amplitude, level);
    re = 1.0 + r_series * g - x_series * b;
    im = r_series * b + x_series * g;
    return $sqrt(re * re + im * im);
  endfunction

  // leg swing at a given vout, by bisection on amplitude * |1 + Z Y| = voc; the tuned network
  // steps the swing up, so it may lie far above voc
  function automatic real swing(real level);
    real low, high, middle;
    int k;
    low = 0.0;
    high = SWING_MAX;
    for (k = 0; k < SOLVE_STEPS && high - low > TOLERANCE; k++) begin
      middle = 0.5 * (low + high);
      if (middle * divider(middle, level) > voc) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real delivered(real level);
    return rectifier(3, swing(level), level) - limiter(level);
  endfunction

  // OPERATING POINT
  always @(loaded, pin_dbm, freq_hz, code, tester, r_load, i_load, v_hold, l_coil, q_coil, c_pad)
  begin : operating_point
    real low, high, middle, excess, amplitude, g, b, z_re, z_im, mag2, gamma_re, gamma_im;
    real load_re, load_im;
    int k;
    if (loaded) begin
      pav = 1e-3 * 10.0 ** (pin_dbm / 10.0);
      voc = TURNS * 10.0 ** (-BALUN_DB / 20.0) * $sqrt(8.0 * RS * pav);
      r_sec = TURNS * TURNS * RS;
      omega = 2.0 * PI * freq_hz;
      r_series = r_sec + 2.0 * (2.0 * PI * F_CHAR * l_coil / q_coil);
      x_series = 2.0 * omega * l_coil;

      if (v_hold > 0.0) begin
        vout = v_hold;
        iout = delivered(vout) - i_load;
      end else begin
        // output where the rectifier's current meets the load's
        low = 0.0;
        high = VOUT_MAX;
        for (k = 0; k < SOLVE_STEPS && high - low > TOLERANCE; k++) begin
          middle = 0.5 * (low + high);
          excess = delivered(middle) - i_load - (r_load > 0.0 ? middle / r_load : 0.0);
          if (excess > 0.0) low = middle;
          else high = middle;
        end
        vout = 0.5 * (low + high);
        iout = i_load + (r_load > 0.0 ? vout / r_load : 0.0);
      end
      eff_pct = 100.0 * vout * iout / pav;

      amplitude = swing(vout);
      v_leg = amplitude;
      g = load_g(amplitude, vout);
      b = load_b(amplitude, vout);
      p_in = 0.5 * amplitude * amplitude * g;

      // S11 at the source through the balun: the pad's loss counts twice
      mag2 = g * g + b * b;
      load_re = g / mag2;
      load_im = -b / mag2;
      z_re = load_re + 2.0 * (2.0 * PI * F_CHAR * l_coil / q_coil);
      z_im = load_im + 2.0 * omega * l_coil;
      mag2 = (z_re + r_sec) * (z_re + r_sec) + z_im * z_im;
      gamma_re = ((z_re - r_sec) * (z_re + r_sec) + z_im * z_im) / mag2;
      gamma_im = (z_im * (z_re + r_sec) - (z_re - r_sec) * z_im) / mag2;
      s11_db = 10.0 * $log10(gamma_re * gamma_re + gamma_im * gamma_im) - 2.0 * BALUN_DB;
    end
  end

endmodule
