`timescale 1ps/1fs

package parameter_file;

  localparam int BANDS = 32;
  localparam int PUMP_CODES = 16;
  localparam int MAX_WORDS = 8;

  string corner_name;
  real   vdd;
  real   f_ref;
  real   band_low [BANDS];
  real   band_mid [BANDS];
  real   band_high [BANDS];
  real   pump_up [PUMP_CODES];
  real   pump_down [PUMP_CODES];
  real   pump_table [PUMP_CODES];
  real   pump_sigma;
  real   filter_r1, filter_c1, filter_c2, filter_r3, filter_c3;
  real   ladder_low, ladder_mid, ladder_high;
  real   ilfd_offset, ilfd_lock_low, ilfd_lock_high;
  real   bias_tau, bias_delay;
  real   pfd_reset_pulse;
  real   count_div2_f_max;
  real   divider_f_max;
  real   phase_spacing [6];

  bit    corner_seen, vdd_seen, f_ref_seen, filter_seen, ladder_seen, ilfd_seen, bias_seen;
  bit    pfd_seen, count_div2_seen, divider_seen, pump_sigma_seen, phase_spacing_seen;
  bit    band_seen [BANDS];
  bit    pump_seen [PUMP_CODES];
  bit    pump_table_seen [PUMP_CODES];
  bit    loaded;
  string path;

  string text;
  int    word_start [MAX_WORDS];
  int    word_end [MAX_WORDS];
  int    word_count;
  int    line_number;

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string word(int index);
    return text.substr(word_start[index], word_end[index]);
  endfunction

  function automatic void split(string line);
    int start;
    int i;
    text = line;
    word_count = 0;
    start = -1;
    for (i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
        if (start >= 0) begin
          if (word_count == MAX_WORDS)
            $fatal(1, "%s:%0d: too many fields", path, line_number);
          word_start[word_count] = start;
          word_end[word_count] = i - 1;
          word_count++;
          start = -1;
        end
        if (i < line.len() && line[i] == "#")
          break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // sign, digits with an optional point, optional exponent
  function automatic bit is_number(string field);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < field.len() && (field[i] == "+" || field[i] == "-")) i++;
    while (i < field.len() && is_digit(field[i])) begin i++; digits++; end
    if (i < field.len() && field[i] == ".") begin
      i++;
      while (i < field.len() && is_digit(field[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < field.len() && (field[i] == "e" || field[i] == "E")) begin
      i++;
      digits = 0;
      if (i < field.len() && (field[i] == "+" || field[i] == "-")) i++;
      while (i < field.len() && is_digit(field[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == field.len();
  endfunction

  function automatic real number(int index);
    real   value;
    string field;
    field = word(index);
    if (!is_number(field))
      $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, field);
    void'($sscanf(field, "%f", value));
    return value;
  endfunction

  function automatic int code(int index, int limit);
    int    value;
    int    i;
    string field;
    field = word(index);
    for (i = 0; i < field.len(); i++)
      if (!is_digit(field[i]))
        $fatal(1, "%s:%0d: '%s' is not a code", path, line_number, field);
    void'($sscanf(field, "%d", value));
    if (value >= limit)
      $fatal(1, "%s:%0d: code %0d is not below %0d", path, line_number, value, limit);
    return value;
  endfunction

  function automatic void fields(int count);
    if (word_count != count + 1)
      $fatal(1, "%s:%0d: %s takes %0d fields, found %0d", path, line_number, word(0), count,
             word_count - 1);
  endfunction

  function automatic void once(bit seen);
    if (seen)
      $fatal(1, "%s:%0d: %s given twice", path, line_number, word(0));
  endfunction

  function automatic void record();
    int    k;
    string key;
    key = word(0);
    if (key == "corner") begin
      fields(1); once(corner_seen);
      corner_name = word(1); corner_seen = 1;
    end else if (key == "vdd") begin
      fields(1); once(vdd_seen);
      vdd = number(1); vdd_seen = 1;
    end else if (key == "f_ref") begin
      fields(1); once(f_ref_seen);
      f_ref = number(1); f_ref_seen = 1;
    end else if (key == "band") begin
      fields(4);
      k = code(1, BANDS);
      once(band_seen[k]);
      band_low[k] = number(2); band_mid[k] = number(3); band_high[k] = number(4);
      band_seen[k] = 1;
    end else if (key == "pump") begin
      fields(3);
      k = code(1, PUMP_CODES);
      once(pump_seen[k]);
      pump_up[k] = number(2); pump_down[k] = number(3);
      pump_seen[k] = 1;
    end else if (key == "pump_table") begin
      fields(2);
      k = code(1, PUMP_CODES);
      once(pump_table_seen[k]);
      pump_table[k] = number(2);
      pump_table_seen[k] = 1;
    end else if (key == "pump_sigma") begin
      fields(1); once(pump_sigma_seen);
      pump_sigma = number(1);
      if (!(pump_sigma > 0))
        $fatal(1, "%s:%0d: pump sigma %g is not positive", path, line_number, pump_sigma);
      pump_sigma_seen = 1;
    end else if (key == "filter") begin
      fields(5); once(filter_seen);
      filter_r1 = number(1); filter_c1 = number(2); filter_c2 = number(3);
      filter_r3 = number(4); filter_c3 = number(5);
      filter_seen = 1;
    end else if (key == "ladder") begin
      fields(3); once(ladder_seen);
      ladder_low = number(1); ladder_mid = number(2); ladder_high = number(3);
      ladder_seen = 1;
    end else if (key == "ilfd") begin
      fields(3); once(ilfd_seen);
      ilfd_offset = number(1); ilfd_lock_low = number(2); ilfd_lock_high = number(3);
      if (!(ilfd_lock_low > -1 && ilfd_lock_high > ilfd_lock_low))
        $fatal(1, "%s:%0d: locking range %g to %g is empty or reaches zero input", path, line_number,
               ilfd_lock_low, ilfd_lock_high);
      if (!(ilfd_offset > -1))
        $fatal(1, "%s:%0d: ilfd offset %g gives no positive free-running frequency", path, line_number,
               ilfd_offset);
      ilfd_seen = 1;
    end else if (key == "bias") begin
      fields(2); once(bias_seen);
      bias_tau = number(1); bias_delay = number(2);
      bias_seen = 1;
    end else if (key == "pfd") begin
      fields(1); once(pfd_seen);
      pfd_reset_pulse = number(1); pfd_seen = 1;
    end else if (key == "count_div2") begin
      fields(1); once(count_div2_seen);
      count_div2_f_max = number(1); count_div2_seen = 1;
    end else if (key == "divider") begin
      fields(1); once(divider_seen);
      divider_f_max = number(1); divider_seen = 1;
    end else if (key == "phase_spacing") begin
      fields(6); once(phase_spacing_seen);
      for (k = 0; k < 6; k++) begin
        phase_spacing[k] = number(k + 1);
        if (phase_spacing[k] > 50e-12 || phase_spacing[k] < -50e-12)
          $fatal(1, "%s:%0d: phase spacing error %g s is beyond 50 ps", path, line_number, phase_spacing[k]);
      end
      phase_spacing_seen = 1;
    end else begin
      $fatal(1, "%s:%0d: unknown record '%s'", path, line_number, key);
    end
  endfunction

  // every module calls this; the first call reads the file named by +model_params=
  function automatic void load();
    int    fd;
    string line;
    if (loaded) return;
    if (!$value$plusargs("model_params=%s", path))
      path = "model_params.txt";
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open model parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split(line);
      if (word_count > 0)
        record();
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic void need(bit seen, string what);
    if (!seen)
      $fatal(1, "%s: no %s record", path, what);
  endfunction

  function automatic void need_band(int band);
    if (!band_seen[band])
      $fatal(1, "%s: no band %0d record", path, band);
  endfunction

  function automatic void need_pump(int code);
    if (!pump_seen[code])
      $fatal(1, "%s: no pump %0d record", path, code);
  endfunction

  // Quadratic through the band's three points inside 0.30 to 0.70 vdd, and straight on with the
  // end slope outside. The floor at half the low point keeps a ring with vctrl near ground running,
  // as the main starving parts carry most of its current.
  function automatic real band_frequency(int band, real vctrl);
    real u;
    real slope;
    real curve;
    real value;
    need_band(band);
    u = (vctrl / vdd - 0.5) / 0.2;
    slope = (band_high[band] - band_low[band]) / 2;
    curve = (band_high[band] + band_low[band] - 2 * band_mid[band]) / 2;
    if (u > 1)
      value = band_high[band] + (u - 1) * (slope + 2 * curve);
    else if (u < -1)
      value = band_low[band] + (u + 1) * (slope - 2 * curve);
    else
      value = band_mid[band] + u * slope + u * u * curve;
    if (value < 0.5 * band_low[band])
      value = 0.5 * band_low[band];
    return value;
  endfunction

  // The ILFD's free-running frequency follows the band curve with a fixed offset, so its detuning
  // from an input at f_osc is the same at every band, control voltage and ring current.
  function automatic real ilfd_steady_detuning();
    need(ilfd_seen, "ilfd");
    return 1.0 / (1.0 + ilfd_offset) - 1.0;
  endfunction

  function automatic bit ilfd_can_hold();
    real detuning;
    detuning = ilfd_steady_detuning();
    return detuning >= ilfd_lock_low && detuning <= ilfd_lock_high;
  endfunction

endpackage
