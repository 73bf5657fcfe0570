// Quadrature clock real-number model

`timescale 1ns/1ps

module quadclock_model #(parameter string PARAMS = "") (
  input  logic       ref_in,
  input  logic       en,
  input  logic [3:0] band,
  input  real        temp_c,
  output logic       clk_ctl,
  output logic       clk_fbd,
  output logic       vt_lo, vt_mid, vt_hi,
  output logic       lock_smp,
  output real        vtune,
  output real        f_osc_hz,
  output real        phase_err_s
);

  localparam int MAX_PARAMS = 512;
  localparam int MAX_VTUNE_KNOTS = 24;
  localparam int MAX_TEMP_KNOTS = 8;
  localparam int MAX_TEMP_BANDS = 4;
  localparam int MAX_TEMP_VTUNE = 8;
  localparam int MAX_LOAD_VTUNES = 24;
  localparam int MAX_LOAD_TEMPERATURES = 8;
  localparam int MAX_OFFSET_VTUNES = 8;

  // Time is read as $realtime / 1.0e9 throughout, because Verilator 5 folds $realtime * 1e-9 to
  // whole time units.

  // The filter is integrated exactly between breakpoints; the step limit only bounds the
  // trapezoid error of the oscillator phase while vtune moves.
  localparam real MAX_STEP_S = 1.25e-9;

  // Steps are shorter while the pump drives, so the compliance limit holds within a few mV
  localparam real PUMP_STEP_S = 50e-12;

  // The varactor load on vtune moves with vtune and temperature. The filter's modes are rebuilt
  // from the present node voltages whenever the load has moved by this share since the last build.
  localparam real LOAD_TOLERANCE = 1e-3;

  // Parameter table
  string param_name [MAX_PARAMS];
  real   param_value [MAX_PARAMS];
  int    param_count = 0;

  // Fitted values
  real vdd_v, n_div, icp_up_a, icp_dn_a, pump_headroom_v, overlap_s, sample_delay_s;
  real r1_ohm, c1_f, c2_f, r3_ohm, c3_f;
  real th_lo_v, th_mid_v, th_hi_v, off_lo_v, off_mid_v, off_hi_v;
  int  band_first, band_last, vtune_knots, temp_knots, temp_bands, temp_vtunes;
  real vtune_knot [MAX_VTUNE_KNOTS];
  real f_knot [16][MAX_VTUNE_KNOTS];
  real temp_knot [MAX_TEMP_KNOTS];
  int  temp_band [MAX_TEMP_BANDS];
  real temp_vtune [MAX_TEMP_VTUNE];
  real drift [MAX_TEMP_BANDS][MAX_TEMP_KNOTS][MAX_TEMP_VTUNE];
  int  load_vtunes, load_temperatures;
  real load_vtune [MAX_LOAD_VTUNES];
  real load_temperature [MAX_LOAD_TEMPERATURES];
  real load_f [MAX_LOAD_TEMPERATURES][MAX_LOAD_VTUNES];
  int  offset_vtunes;
  real offset_vtune [MAX_OFFSET_VTUNES];
  real offset_s [MAX_OFFSET_VTUNES];

  // Filter modes: x = V z, dz/dt = lambda z + b i
  real lambda [3];
  real mode_v [3][3];
  real mode_w [3][3];
  real mode_b [3];
  real z [3];
  real c3_used = 0.0;

  // Loop state, times in seconds
  real t_now = 0.0;
  real osc_phase = 0.0;
  real fb_target = 0.0;
  logic up = 1'b0, dn = 1'b0;
  real t_up = 0.0, t_dn = 0.0;
  bit  reset_pending = 0;
  real t_reset = 0.0;
  logic [3:0] band_used = 4'd0;
  logic en_used = 1'b0;
  bit  ready = 0;

  // Parameter file

  function automatic int words(string line);
    int count;
    bit in_word;
    count = 0;
    in_word = 0;
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) in_word = 0;
      else if (!in_word) begin
        in_word = 1;
        count++;
      end
    end
    return count;
  endfunction

  function automatic bit is_number(string text);
    int digits;
    digits = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digits++;
      else if (!(text[i] == "." || text[i] == "-" || text[i] == "+" || text[i] == "e" || text[i] == "E"))
        return 0;
    end
    return digits > 0;
  endfunction

  task automatic read_params();
    int fd, line_number, fields;
    string line, name, text;
    if (PARAMS == "")
      $fatal(1, "quadclock_model: no parameter file given (set PARAMS)");
    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "quadclock_model: cannot open parameter file %s", PARAMS);
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      name = "";
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s", name, text);
      if (fields != 2 || words(line) != 2 || !is_number(text))
        $fatal(1, "quadclock_model: %s line %0d does not parse as 'name value': %s",
               PARAMS, line_number, line);
      if (param_count == MAX_PARAMS)
        $fatal(1, "quadclock_model: %s holds more than %0d parameters", PARAMS, MAX_PARAMS);
      param_name[param_count] = name;
      param_value[param_count] = text.atoreal();
      param_count++;
    end
    $fclose(fd);
    if (param_count == 0)
      $fatal(1, "quadclock_model: %s holds no parameters", PARAMS);
  endtask

  function automatic real need(string name);
    for (int i = 0; i < param_count; i++)
      if (param_name[i] == name) return param_value[i];
    $fatal(1, "quadclock_model: %s has no parameter %s", PARAMS, name);
    return 0.0;
  endfunction

  function automatic int need_count(string name, int most);
    real value;
    value = need(name);
    if (value < 1 || value > most || value != $floor(value))
      $fatal(1, "quadclock_model: %s gives %s = %g, expected a count of 1 to %0d",
             PARAMS, name, value, most);
    return int'(value);
  endfunction

  task automatic load_params();
    read_params();
    vdd_v = need("vdd_v");
    n_div = need("divide_ratio");
    icp_up_a = need("pump_up_a");
    icp_dn_a = need("pump_dn_a");
    pump_headroom_v = need("pump_headroom_v");
    overlap_s = need("pfd_overlap_s");
    sample_delay_s = need("lock_sample_delay_s");
    r1_ohm = need("lf_r1_ohm");
    c1_f = need("lf_c1_f");
    c2_f = need("lf_c2_f");
    r3_ohm = need("lf_r3_ohm");
    c3_f = need("lf_c3_f");
    load_vtunes = need_count("varactor_load_vtunes", MAX_LOAD_VTUNES);
    load_temperatures = need_count("varactor_load_temperatures", MAX_LOAD_TEMPERATURES);
    for (int k = 0; k < load_vtunes; k++)
      load_vtune[k] = need($sformatf("varactor_load_vtune_%0d", k));
    for (int i = 0; i < load_temperatures; i++)
      load_temperature[i] = need($sformatf("varactor_load_temperature_%0d", i));
    for (int i = 0; i < load_temperatures; i++)
      for (int k = 0; k < load_vtunes; k++)
        load_f[i][k] = need($sformatf("varactor_load_f_t%0d_v%0d", i, k));
    offset_vtunes = need_count("pfd_offset_vtunes", MAX_OFFSET_VTUNES);
    for (int k = 0; k < offset_vtunes; k++) begin
      offset_vtune[k] = need($sformatf("pfd_offset_vtune_%0d", k));
      offset_s[k] = need($sformatf("pfd_offset_s_%0d", k));
    end
    th_lo_v = need("window_lo_v");
    th_mid_v = need("window_mid_v");
    th_hi_v = need("window_hi_v");
    off_lo_v = need("window_lo_offset_v");
    off_mid_v = need("window_mid_offset_v");
    off_hi_v = need("window_hi_offset_v");

    band_first = int'(need("band_first"));
    band_last = int'(need("band_last"));
    if (band_first < 0 || band_last > 15 || band_first > band_last)
      $fatal(1, "quadclock_model: %s fits bands %0d to %0d, outside 0 to 15", PARAMS, band_first, band_last);
    vtune_knots = need_count("vtune_knots", MAX_VTUNE_KNOTS);
    for (int k = 0; k < vtune_knots; k++)
      vtune_knot[k] = need($sformatf("vtune_knot_%0d", k));
    for (int b = band_first; b <= band_last; b++)
      for (int k = 0; k < vtune_knots; k++)
        f_knot[b][k] = need($sformatf("f_hz_b%0d_k%0d", b, k));

    temp_knots = need_count("temp_knots", MAX_TEMP_KNOTS);
    temp_bands = need_count("temp_bands", MAX_TEMP_BANDS);
    temp_vtunes = need_count("temp_vtunes", MAX_TEMP_VTUNE);
    for (int i = 0; i < temp_knots; i++)
      temp_knot[i] = need($sformatf("temp_knot_%0d", i));
    for (int j = 0; j < temp_bands; j++)
      temp_band[j] = int'(need($sformatf("temp_band_%0d", j)));
    for (int v = 0; v < temp_vtunes; v++)
      temp_vtune[v] = need($sformatf("temp_vtune_%0d", v));
    for (int j = 0; j < temp_bands; j++)
      for (int i = 0; i < temp_knots; i++)
        for (int v = 0; v < temp_vtunes; v++)
          drift[j][i][v] = need($sformatf("drift_b%0d_t%0d_v%0d", j, i, v));
  endtask

  // Check the fit

  task automatic check_params();
    if (n_div < 2 || icp_up_a <= 0 || icp_dn_a <= 0 || overlap_s < 0 || sample_delay_s <= 0)
      $fatal(1, "quadclock_model: divider, pump or detector value out of range in %s", PARAMS);
    if (r1_ohm <= 0 || r3_ohm <= 0 || c1_f <= 0 || c2_f <= 0 || c3_f < 0)
      $fatal(1, "quadclock_model: filter values must be positive in %s", PARAMS);
    for (int k = 1; k < load_vtunes; k++)
      if (load_vtune[k] <= load_vtune[k - 1])
        $fatal(1, "quadclock_model: varactor load vtunes must rise in %s", PARAMS);
    for (int i = 1; i < load_temperatures; i++)
      if (load_temperature[i] <= load_temperature[i - 1])
        $fatal(1, "quadclock_model: varactor load temperatures must rise in %s", PARAMS);
    for (int i = 0; i < load_temperatures; i++)
      for (int k = 0; k < load_vtunes; k++)
        if (!(load_f[i][k] > 0.0 && load_f[i][k] < 1e-9))
          $fatal(1, "quadclock_model: varactor load %g F at %.3f V and %.1f C is out of range in %s",
                 load_f[i][k], load_vtune[k], load_temperature[i], PARAMS);
    for (int k = 1; k < offset_vtunes; k++)
      if (offset_vtune[k] <= offset_vtune[k - 1])
        $fatal(1, "quadclock_model: detector offset vtunes must rise in %s", PARAMS);
    for (int k = 0; k < offset_vtunes; k++)
      if (!(offset_s[k] > -200e-12 && offset_s[k] < 200e-12))
        $fatal(1, "quadclock_model: detector offset %g s at %.3f V is out of range in %s",
               offset_s[k], offset_vtune[k], PARAMS);
    if (!(th_lo_v < th_mid_v && th_mid_v < th_hi_v))
      $fatal(1, "quadclock_model: window thresholds out of order in %s", PARAMS);
    for (int k = 1; k < vtune_knots; k++)
      if (vtune_knot[k] <= vtune_knot[k - 1])
        $fatal(1, "quadclock_model: vtune knots must rise in %s", PARAMS);
    for (int i = 1; i < temp_knots; i++)
      if (temp_knot[i] <= temp_knot[i - 1])
        $fatal(1, "quadclock_model: temperature knots must rise in %s", PARAMS);
    for (int j = 1; j < temp_bands; j++)
      if (temp_band[j] <= temp_band[j - 1])
        $fatal(1, "quadclock_model: temperature bands must rise in %s", PARAMS);
    for (int b = band_first; b <= band_last; b++)
      for (int k = 1; k < vtune_knots; k++)
        assert (f_knot[b][k] > f_knot[b][k - 1])
          else $fatal(1, "quadclock_model: band %0d gain is not positive between %.3f and %.3f V",
                      b, vtune_knot[k - 1], vtune_knot[k]);
  endtask

  // Oscillator

  function automatic real interpolate(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real curve(int code, real v);
    if (v <= vtune_knot[0]) return f_knot[code][0];
    for (int k = 1; k < vtune_knots; k++)
      if (v <= vtune_knot[k])
        return interpolate(v, vtune_knot[k - 1], vtune_knot[k], f_knot[code][k - 1], f_knot[code][k]);
    return f_knot[code][vtune_knots - 1];
  endfunction

  // Relative shift of one fitted band from its corner value, piecewise linear in temperature
  // and vtune and held flat outside the measured vtune points.
  function automatic real band_drift(int j, real v, real t);
    int i, p;
    real a, lo, hi;
    i = 0;
    while (i < temp_knots - 2 && t > temp_knot[i + 1]) i++;
    a = (temp_knots == 1) ? 0.0 : (t - temp_knot[i]) / (temp_knot[i + 1] - temp_knot[i]);
    if (temp_vtunes == 1 || v <= temp_vtune[0]) p = 0;
    else if (v >= temp_vtune[temp_vtunes - 1]) p = temp_vtunes - 1;
    else begin
      p = 0;
      while (v > temp_vtune[p + 1]) p++;
    end
    if (temp_knots == 1) begin
      lo = drift[j][0][p];
      hi = (p + 1 < temp_vtunes && v > temp_vtune[p]) ? drift[j][0][p + 1] : lo;
    end else begin
      lo = drift[j][i][p] + a * (drift[j][i + 1][p] - drift[j][i][p]);
      if (p + 1 < temp_vtunes && v > temp_vtune[p])
        hi = drift[j][i][p + 1] + a * (drift[j][i + 1][p + 1] - drift[j][i][p + 1]);
      else
        hi = lo;
    end
    if (hi == lo) return lo;
    return interpolate(v, temp_vtune[p], temp_vtune[p + 1], lo, hi);
  endfunction

  function automatic real oscillator(int code, real v, real t);
    real shift;
    int j;
    if (temp_bands == 1 || code <= temp_band[0]) shift = band_drift(0, v, t);
    else if (code >= temp_band[temp_bands - 1]) shift = band_drift(temp_bands - 1, v, t);
    else begin
      j = 0;
      while (code > temp_band[j + 1]) j++;
      shift = interpolate(code, temp_band[j], temp_band[j + 1], band_drift(j, v, t), band_drift(j + 1, v, t));
    end
    return curve(code, v) * (1.0 + shift);
  endfunction

  // Varactor load on vtune

  function automatic real load_row(int i, real v);
    if (load_vtunes == 1 || v <= load_vtune[0]) return load_f[i][0];
    for (int k = 1; k < load_vtunes; k++)
      if (v <= load_vtune[k])
        return interpolate(v, load_vtune[k - 1], load_vtune[k], load_f[i][k - 1], load_f[i][k]);
    return load_f[i][load_vtunes - 1];
  endfunction

  // Linear between the measured points, held flat beyond them
  function automatic real varactor_load(real v, real t);
    if (load_temperatures == 1 || t <= load_temperature[0]) return load_row(0, v);
    for (int i = 1; i < load_temperatures; i++)
      if (t <= load_temperature[i])
        return interpolate(t, load_temperature[i - 1], load_temperature[i], load_row(i - 1, v), load_row(i, v));
    return load_row(load_temperatures - 1, v);
  endfunction

  // Filter modes

  task automatic build_filter(real c3);
    real g1, g3, p, q, root, det;
    g1 = 1.0 / r1_ohm;
    g3 = 1.0 / r3_ohm;
    c3_used = c3;

    // charge mode at zero and two decaying RC modes
    p = g1 / c1_f + (g1 + g3) / c2_f + g3 / c3;
    q = g1 * g3 * (c1_f + c2_f + c3) / (c1_f * c2_f * c3);
    root = $sqrt(p * p - 4.0 * q);
    lambda[0] = 0.0;
    lambda[1] = (-p + root) / 2.0;
    lambda[2] = (-p - root) / 2.0;

    // eigenvectors as columns of V, node order zero, cp_out, vtune
    for (int k = 0; k < 3; k++) begin
      mode_v[0][k] = 1.0;
      mode_v[1][k] = 1.0 + lambda[k] * c1_f / g1;
      mode_v[2][k] = mode_v[1][k] / (1.0 + lambda[k] * c3 / g3);
    end

    // invert V by cofactors
    det = mode_v[0][0] * (mode_v[1][1] * mode_v[2][2] - mode_v[1][2] * mode_v[2][1])
        - mode_v[0][1] * (mode_v[1][0] * mode_v[2][2] - mode_v[1][2] * mode_v[2][0])
        + mode_v[0][2] * (mode_v[1][0] * mode_v[2][1] - mode_v[1][1] * mode_v[2][0]);
    if (det == 0.0)
      $fatal(1, "quadclock_model: filter modes are degenerate for the values in %s", PARAMS);
    for (int r = 0; r < 3; r++)
      for (int c = 0; c < 3; c++)
        mode_w[r][c] = (mode_v[(c + 1) % 3][(r + 1) % 3] * mode_v[(c + 2) % 3][(r + 2) % 3]
                      - mode_v[(c + 1) % 3][(r + 2) % 3] * mode_v[(c + 2) % 3][(r + 1) % 3]) / det;

    // pump current enters cp_out
    for (int k = 0; k < 3; k++) mode_b[k] = mode_w[k][1] / c2_f;
  endtask

  function automatic real node_voltage(int node);
    return mode_v[node][0] * z[0] + mode_v[node][1] * z[1] + mode_v[node][2] * z[2];
  endfunction

  // Rebuild the modes for the load at vtune and the temperature, keeping the node voltages
  task automatic follow_load(real t);
    real c3, x [3];
    c3 = c3_f + varactor_load(node_voltage(2), t);
    if ((c3 > c3_used ? c3 - c3_used : c3_used - c3) <= LOAD_TOLERANCE * c3_used) return;
    for (int n = 0; n < 3; n++) x[n] = node_voltage(n);
    build_filter(c3);
    for (int k = 0; k < 3; k++) z[k] = mode_w[k][0] * x[0] + mode_w[k][1] * x[1] + mode_w[k][2] * x[2];
  endtask

  // Set every filter node to one voltage and the time to the next feedback edge, for step runs
  task automatic preset(real v, real next_edge_s);
    wait (ready);
    advance_to($realtime / 1.0e9);
    build_filter(c3_f + varactor_load(v, temp_c));
    for (int k = 0; k < 3; k++) z[k] = (mode_w[k][0] + mode_w[k][1] + mode_w[k][2]) * v;
    vtune = v;
    f_osc_hz = en_used ? oscillator(band_used, v, temp_c) : 0.0;
    osc_phase = fb_target - f_osc_hz * next_edge_s;
  endtask

  function automatic real pump_current();
    real v, i;
    v = node_voltage(1);
    i = 0.0;
    if (up && v < vdd_v - pump_headroom_v) i += icp_up_a;
    if (dn && v > pump_headroom_v) i -= icp_dn_a;
    return i;
  endfunction

  task automatic filter_step(real h, real i);
    real e, excess;
    z[0] += mode_b[0] * i * h;
    for (int k = 1; k < 3; k++) begin
      e = $exp(lambda[k] * h);
      z[k] = e * z[k] + mode_b[k] * i * (e - 1.0) / lambda[k];
    end

    // A pump at its compliance limit stops, so take back the part of its own charge beyond the limit
    excess = 0.0;
    if (i > 0.0 && node_voltage(1) > vdd_v - pump_headroom_v)
      excess = (node_voltage(1) - (vdd_v - pump_headroom_v)) * c2_f;
    if (i < 0.0 && node_voltage(1) < pump_headroom_v)
      excess = (node_voltage(1) - pump_headroom_v) * c2_f;
    if (excess / (i * h) > 1.0) excess = i * h;
    for (int k = 0; k < 3; k++) z[k] -= mode_b[k] * excess;
  endtask

  // Detector

  // Static phase error of the transistor detector and pump, linear between the measured points
  function automatic real detector_offset(real v);
    if (offset_vtunes == 1 || v <= offset_vtune[0]) return offset_s[0];
    for (int k = 1; k < offset_vtunes; k++)
      if (v <= offset_vtune[k])
        return interpolate(v, offset_vtune[k - 1], offset_vtune[k], offset_s[k - 1], offset_s[k]);
    return offset_s[offset_vtunes - 1];
  endfunction

  // The pump's net charge of one reset, at zero phase error, that moves the loop's balance to the
  // measured static phase error. Its own UP and DN mismatch over the overlap is taken back out.
  function automatic real offset_charge(real v);
    return -(icp_up_a - icp_dn_a) * overlap_s - 0.5 * (icp_up_a + icp_dn_a) * detector_offset(v);
  endfunction

  task automatic inject(real charge);
    for (int k = 0; k < 3; k++) z[k] += mode_b[k] * charge;
  endtask

  task automatic reference_edge(real t);
    if (!en_used) return;
    up = 1'b1;
    t_up = t;
    if (dn && !reset_pending) begin
      reset_pending = 1;
      t_reset = t + overlap_s;
      phase_err_s = t_dn - t_up;
    end
  endtask

  task automatic feedback_edge(real t);
    clk_fbd = ~clk_fbd;
    dn = 1'b1;
    t_dn = t;
    if (up && !reset_pending) begin
      reset_pending = 1;
      t_reset = t + overlap_s;
      phase_err_s = t_dn - t_up;
    end
  endtask

  // Advance the loop to time t, splitting at feedback edges and detector resets
  task automatic advance_to(real t);
    real h, i, f0, f1, v0, cycles;
    real saved [3];
    if (!ready) return;
    while (t_now < t) begin
      follow_load(temp_c);
      h = t - t_now;
      if (h > MAX_STEP_S) h = MAX_STEP_S;
      if (reset_pending && t_reset - t_now < h) h = (t_reset > t_now) ? t_reset - t_now : 0.0;
      i = pump_current();
      if (i != 0.0 && h > PUMP_STEP_S) h = PUMP_STEP_S;
      v0 = node_voltage(2);
      f0 = en_used ? oscillator(band_used, v0, temp_c) : 0.0;
      for (int k = 0; k < 3; k++) saved[k] = z[k];
      filter_step(h, i);
      f1 = en_used ? oscillator(band_used, node_voltage(2), temp_c) : 0.0;
      cycles = 0.5 * (f0 + f1) * h;

      // feedback edge inside the step: redo the step up to the edge
      if (en_used && osc_phase + cycles >= fb_target && cycles > 0.0) begin
        h = h * (fb_target - osc_phase) / cycles;
        for (int k = 0; k < 3; k++) z[k] = saved[k];
        filter_step(h, i);
        t_now += h;
        osc_phase = fb_target;
        fb_target += n_div;
        feedback_edge(t_now);
      end else begin
        osc_phase += cycles;
        t_now += h;
      end

      if (reset_pending && t_now >= t_reset) begin
        up = 1'b0;
        dn = 1'b0;
        reset_pending = 0;
        inject(offset_charge(node_voltage(1)));
      end
    end
    vtune = node_voltage(2);
    f_osc_hz = en_used ? oscillator(band_used, vtune, temp_c) : 0.0;
  endtask

  // Start-up

  initial begin
    clk_ctl = 1'b0;
    clk_fbd = 1'b0;
    vt_lo = 1'b0;
    vt_mid = 1'b0;
    vt_hi = 1'b0;
    lock_smp = 1'b0;
    phase_err_s = 0.0;
    f_osc_hz = 0.0;
    vtune = 0.0;
    load_params();
    check_params();
    build_filter(c3_f + varactor_load(0.0, temp_c));
    for (int k = 0; k < 3; k++) z[k] = 0.0;
    fb_target = n_div;
    t_now = $realtime / 1.0e9;
    ready = 1;
    $display("quadclock_model: %0d parameters from %s, filter poles %.3g and %.3g MHz at 0 V",
             param_count, PARAMS, -lambda[1] / 6.283185307e6, -lambda[2] / 6.283185307e6);
  end

  // Time keeper: wakes at the predicted feedback edge, a detector reset or the step limit
  always begin : time_keeper
    real wait_s;
    wait (ready);
    advance_to($realtime / 1.0e9);
    wait_s = MAX_STEP_S;
    if (en_used && f_osc_hz > 0.0 && (fb_target - osc_phase) / f_osc_hz < wait_s)
      wait_s = (fb_target - osc_phase) / f_osc_hz;
    if (reset_pending && t_reset - t_now < wait_s) wait_s = t_reset - t_now;
    if (wait_s < 1e-12) wait_s = 1e-12;
    #(wait_s * 1e9);
  end

  // Inputs take effect at the instant they change
  always @(band or en) begin
    advance_to($realtime / 1.0e9);
    if (en === 1'b1 && !en_used) begin
      osc_phase = 0.0;
      fb_target = n_div;
    end
    if (en !== 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
      reset_pending = 0;
    end
    band_used = band;
    en_used = (en === 1'b1);
  end

  always @(posedge ref_in) begin
    advance_to($realtime / 1.0e9);
    reference_edge(t_now);
    clk_ctl <= ~clk_ctl;
  end

  // Lock sampler, a flip-flop clocked a fixed delay after the reference edge
  always @(posedge ref_in) begin
    #(sample_delay_s * 1e9);
    advance_to($realtime / 1.0e9);
    lock_smp <= up | dn;
  end

  // Window comparators
  always @(posedge clk_ctl) begin
    advance_to($realtime / 1.0e9);
    vt_lo <= vtune < th_lo_v + off_lo_v;
    vt_mid <= vtune > th_mid_v + off_mid_v;
    vt_hi <= vtune > th_hi_v + off_hi_v;
  end

  // Range checks
  always @(posedge clk_ctl) if (ready) begin : range_checks
    real gain;
    if (en_used)
      assert (!$isunknown(band) && band_used >= band_first && band_used <= band_last)
        else $error("quadclock_model: band %0d is unknown or outside the fitted %0d to %0d at %t",
                    band, band_first, band_last, $realtime);
    assert (vtune >= -1e-3 && vtune <= vdd_v + 1e-3)
      else $error("quadclock_model: vtune %.4f V outside the rails at %t", vtune, $realtime);
    assert (temp_c >= temp_knot[0] - 0.5 && temp_c <= temp_knot[temp_knots - 1] + 0.5)
      else $error("quadclock_model: temperature %.1f C outside the fitted %.1f to %.1f C",
                  temp_c, temp_knot[0], temp_knot[temp_knots - 1]);
    gain = (oscillator(band_used, vtune + 1e-3, temp_c) - oscillator(band_used, vtune - 1e-3, temp_c)) / 2e-3;
    assert (gain > 0.0)
      else $error("quadclock_model: oscillator gain %.3g Hz/V is not positive at band %0d, %.3f V, %.1f C",
                  gain, band_used, vtune, temp_c);
  end

endmodule

// Grant rule: after the first lock the band moves only after a grant of a pending request,
// by one code in the requested direction. A start from CTRL drops en and searches again, so the
// rule waits for the next lock once en is low.
module quadclock_grant_check (
  input logic       clk_ctl, rst_n,
  input logic       en, lock, step_req, step_up, step_grant,
  input logic [3:0] band
);
  bit tracking = 0;
  bit granted = 0;
  bit direction = 0;
  logic [3:0] band_last = 4'd0;
  int violations = 0;

  always @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      tracking <= 0;
      granted <= 0;
    end else begin
      if (tracking && en === 1'b1 && band != band_last) begin
        assert (granted && band == (direction ? band_last + 4'd1 : band_last - 4'd1))
          else begin
            violations++;
            $error("quadclock_grant_check: band moved from %0d to %0d without a matching grant at %t",
                   band_last, band, $realtime);
          end
        granted <= 0;
      end
      if (step_grant && step_req) begin
        granted <= 1;
        direction <= step_up;
      end
      if (lock) tracking <= 1;
      if (en !== 1'b1) begin
        tracking <= 0;
        granted <= 0;
      end
      band_last <= band;
    end
  end
endmodule
