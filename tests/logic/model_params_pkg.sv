`timescale 1ps/1fs
package model_params_pkg;

  string corner;
  real   vdd;
  real   f_ref;
  real   band_low [32];
  real   band_mid [32];
  real   band_high [32];
  real   pump_up [16];
  real   pump_down [16];
  real   pump_table [16];
  real   r1, c1, c2, r3, c3;
  real   v_lo, v_mid, v_hi;
  real   ilfd_offset, ilfd_lock_low, ilfd_lock_high;
  real   bias_tau, bias_delay;

  // The bench needs every record that it reads, one line each band and code, and stops on any line
  // it cannot parse.
  function automatic void load(input string path);
    int    file;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string record;
    string rest;
    real   a, b, c, d, e;
    int    bands, pumps, tables, seen_vdd, seen_ref, seen_filter, seen_ladder, seen_ilfd, seen_bias;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    bands = 0; pumps = 0; tables = 0;
    seen_vdd = 0; seen_ref = 0; seen_filter = 0; seen_ladder = 0; seen_ilfd = 0; seen_bias = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      record = "";
      fields = $sscanf(line, "%s", record);
      if (fields < 1 || record == "") continue;
      if (record == "corner") begin
        fields = $sscanf(line, "%s %s", record, rest);
        if (fields != 2) $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        corner = rest;
      end else if (record == "vdd") begin
        if ($sscanf(line, "%s %f", record, a) != 2) $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        vdd = a;
        seen_vdd = 1;
      end else if (record == "f_ref") begin
        if ($sscanf(line, "%s %f", record, a) != 2) $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        f_ref = a;
        seen_ref = 1;
      end else if (record == "band") begin
        if ($sscanf(line, "%s %d %f %f %f", record, index, a, b, c) != 5 || index < 0 || index > 31)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        band_low[index] = a;
        band_mid[index] = b;
        band_high[index] = c;
        bands++;
      end else if (record == "pump") begin
        if ($sscanf(line, "%s %d %f %f", record, index, a, b) != 4 || index < 0 || index > 15)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        pump_up[index] = a;
        pump_down[index] = b;
        pumps++;
      end else if (record == "pump_table") begin
        if ($sscanf(line, "%s %d %f", record, index, a) != 3 || index < 0 || index > 15)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        pump_table[index] = a;
        tables++;
      end else if (record == "filter") begin
        if ($sscanf(line, "%s %f %f %f %f %f", record, a, b, c, d, e) != 6)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        r1 = a; c1 = b; c2 = c; r3 = d; c3 = e;
        seen_filter = 1;
      end else if (record == "ladder") begin
        if ($sscanf(line, "%s %f %f %f", record, a, b, c) != 4)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        v_lo = a; v_mid = b; v_hi = c;
        seen_ladder = 1;
      end else if (record == "ilfd") begin
        if ($sscanf(line, "%s %f %f %f", record, a, b, c) != 4)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        ilfd_offset = a; ilfd_lock_low = b; ilfd_lock_high = c;
        seen_ilfd = 1;
      end else if (record == "bias") begin
        if ($sscanf(line, "%s %f %f", record, a, b) != 3)
          $fatal(1, "model parameters: %s line %0d: %s", path, line_number, line);
        bias_tau = a; bias_delay = b;
        seen_bias = 1;
      end else if (record != "pfd" && record != "count_div2" && record != "divider") begin
        $fatal(1, "model parameters: %s line %0d: unknown record %s", path, line_number, record);
      end
    end
    $fclose(file);
    if (bands != 32 || pumps != 16 || tables != 16 || !seen_vdd || !seen_ref || !seen_filter ||
        !seen_ladder || !seen_ilfd || !seen_bias)
      $fatal(1, "model parameters: %s lacks records (%0d bands, %0d pump codes, %0d table entries)",
             path, bands, pumps, tables);
  endfunction

  // oscillator frequency, quadratic through the three control points of a band
  function automatic real oscillator(input int band, input real control);
    real x0, x1, x2, v;
    x0 = 0.30 * vdd;
    x1 = 0.50 * vdd;
    x2 = 0.70 * vdd;
    v = control;
    return band_low[band]  * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2)) +
           band_mid[band]  * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2)) +
           band_high[band] * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

endpackage
