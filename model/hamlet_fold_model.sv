// hamlet-fold real-number model

// Sign convention: a tone e^(j 2 pi f t) at the switch node leaves each path as
// the sum over k of H_k(f) e^(j 2 pi (f + k f_LO) t). The wanted tone
// f = 15 f_LO + IF therefore reaches the IF through k = -15, and the image tone
// 14 f_LO + IF through k = -14. Path n samples at the end of its window, at
// (n - 1) T_LO / 6 + d_n.

module hamlet_fold_model;
  import complex_math::*;

  localparam real boltzmann = 1.380649e-23;
  localparam real t0_kelvin = 290.0;
  localparam real rejection_cap_db = 200.0;
  localparam int twoport_points = 16;

  string param_file;
  string mode;

  // Parameters
  real flo_hz, fif_hz, rs_ohm, vth_gain, zload_ohm;
  real r_ohm[1:6], c_f[1:6], tau_s[1:6], delay_s[1:6];
  real rise_s[1:6], fall_s[1:6], gate_v[1:6], vgate_v, vt_v;
  real gm_s[0:2], itail_a[0:2];
  real port_ohm, temp_c;

  // Two-port from rf_in to the switches as ABCD, one entry a frequency
  int twoport_count;
  real twoport_hz[1:16];
  complex_t twoport_a[1:16], twoport_b[1:16], twoport_c[1:16], twoport_d[1:16];

  // Source of the tone in hand: open-circuit sw voltage per volt of EMF, and impedance at sw
  int source_point;
  complex_t source_vth, source_zth;
  real flat_rs_ohm, flat_vth_gain;

  // Transconductor pairs: gm_a = bb1 - bb4, gm_b = bb3 - bb6, gm_c = bb5 - bb2
  int plus_path[0:2];
  int minus_path[0:2];

  // Parameter names
  // Icarus has no associative arrays, so names, values and flags are kept side by side
  string names[$];
  string optional_names[$];
  real optional_defaults[$];
  string all_names[$];
  real values[$];
  bit seen[$];

  task automatic stop(input string message);
    $fatal(1, "model: error: %s", message);
  endtask

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Number scanner position, module-wide because Icarus takes only input ports on functions
  int scan;

  // Step past a run of digits and count them
  function automatic int skip_digits(input string text);
    int digits;
    digits = 0;
    while (scan < text.len() && is_digit(text[scan])) begin
      scan++;
      digits++;
    end
    return digits;
  endfunction

  function automatic bit is_number(input string text);
    int digits;
    scan = 0;
    if (scan < text.len() && (text[scan] == "+" || text[scan] == "-")) scan++;
    digits = skip_digits(text);
    if (scan < text.len() && text[scan] == ".") begin
      scan++;
      digits += skip_digits(text);
    end
    if (digits == 0) return 0;
    if (scan < text.len() && (text[scan] == "e" || text[scan] == "E")) begin
      scan++;
      if (scan < text.len() && (text[scan] == "+" || text[scan] == "-")) scan++;
      if (skip_digits(text) == 0) return 0;
    end
    return scan == text.len();
  endfunction

  function automatic bit is_blank(input byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic int find(input string name);
    foreach (all_names[i]) if (all_names[i] == name) return i;
    return -1;
  endfunction

  task automatic add_optional(input string name, input real default_value);
    optional_names.push_back(name);
    optional_defaults.push_back(default_value);
  endtask

  string twoport_parts[0:3];

  // Build the name lists
  task automatic list_names();
    twoport_parts[0] = "a";
    twoport_parts[1] = "b";
    twoport_parts[2] = "c";
    twoport_parts[3] = "d";
    // Icarus crashes on array literals here, so the lists are built one entry at a time
    names.push_back("flo_hz");
    names.push_back("fif_hz");
    for (int n = 1; n <= 6; n++) names.push_back($sformatf("r%0d_ohm", n));
    for (int n = 1; n <= 6; n++) names.push_back($sformatf("c%0d_f", n));
    for (int n = 1; n <= 6; n++) names.push_back($sformatf("tau%0d_s", n));
    for (int n = 1; n <= 6; n++) names.push_back($sformatf("delay%0d_s", n));
    names.push_back("gm_a_s");
    names.push_back("gm_b_s");
    names.push_back("gm_c_s");
    names.push_back("zload_ohm");
    add_optional("itail_a_a", 0.6e-3);
    add_optional("itail_b_a", 0.6e-3);
    add_optional("itail_c_a", 0.6e-3);
    add_optional("port_ohm", 50.0);
    add_optional("temp_c", 27.0);
    for (int n = 1; n <= 6; n++) add_optional($sformatf("rise%0d_s", n), 0.0);
    for (int n = 1; n <= 6; n++) add_optional($sformatf("fall%0d_s", n), 0.0);
    for (int n = 1; n <= 6; n++) add_optional($sformatf("gate%0d_v", n), 0.0);
    add_optional("vgate_v", 1.2);
    add_optional("vt_v", 0.0);

    // Either a resistive source at sw, or a two-port from which the model takes it
    add_optional("rs_ohm", 0.0);
    add_optional("vth_gain", 0.0);
    for (int n = 1; n <= twoport_points; n++) begin
      add_optional($sformatf("twoport%0d_hz", n), 0.0);
      foreach (twoport_parts[part]) begin
        add_optional($sformatf("twoport%0d_%s_re", n, twoport_parts[part]), 0.0);
        add_optional($sformatf("twoport%0d_%s_im", n, twoport_parts[part]), 0.0);
      end
    end
    foreach (names[i]) all_names.push_back(names[i]);
    foreach (optional_names[i]) all_names.push_back(optional_names[i]);
    foreach (all_names[i]) begin
      values.push_back(0.0);
      seen.push_back(1'b0);
    end
  endtask

  // Reader state, static because Icarus crashes on string locals in automatic scopes
  int fd;
  int line_number;
  string line;
  string tokens[$];
  string token;
  string where;
  int index;

  // Read 'name value' lines, '#' starts a comment
  task read_params(input string file);
    fd = $fopen(file, "r");
    if (fd == 0) stop($sformatf("cannot open parameter file %s", file));
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      where = $sformatf("%s line %0d", file, line_number);

      // Split into words up to a comment
      tokens.delete();
      token = "";
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") break;
        if (is_blank(line[i])) begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, line.substr(i, i)};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0) continue;

      if (tokens.size() != 2) stop($sformatf("%s: expected 'name value', got %0d words", where, tokens.size()));
      index = find(tokens[0]);
      if (index < 0) stop($sformatf("%s: unknown parameter %s", where, tokens[0]));
      if (seen[index]) stop($sformatf("%s: %s is given twice", where, tokens[0]));
      if (!is_number(tokens[1])) stop($sformatf("%s: %s is not a number: %s", where, tokens[0], tokens[1]));
      values[index] = tokens[1].atoreal();
      seen[index] = 1;
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[find(names[i])]) stop($sformatf("%s: parameter %s is missing", file, names[i]));
    foreach (optional_names[i])
      if (!seen[find(optional_names[i])]) values[find(optional_names[i])] = optional_defaults[i];
  endtask

  function automatic real get(input string name);
    return values[find(name)];
  endfunction

  function automatic bit given(input string name);
    return seen[find(name)];
  endfunction

  task automatic positive(input string name);
    if (!(get(name) > 0.0)) stop($sformatf("%s: %s must be positive, got %g", param_file, name, get(name)));
  endtask

  task automatic take_params();
    flo_hz = get("flo_hz");
    fif_hz = get("fif_hz");
    zload_ohm = get("zload_ohm");
    port_ohm = get("port_ohm");
    temp_c = get("temp_c");
    foreach (names[i]) begin
      if (names[i] == "fif_hz" || names[i] == "flo_hz" || names[i] == "zload_ohm"
          || names[i].substr(0, 0) == "r" || names[i].substr(0, 0) == "c" || names[i].substr(0, 2) == "tau"
          || names[i].substr(0, 1) == "gm")
        positive(names[i]);
    end
    foreach (optional_names[i])
      if (optional_names[i].substr(0, 4) == "itail" || optional_names[i] == "port_ohm" || optional_names[i] == "vgate_v")
        positive(optional_names[i]);
    take_source();
    vgate_v = get("vgate_v");
    vt_v = get("vt_v");
    if (!(vt_v >= 0.0 && vt_v < vgate_v))
      stop($sformatf("%s: vt_v = %g must lie from 0 up to vgate_v = %g", param_file, vt_v, vgate_v));
    for (int n = 1; n <= 6; n++) begin
      r_ohm[n] = get($sformatf("r%0d_ohm", n));
      c_f[n] = get($sformatf("c%0d_f", n));
      tau_s[n] = get($sformatf("tau%0d_s", n));
      delay_s[n] = get($sformatf("delay%0d_s", n));
      rise_s[n] = get($sformatf("rise%0d_s", n));
      fall_s[n] = get($sformatf("fall%0d_s", n));
      gate_v[n] = get($sformatf("gate%0d_v", n));
      if (gate_v[n] < 0.0)
        stop($sformatf("%s: gate%0d_v must not be negative", param_file, n));
      if (gate_v[n] == 0.0) gate_v[n] = vgate_v;
      if (rise_s[n] < 0.0 || fall_s[n] < 0.0)
        stop($sformatf("%s: rise%0d_s and fall%0d_s must not be negative", param_file, n, n));
      if ((rise_s[n] + fall_s[n]) / 1.6 >= tau_s[n])
        stop($sformatf("%s: the edges of path %0d are longer than its window", param_file, n));
      if (tau_s[n] >= 1.0 / flo_hz)
        stop($sformatf("%s: tau%0d_s = %g is not shorter than the LO period", param_file, n, tau_s[n]));
    end
    gm_s[0] = get("gm_a_s");
    gm_s[1] = get("gm_b_s");
    gm_s[2] = get("gm_c_s");
    itail_a[0] = get("itail_a_a");
    itail_a[1] = get("itail_b_a");
    itail_a[2] = get("itail_c_a");
  endtask

  // Take the source: rs_ohm and vth_gain, or a two-port whose entries are each given whole
  // Static, because Icarus crashes on string locals in automatic scopes
  string entry_name;
  int entry_parts;

  task take_source();
    twoport_count = 0;
    for (int n = 1; n <= twoport_points; n++) begin
      entry_parts = given($sformatf("twoport%0d_hz", n));
      foreach (twoport_parts[part]) begin
        entry_parts += given($sformatf("twoport%0d_%s_re", n, twoport_parts[part]));
        entry_parts += given($sformatf("twoport%0d_%s_im", n, twoport_parts[part]));
      end
      if (entry_parts == 0) continue;
      if (entry_parts != 9) stop($sformatf("%s: two-port entry %0d has %0d of its 9 values", param_file, n, entry_parts));
      twoport_count++;
      entry_name = $sformatf("twoport%0d_hz", n);
      positive(entry_name);
      twoport_hz[twoport_count] = get(entry_name);
      twoport_a[twoport_count] = cx(get($sformatf("twoport%0d_a_re", n)), get($sformatf("twoport%0d_a_im", n)));
      twoport_b[twoport_count] = cx(get($sformatf("twoport%0d_b_re", n)), get($sformatf("twoport%0d_b_im", n)));
      twoport_c[twoport_count] = cx(get($sformatf("twoport%0d_c_re", n)), get($sformatf("twoport%0d_c_im", n)));
      twoport_d[twoport_count] = cx(get($sformatf("twoport%0d_d_re", n)), get($sformatf("twoport%0d_d_im", n)));
      for (int i = 1; i < twoport_count; i++)
        if ($abs(twoport_hz[i] - twoport_hz[twoport_count]) <= 1e-6 * twoport_hz[i])
          stop($sformatf("%s: two-port entry %0d repeats %g Hz", param_file, n, twoport_hz[i]));
    end
    if (twoport_count > 0) begin
      if (given("rs_ohm") || given("vth_gain"))
        stop($sformatf("%s: rs_ohm and vth_gain come from the two-port, so give one or the other", param_file));
    end else begin
      if (!given("rs_ohm") || !given("vth_gain"))
        stop($sformatf("%s: parameter rs_ohm and vth_gain, or a two-port, is missing", param_file));
      positive("rs_ohm");
      positive("vth_gain");
      flat_rs_ohm = get("rs_ohm");
      flat_vth_gain = get("vth_gain");
    end
  endtask

  // Entry of the two-port at frequency f
  function automatic int twoport_at(input real f);
    for (int i = 1; i <= twoport_count; i++)
      if ($abs(twoport_hz[i] - f) <= 1e-6 * f) return i;
    return 0;
  endfunction

  // Thevenin at sw for a tone at f: V_th = E / (A + Z0 C), Z_th = (B + Z0 D) / (A + Z0 C)
  // The paths see its real part in series with each switch. Without a two-port the source is flat.
  task automatic set_source(input real f);
    complex_t denominator;
    if (twoport_count == 0) begin
      source_point = 0;
      rs_ohm = flat_rs_ohm;
      vth_gain = flat_vth_gain;
      source_vth = cx(vth_gain / 2.0, 0.0);
      source_zth = cx(rs_ohm, 0.0);
      return;
    end
    source_point = twoport_at(f);
    if (source_point == 0)
      stop($sformatf("%s: no two-port entry at %.10g Hz, which the model needs at f_LO %g Hz", param_file, f, flo_hz));
    denominator = cadd(twoport_a[source_point], cscale(twoport_c[source_point], port_ohm));
    source_vth = cdiv(one(), denominator);
    source_zth = cdiv(cadd(twoport_b[source_point], cscale(twoport_d[source_point], port_ohm)), denominator);
    if (!(re(source_zth) > 0.0))
      stop($sformatf("%s: the two-port gives a source resistance of %g ohm at sw at %g Hz", param_file, re(source_zth), f));
    rs_ohm = re(source_zth);
    vth_gain = 2.0 * cabs(source_vth);
  endtask

  // Wanted tone's source, which the sweeps and the noise take at every frequency
  task automatic set_wanted_source();
    set_source(15.0 * flo_hz + fif_hz);
  endtask

  // Move to another LO frequency: IF = f_LO / 20, and each window keeps its gap to the next
  task automatic retune(input real flo);
    real change;
    change = (1.0 / flo - 1.0 / flo_hz) / 6.0;
    for (int n = 1; n <= 6; n++) tau_s[n] = tau_s[n] + change;
    flo_hz = flo;
    fif_hz = flo / 20.0;
  endtask

  // ---------------------------------------------------------------- frequency form

  // Equivalent LTI transfer of the end-of-window samples, equation 3.7 of the thesis
  function automatic complex_t h_eq(input real f, input real r, input real c, input real tau, input real ts);
    real beta;
    complex_t one_pole;
    beta = $exp(-tau / (r * c));
    one_pole = cx(1.0, 2.0 * pi * f * r * c);
    return cdiv(csub(one(), cscale(cis(-2.0 * pi * f * tau), beta)),
                cmul(one_pole, csub(one(), cscale(cis(-2.0 * pi * f * ts), beta))));
  endfunction

  // Fourier coefficient a_k of the window [T_h, T_s]
  function automatic complex_t window_coefficient(input int k, input real th, input real ts);
    if (k == 0) return cx((ts - th) / ts, 0.0);
    return cdiv(csub(cis(-2.0 * pi * k * th / ts), one()), cx(0.0, 2.0 * pi * k));
  endfunction

  // H_k of one switched-RC path with its window ending at t = 0: hold, decay inside the window, tracking
  function automatic complex_t h_path0(input int k, input real f, input real r, input real c,
                                       input real tau, input real ts);
    real rc, th, fk;
    complex_t b, decay, hold, held, tracked, shift_k, shift_fk;
    rc = r * c;
    th = ts - tau;
    fk = f + k / ts;
    b = cx(1.0 / rc, 2.0 * pi * fk);
    decay = cdiv(csub(one(), cexp(cscale(b, -tau))), b);
    shift_fk = cis(-2.0 * pi * fk * th);
    shift_k = cis(-2.0 * pi * k * th / ts);
    if ($abs(fk) * ts < 1e-12)
      hold = cx(th, 0.0);
    else
      hold = cdiv(csub(one(), shift_fk), cx(0.0, 2.0 * pi * fk));
    held = cscale(cmul(h_eq(f, r, c, tau, ts), cadd(hold, cmul(shift_fk, decay))), 1.0 / ts);
    tracked = cdiv(csub(cscale(window_coefficient(k, th, ts), ts), cmul(shift_k, decay)),
                   cscale(cx(1.0, 2.0 * pi * f * rc), ts));
    return cadd(held, tracked);
  endfunction

  // H_k of path n, shifted to the end of its window (equation 3.13 of the thesis)
  function automatic complex_t h_path(input int k, input real f, input int n);
    real ts, t_end;
    ts = 1.0 / flo_hz;
    t_end = (n - 1) * ts / 6.0 + delay_s[n];
    return cmul(h_path0(k, f, rs_ohm + r_ohm[n], c_f[n], tau_s[n], ts), cis(-2.0 * pi * k * t_end / ts));
  endfunction

  // Sum of the three pair differences with unit weights
  function automatic complex_t pair_sum(input int k, input real f);
    complex_t sum;
    sum = cx(0.0, 0.0);
    for (int p = 0; p < 3; p++) sum = cadd(sum, csub(h_path(k, f, plus_path[p]), h_path(k, f, minus_path[p])));
    return sum;
  endfunction

  // Matched port voltage to differential output, equation 3.16 of the thesis with the pair weights
  function automatic complex_t port_to_output(input int k, input real f);
    complex_t sum;
    sum = cx(0.0, 0.0);
    for (int p = 0; p < 3; p++)
      sum = cadd(sum, cscale(csub(h_path(k, f, plus_path[p]), h_path(k, f, minus_path[p])), gm_s[p] * zload_ohm / 2.0));
    return cscale(sum, vth_gain);
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic string k_name(input int k);
    if (k < 0) return $sformatf("m%0d", -k);
    if (k > 0) return $sformatf("p%0d", k);
    return "0";
  endfunction

  // Admittance of the switches alone at f, driven from an ideal voltage at sw: path n carries
  // j 2 pi f C_n H_0,n with R_n = r_n, its capacitor current at the input frequency, and k = 0 takes
  // no phase from the path's place
  task automatic core_admittance(input real f, output complex_t admittance);
    real source;
    source = rs_ohm;
    rs_ohm = 0.0;
    admittance = cx(0.0, 0.0);
    for (int n = 1; n <= 6; n++) admittance = cadd(admittance, cmul(cx(0.0, 2.0 * pi * f * c_f[n]), h_path(0, f, n)));
    rs_ohm = source;
  endtask

  // Port and sw voltages per volt of EMF and the port's impedance, with the switches' admittance at sw
  task automatic solve_port(input complex_t admittance, output complex_t vport, output complex_t vsw, output complex_t zin);
    complex_t isw, iport;
    vsw = cdiv(source_vth, cadd(one(), cmul(source_zth, admittance)));
    isw = cmul(admittance, vsw);
    vport = cadd(cmul(twoport_a[source_point], vsw), cmul(twoport_b[source_point], isw));
    iport = cadd(cmul(twoport_c[source_point], vsw), cmul(twoport_d[source_point], isw));
    zin = cdiv(vport, iport);
  endtask

  function automatic real s11_db(input complex_t zin);
    return 20.0 * $log10(cabs(cdiv(csub(zin, cx(port_ohm, 0.0)), cadd(zin, cx(port_ohm, 0.0)))));
  endfunction

  // Print the port figures of the wanted tone; the output is per volt of matched port voltage, half the EMF
  task automatic report_port(input string suffix, input real output_per_matched, input complex_t admittance);
    complex_t vport, vsw, zin;
    solve_port(admittance, vport, vsw, zin);
    $display("port_gain%s_db = %.8f", suffix, db(output_per_matched / 2.0 / cabs(vport)));
    $display("vport%s = %.10g", suffix, cabs(vport));
    $display("vport%s_re = %.10g", suffix, re(vport));
    $display("vport%s_im = %.10g", suffix, im(vport));
    $display("vsw%s = %.10g", suffix, cabs(vsw));
    $display("vsw%s_re = %.10g", suffix, re(vsw));
    $display("vsw%s_im = %.10g", suffix, im(vsw));
    $display("ycore%s_re = %.10g", suffix, re(admittance));
    $display("ycore%s_im = %.10g", suffix, im(admittance));
    $display("zin%s_re = %.8g", suffix, re(zin));
    $display("zin%s_im = %.8g", suffix, im(zin));
    $display("s11%s_db = %.6f", suffix, s11_db(zin));
  endtask

  // Wanted over another tone, a cancelled one reported at the cap rather than as an infinity
  task automatic report_ratio(input string name, input real wanted, input real tone);
    if (tone <= wanted * 10.0 ** (-rejection_cap_db / 20.0))
      $display("%s = %.6f", name, rejection_cap_db);
    else
      $display("%s = %.8f", name, db(wanted / tone));
  endtask

  // Output per volt of matched port voltage of a tone at f that reaches the IF through k, under its own source
  task automatic tone_output(input int k, input real f, output real level);
    set_source(f);
    level = cabs(port_to_output(k, f));
  endtask

  task automatic report_gain();
    real wanted, image_14, image_13, image_17;
    complex_t admittance;
    tone_output(-14, 14.0 * flo_hz + fif_hz, image_14);
    tone_output(-13, 13.0 * flo_hz + fif_hz, image_13);
    tone_output(-17, 17.0 * flo_hz + fif_hz, image_17);
    tone_output(-15, 15.0 * flo_hz + fif_hz, wanted);
    $display("gain_db = %.8f", db(wanted));
    $display("h13 = %.10g", cabs(h_path(-13, 13.0 * flo_hz + fif_hz, 1)));
    $display("h14 = %.10g", cabs(h_path(-14, 14.0 * flo_hz + fif_hz, 1)));
    $display("h15 = %.10g", cabs(h_path(-15, 15.0 * flo_hz + fif_hz, 1)));
    $display("h17 = %.10g", cabs(h_path(-17, 17.0 * flo_hz + fif_hz, 1)));
    if (twoport_count > 0) begin
      core_admittance(15.0 * flo_hz + fif_hz, admittance);
      report_port("", wanted, admittance);
    end
    report_ratio("hr14_db", wanted, image_14);
    report_ratio("hr13_db", wanted, image_13);
    report_ratio("hr17_db", wanted, image_17);
    $display("sum15 = %.10g", cabs(pair_sum(-15, 15.0 * flo_hz + fif_hz)));
    $display("sum14 = %.10g", cabs(pair_sum(-14, 14.0 * flo_hz + fif_hz)));
    $display("sum13 = %.10g", cabs(pair_sum(-13, 13.0 * flo_hz + fif_hz)));
    $display("sum17 = %.10g", cabs(pair_sum(-17, 17.0 * flo_hz + fif_hz)));
  endtask

  // Each k takes the input tone that lands on the IF, f = IF - k f_LO
  task automatic report_harmonics(input int kmin, input int kmax);
    real f;
    for (int k = kmin; k <= kmax; k++) begin
      f = fif_hz - k * flo_hz;
      $display("h_%s = %.10g", k_name(k), cabs(h_path(k, f, 1)));
      $display("sum_%s = %.10g", k_name(k), cabs(pair_sum(k, f)));
      $display("out_%s = %.10g", k_name(k), cabs(port_to_output(k, f)));
    end
  endtask

  // Rejection of every other harmonic that lands on the IF, relative to k = -15
  task automatic report_rejection(input int kmax);
    real wanted, worst, level;
    int worst_k;
    wanted = cabs(port_to_output(-15, 15.0 * flo_hz + fif_hz));
    worst = 0.0;
    worst_k = 0;
    for (int k = -kmax; k <= kmax; k++) begin
      if (k == -15) continue;
      level = cabs(port_to_output(k, fif_hz - k * flo_hz));
      if (level > worst) begin
        worst = level;
        worst_k = k;
      end
    end
    $display("flo_hz = %.6g", flo_hz);
    $display("worst_k = %0d", worst_k);
    $display("worst_rejection_db = %.4f", db(wanted / worst));
    for (int k = -33; k <= 3; k += 6)
      if (k != -15) $display("rejection_%s_db = %.4f", k_name(k), db(wanted / cabs(port_to_output(k, fif_hz - k * flo_hz))));
    $display("rejection_p15_db = %.4f", db(wanted / cabs(port_to_output(15, fif_hz - 15 * flo_hz))));
  endtask

  // Noise power densities folded onto one IF, referred to the pair-difference sum
  // The source and each switch are thermal, and a switch adds its noise to its own path only.
  // Beyond kmax the terms fall as 1/k^2, and that tail is added from the last terms.
  complex_t path_hk[1:6];

  task automatic report_noise(input real fmin, input real fmax, input int points, input int kmax);
    real f_if, f_in, source, switches, dsb, term, tail_source, tail_switch, kelvin, path_term;
    complex_t h;
    kelvin = temp_c + 273.15;
    for (int i = 0; i < points; i++) begin
      f_if = fmin * (fmax / fmin) ** (real'(i) / (points - 1));
      source = 0.0;
      switches = 0.0;
      dsb = 0.0;
      tail_source = 0.0;
      tail_switch = 0.0;
      for (int k = -kmax; k <= kmax; k++) begin
        f_in = f_if - k * flo_hz;
        for (int n = 1; n <= 6; n++) path_hk[n] = h_path(k, f_in, n);
        h = cx(0.0, 0.0);
        for (int p = 0; p < 3; p++) h = cadd(h, csub(path_hk[plus_path[p]], path_hk[minus_path[p]]));
        term = cabs(h) ** 2;
        source += term;
        if (k == -15 || k == 15) dsb += term;

        // Tails from the last six harmonics at each end
        if ($abs(k) > kmax - 6) tail_source += term * (kmax - 3) / 6.0;
        path_term = 0.0;
        for (int n = 1; n <= 6; n++) path_term += r_ohm[n] / rs_ohm * kelvin / t0_kelvin * cabs(path_hk[n]) ** 2;
        switches += path_term;
        if ($abs(k) > kmax - 6) tail_switch += path_term * kmax / 6.0;
      end
      source += tail_source;
      switches += tail_switch;
      $display("noise_f%0d = %.8g", i, f_if);
      $display("noise_source%0d = %.8g", i, 4.0 * boltzmann * t0_kelvin * rs_ohm * source);
      $display("noise_switch%0d = %.8g", i, 4.0 * boltzmann * t0_kelvin * rs_ohm * switches);
      $display("noise_dsb%0d = %.8g", i, 4.0 * boltzmann * t0_kelvin * rs_ohm * dsb);
      $display("noise_tail%0d = %.6g", i, (tail_source + tail_switch) / (source + switches));
    end
  endtask

  // ---------------------------------------------------------------- time-domain form

  // Exact update of dv/dt = (x - v) / RC over one step with the input linear across it
  function automatic real path_step(input real v, input real x0, input real x1, input real step, input real rc);
    real slope, decay;
    slope = (x1 - x0) / step;
    decay = $exp(-step / rc);
    return x1 - slope * rc + (v - x0 + slope * rc) * decay;
  endfunction

  // Direct integration of one path driven by e^(j 2 pi f t), then the Fourier coefficient at f + k f_LO
  // The current (x - v)/R at each step's middle gives the coefficient of the path's current at f.
  task automatic direct_path(input int k, input real f, input int n, output real magnitude, output complex_t current);
    real ts, rc, tau, step, t, v_re, v_im, x0_re, x0_im, x1_re, x1_im;
    real sum_re, sum_im, weight, phase, settle_periods, r_path, mid_re, mid_im, i_re, i_im, current_re, current_im;
    int periods, steps_window, steps_period;
    ts = 1.0 / flo_hz;
    r_path = rs_ohm + r_ohm[n];
    rc = r_path * c_f[n];
    tau = tau_s[n];
    steps_window = 250;
    step = tau / steps_window;
    steps_period = $rtoi($ceil(ts / step));
    settle_periods = $ceil(20.0 / (tau / rc)) + 2.0;
    periods = $rtoi(settle_periods);
    v_re = 0.0;
    v_im = 0.0;

    // Settle: windows [m T_s - tau, m T_s], hold in between
    for (int m = 1; m <= periods; m++) begin
      t = m * ts - tau;
      for (int i = 0; i < steps_window; i++) begin
        x0_re = $cos(2.0 * pi * f * t);
        x0_im = $sin(2.0 * pi * f * t);
        x1_re = $cos(2.0 * pi * f * (t + step));
        x1_im = $sin(2.0 * pi * f * (t + step));
        v_re = path_step(v_re, x0_re, x1_re, step, rc);
        v_im = path_step(v_im, x0_im, x1_im, step, rc);
        t += step;
      end
    end

    // Integrate v e^(-j 2 pi (f + k f_LO) t) over the next period by the trapezoid rule
    sum_re = 0.0;
    sum_im = 0.0;
    current_re = 0.0;
    current_im = 0.0;
    step = ts / steps_period;
    t = periods * ts;
    for (int i = 0; i <= steps_period; i++) begin
      if (t > (periods + 1) * ts - tau + 0.5 * step && i > 0) begin
        x0_re = $cos(2.0 * pi * f * (t - step));
        x0_im = $sin(2.0 * pi * f * (t - step));
        x1_re = $cos(2.0 * pi * f * t);
        x1_im = $sin(2.0 * pi * f * t);

        // Current at the step's middle, from the path's state half a step on
        mid_re = path_step(v_re, x0_re, $cos(2.0 * pi * f * (t - 0.5 * step)), 0.5 * step, rc);
        mid_im = path_step(v_im, x0_im, $sin(2.0 * pi * f * (t - 0.5 * step)), 0.5 * step, rc);
        i_re = ($cos(2.0 * pi * f * (t - 0.5 * step)) - mid_re) / r_path;
        i_im = ($sin(2.0 * pi * f * (t - 0.5 * step)) - mid_im) / r_path;
        phase = -2.0 * pi * f * (t - 0.5 * step);
        current_re += (i_re * $cos(phase) - i_im * $sin(phase)) * step;
        current_im += (i_re * $sin(phase) + i_im * $cos(phase)) * step;

        v_re = path_step(v_re, x0_re, x1_re, step, rc);
        v_im = path_step(v_im, x0_im, x1_im, step, rc);
      end
      weight = (i == 0 || i == steps_period) ? 0.5 : 1.0;
      phase = -2.0 * pi * (f + k / ts) * t;
      sum_re += weight * (v_re * $cos(phase) - v_im * $sin(phase));
      sum_im += weight * (v_re * $sin(phase) + v_im * $cos(phase));
      t += step;
    end
    magnitude = $sqrt(sum_re * sum_re + sum_im * sum_im) / steps_period;
    current = cx(current_re / ts, current_im / ts);
  endtask

  // Large-signal pair: the tail current bounds the output current, small-signal slope gm
  function automatic real pair_current(input int p, input real vd);
    return itail_a[p] * $tanh(gm_s[p] * vd / itail_a[p]);
  endfunction

  // Gate of path n: a trapezoid up to its own level, whose edges cross half of it at the window's ends
  // A 10 to 90 % time is 0.8 of the whole ramp.
  function automatic real gate_level(input int n, input real t);
    real ts, half_rise, half_fall, s;
    ts = 1.0 / flo_hz;
    half_rise = rise_s[n] / 1.6;
    half_fall = fall_s[n] / 1.6;
    s = t - ((n - 1) * ts / 6.0 + delay_s[n]) - half_fall;
    s = s - ts * $floor(s / ts) - ts + half_fall;
    if (s >= -half_fall) return gate_v[n] * (0.5 - s / (2.0 * half_fall));
    if (s > -tau_s[n] + half_rise) return gate_v[n];
    if (half_rise > 0.0 && s >= -tau_s[n] - half_rise) return gate_v[n] * (0.5 + (s + tau_s[n]) / (2.0 * half_rise));
    return 0.0;
  endfunction

  // Switch conductance, linear in the gate above the threshold, r_n at the full gate level
  function automatic real conductance(input int n, input real t);
    real gate;
    gate = gate_level(n, t);
    if (gate <= vt_v) return 0.0;
    return (gate - vt_v) / (r_ohm[n] * (vgate_v - vt_v));
  endfunction

  // Time-step the six paths and the pairs under a real tone at the port; IF amplitude by single-bin DFT
  // A path with edges takes its conductance at the middle of each step. The switches' current at f
  // comes from each path's charge step, per volt of the drive.
  task automatic transient(input real amplitude, input real f, output real output_amplitude, output complex_t current);
    real ts, step, t, t_next, start, v[1:6], w_start, w_end, a, b, rc;
    real x_a, x_b, out, sum_re, sum_im, max_rc_ratio, g, charge, charge_re, charge_im, was;
    int settle_lo, steps_if, per_lo;
    bit collect;
    ts = 1.0 / flo_hz;
    per_lo = 1200;

    // Refuse an IF that is not a whole fraction of f_LO, because the DFT window must hold whole periods of both
    if ($abs(flo_hz / fif_hz - $rtoi(flo_hz / fif_hz + 0.5)) > 1e-6 * flo_hz / fif_hz)
      stop($sformatf("%s: the time-domain form needs f_LO / IF to be a whole number, got %g", param_file, flo_hz / fif_hz));
    step = ts / per_lo;

    // Settle for whole LO periods, long enough for the slowest path to forget its start
    max_rc_ratio = 0.0;
    for (int n = 1; n <= 6; n++)
      if ((rs_ohm + r_ohm[n]) * c_f[n] / tau_s[n] > max_rc_ratio) max_rc_ratio = (rs_ohm + r_ohm[n]) * c_f[n] / tau_s[n];
    settle_lo = $rtoi($ceil(30.0 * max_rc_ratio + 2.0));
    steps_if = $rtoi(flo_hz / fif_hz + 0.5) * per_lo;
    for (int n = 1; n <= 6; n++) v[n] = 0.0;
    sum_re = 0.0;
    sum_im = 0.0;
    charge_re = 0.0;
    charge_im = 0.0;
    t = 0.0;
    start = settle_lo * ts;
    for (int i = 0; i < settle_lo * per_lo + steps_if; i++) begin
      t_next = (i + 1) * step;
      collect = t_next > start + 0.5 * step;

      // Advance each path over the part of this step inside its window
      for (int n = 1; n <= 6; n++) begin
        if (rise_s[n] > 0.0 || fall_s[n] > 0.0) begin
          g = conductance(n, t + 0.5 * step);
          if (g > 0.0) begin
            x_a = vth_gain * amplitude * $cos(2.0 * pi * f * t);
            x_b = vth_gain * amplitude * $cos(2.0 * pi * f * t_next);
            was = v[n];
            v[n] = path_step(v[n], x_a, x_b, step, (rs_ohm + 1.0 / g) * c_f[n]);
            if (collect) begin
              charge = c_f[n] * (v[n] - was);
              charge_re += charge * $cos(2.0 * pi * f * (t + 0.5 * step));
              charge_im -= charge * $sin(2.0 * pi * f * (t + 0.5 * step));
            end
          end
          continue;
        end
        w_end = (n - 1) * ts / 6.0 + delay_s[n];
        w_end = w_end + ts * $ceil((t - w_end) / ts);
        w_start = w_end - tau_s[n];
        if (w_start > t) begin
          w_end = w_end - ts;
          w_start = w_start - ts;
        end
        for (int pass = 0; pass < 2; pass++) begin
          a = (w_start > t) ? w_start : t;
          b = (w_end < t_next) ? w_end : t_next;
          if (b > a) begin
            rc = (rs_ohm + r_ohm[n]) * c_f[n];
            x_a = vth_gain * amplitude * $cos(2.0 * pi * f * a);
            x_b = vth_gain * amplitude * $cos(2.0 * pi * f * b);
            was = v[n];
            v[n] = path_step(v[n], x_a, x_b, b - a, rc);
            if (collect) begin
              charge = c_f[n] * (v[n] - was);
              charge_re += charge * $cos(pi * f * (a + b));
              charge_im -= charge * $sin(pi * f * (a + b));
            end
          end
          w_end = w_end + ts;
          w_start = w_start + ts;
        end
      end
      t = t_next;

      // Output and DFT over the last IF period
      if (t > start + 0.5 * step) begin
        out = 0.0;
        for (int p = 0; p < 3; p++) out += pair_current(p, v[plus_path[p]] - v[minus_path[p]]) * zload_ohm / 2.0;
        sum_re += out * $cos(2.0 * pi * fif_hz * t);
        sum_im -= out * $sin(2.0 * pi * fif_hz * t);
      end
    end
    output_amplitude = 2.0 * $sqrt(sum_re * sum_re + sum_im * sum_im) / steps_if;
    current = cscale(cx(charge_re, charge_im), 2.0 * fif_hz / (vth_gain * amplitude));
  endtask

  // Output amplitude of the tone at IF - k f_LO, under its own source
  task automatic tone_transient(input real amplitude, input int k, output real output_amplitude);
    complex_t current;
    set_source(fif_hz - k * flo_hz);
    transient(amplitude, fif_hz - k * flo_hz, output_amplitude, current);
  endtask

  // Input 1 dB compression: sweep the available port power in 1 dB steps
  task automatic report_compression(input real pmin_dbm, input real pmax_dbm);
    real f, p_dbm, amplitude, out, small_gain, gain, last_gain, last_p, p1db;
    complex_t current;
    bit found;
    f = 15.0 * flo_hz + fif_hz;
    found = 0;
    p1db = 0.0;
    last_p = pmin_dbm;
    last_gain = 0.0;
    for (p_dbm = pmin_dbm; p_dbm <= pmax_dbm + 1e-9; p_dbm += 1.0) begin
      amplitude = $sqrt(2.0 * port_ohm * 1e-3 * 10.0 ** (p_dbm / 10.0));
      transient(amplitude, f, out, current);
      gain = db(out / amplitude);
      if (p_dbm == pmin_dbm) begin
        small_gain = gain;
        $display("gain_td_db = %.6f", gain);
        $display("sweep_start_dbm = %.2f", pmin_dbm);
      end
      $display("sweep_%0d = %.6f", $rtoi(p_dbm - pmin_dbm + 0.5), gain);
      if (!found && gain <= small_gain - 1.0) begin
        p1db = last_p + (p_dbm - last_p) * (small_gain - 1.0 - last_gain) / (gain - last_gain);
        found = 1;
      end
      last_p = p_dbm;
      last_gain = gain;
    end
    if (!found) stop($sformatf("no 1 dB compression up to %g dBm", pmax_dbm));
    $display("p1db_dbm = %.4f", p1db);
  endtask

  // ---------------------------------------------------------------- run

  task automatic set_pairs(input int a_plus, input int a_minus, input int b_plus, input int b_minus,
                           input int c_plus, input int c_minus);
    plus_path[0] = a_plus;
    minus_path[0] = a_minus;
    plus_path[1] = b_plus;
    minus_path[1] = b_minus;
    plus_path[2] = c_plus;
    minus_path[2] = c_minus;
  endtask

  int kmin, kmax, points;
  real flo, fmin, fmax, pmin, pmax, magnitude, amplitude, image, source;
  complex_t current;
  string pairing;

  initial begin

    list_names();
    if (!$value$plusargs("params=%s", param_file)) stop("no +params=FILE given");
    if (!$value$plusargs("mode=%s", mode)) mode = "gain";
    read_params(param_file);
    take_params();
    if ($value$plusargs("flo=%f", flo)) begin
      if (!(flo > 0.0)) stop("+flo must be positive");
      retune(flo);
    end

    // Pairing, or the same-sign pairing (1,4), (2,5), (3,6) for comparison
    if (!$value$plusargs("pairing=%s", pairing)) pairing = "design";
    if (pairing == "design") begin
      set_pairs(1, 4, 3, 6, 5, 2);
    end else if (pairing == "same_sign") begin
      set_pairs(1, 4, 2, 5, 3, 6);
    end else begin
      stop($sformatf("unknown pairing %s", pairing));
    end

    $display("model: %s, mode %s, f_LO %g Hz, IF %g Hz, pairing %s", param_file, mode, flo_hz, fif_hz, pairing);
    set_wanted_source();
    report_gain();
    if (mode == "gain") begin
    end else if (mode == "harmonics") begin
      if (!$value$plusargs("kmin=%d", kmin)) kmin = -30;
      if (!$value$plusargs("kmax=%d", kmax)) kmax = 30;
      report_harmonics(kmin, kmax);
    end else if (mode == "rejection") begin
      if (!$value$plusargs("kmax=%d", kmax)) kmax = 60;
      report_rejection(kmax);
    end else if (mode == "direct") begin
      $display("model: integrating path 1 in time");
      direct_path(-15, 15.0 * flo_hz + fif_hz, 1, magnitude, current);
      $display("h15_td = %.10g", magnitude);

      // Path 1's current at the input frequency, driven through its switch alone
      source = rs_ohm;
      rs_ohm = 0.0;
      direct_path(-15, 15.0 * flo_hz + fif_hz, 1, magnitude, current);
      $display("current15_td_re = %.10g", re(current));
      $display("current15_td_im = %.10g", im(current));
      current = cmul(cx(0.0, 2.0 * pi * (15.0 * flo_hz + fif_hz) * c_f[1]), h_path(0, 15.0 * flo_hz + fif_hz, 1));
      $display("current15_re = %.10g", re(current));
      $display("current15_im = %.10g", im(current));
      rs_ohm = source;
      direct_path(-14, 14.0 * flo_hz + fif_hz, 1, magnitude, current);
      $display("h14_td = %.10g", magnitude);
    end else if (mode == "transient" || mode == "port") begin
      if (!$value$plusargs("pin=%f", pmin)) pmin = -40.0;
      amplitude = $sqrt(2.0 * port_ohm * 1e-3 * 10.0 ** (pmin / 10.0));
      transient(amplitude, 15.0 * flo_hz + fif_hz, magnitude, current);
      $display("gain_td_db = %.6f", db(magnitude / amplitude));

      // Switches' admittance from a second run with an ideal source at sw
      if (mode == "port" && twoport_count > 0) begin
        source = rs_ohm;
        rs_ohm = 0.0;
        transient(amplitude, 15.0 * flo_hz + fif_hz, image, current);
        rs_ohm = source;
        report_port("_td", magnitude / amplitude, current);
      end

      // Tones at 14, 13 and 17 f_LO + IF, each at the same power under its own source
      if (mode == "transient") begin
        tone_transient(amplitude, -14, image);
        report_ratio("hr14_td_db", magnitude, image);
        tone_transient(amplitude, -13, image);
        report_ratio("hr13_td_db", magnitude, image);
        tone_transient(amplitude, -17, image);
        report_ratio("hr17_td_db", magnitude, image);
        set_wanted_source();
      end
    end else if (mode == "compression") begin
      if (!$value$plusargs("pmin=%f", pmin)) pmin = -30.0;
      if (!$value$plusargs("pmax=%f", pmax)) pmax = 5.0;
      report_compression(pmin, pmax);
    end else if (mode == "noise") begin
      if (!$value$plusargs("fmin=%f", fmin)) fmin = 1e6;
      if (!$value$plusargs("fmax=%f", fmax)) fmax = 100e6;
      if (!$value$plusargs("points=%d", points)) points = 9;
      if (!$value$plusargs("kmax=%d", kmax)) kmax = 300;
      if (points < 2) stop("+points must be at least 2");
      report_noise(fmin, fmax, points, kmax);
    end else begin
      stop($sformatf("unknown mode %s", mode));
    end
    $display("model: done");
    $finish;
  end

endmodule
