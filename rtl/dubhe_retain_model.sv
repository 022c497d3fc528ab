`timescale 1ns / 1fs

module dubhe_retain_model (
  input  real         VDD,
  input  real         VDDC,
  input  real         VSS,
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY
);

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam int CELLS = WORDS * BITS;
  localparam int COLUMNS = BITS;
  localparam int GRID = 20001;
  localparam real SECONDS_TO_NS = 1.0e9;
  localparam real SQRT_2 = 1.4142135623730951;
  localparam real SQRT_2PI = 2.5066282746310002;

  // parameter file names, in the order of doc/model.md
  localparam int NAMES = 24;

  function automatic string parameter_name(int index);
    case (index)
      0: return "t_decode_wordline";
      1: return "t_sense_enable";
      2: return "t_sense_output";
      3: return "c_bitline";
      4: return "i_cell_read";
      5: return "v_split";
      6: return "t_footer_on";
      7: return "t_header_on";
      8: return "i_header_off";
      9: return "i_always_on_leak";
      10: return "margin_k";
      11: return "margin_a1";
      12: return "margin_a2";
      13: return "margin_a3";
      14: return "margin_a4";
      15: return "margin_a5";
      16: return "vth_p";
      17: return "vth_n";
      18: return "vth_ax";
      19: return "sigma_p";
      20: return "sigma_n";
      21: return "sigma_ax";
      22: return "body_n";
      23: return "vssa_read";
      default: return "";
    endcase
  endfunction

  // a bench that does not run a parameter's deck writes it as unmeasured; the read-failure
  // flag's coefficients (10 to 23) must always be measured
  localparam int LAST_UNMEASURED = 9;

  // 1: above zero, 0: at least zero, -1: any sign
  function automatic int parameter_sign(int index);
    if (index <= 5) return 1;
    if (index <= 9) return 0;
    if (index == 10) return 1;
    if (index <= 15) return -1;
    if (index <= 21) return 1;
    if (index == 22) return -1;
    return 0;
  endfunction

  real value [0:NAMES-1];
  int given_at [0:NAMES-1];
  bit measured [0:NAMES-1];
  string parameter_file;

  // what the measured parameters allow: reads, switch settling after a wake, sleep currents
  bit access_measured, switches_measured, retention_measured, always_on_measured;

  // block terms, SI units
  real t_decode_wordline;  // timing and decoder: CLK 50% to WL 50%, one row driver on an extracted wordline
  real t_sense_enable;     // timing block's delay chain: WL 50% to SAE 50%
  real t_sense_output;     // sense amplifier in the extracted column: SAE 50% to Q 50% through latch, buffer and isolation gate
  real c_bitline;          // extracted column: capacitance of one bitline with its 16 cells
  real i_cell_read;        // bitcell at the corner: BL current with WL and BL at VDD, the read node at 0
  real v_split;            // sense amplifier in the extracted column: split it needs, five offset sigmas
  real t_footer_on;        // power switch with the array's VSSA load: FTR 50% to VSSA below 20 mV from the sleep VSSA
  real t_header_on;        // power switch with VDDP's decoupling and periphery: HDR_B 50% to VDDP within 1% of final
  real i_header_off;       // power switch in sleep: header off current with VDDP at 0
  real i_always_on_leak;   // sequencer, isolation gates and wordline clamps in sleep: VDDC current
  real margin_k, margin_a1, margin_a2, margin_a3, margin_a4, margin_a5;  // margin_model's fit at the corner
  real vth_p, vth_n, vth_ax, sigma_p, sigma_n, sigma_ax, body_n;      // margin_model's thresholds, sigmas, body slope
  real vssa_read;          // access bench: VSSA peak during a read of a whole word

  // composed figures
  real t_bitline;          // c_bitline * v_split / i_cell_read
  real t_access_wordline;  // WL to Q, the access row's figure
  real t_access_clock;     // CLK to Q
  real i_retention;        // VDD pin in settled sleep
  real i_always_on;        // VDDC pin in settled sleep
  real vssa_sleep;         // settled sleep VSSA, where the array's current into VSSA meets the clamp's and footer's
  real i_cell_leak;        // VDD current of one bitcell at vssa_sleep
  real i_column_leak;      // VDD current of one column's bitline paths at vssa_sleep
  real i_clamp_sleep, i_footer_sleep;  // clamp and footer currents at vssa_sleep

  // sleep currents against VSSA, from the DC sweeps of the +sleep file: one bitcell's VDD and VSSA
  // currents, one column's bitline paths' VDD and VSSA currents, the clamp's and the footer's
  localparam int SLEEP_ROWS = 201;
  localparam int SLEEP_COLUMNS = 7;
  real sleep_table [0:SLEEP_ROWS-1][0:SLEEP_COLUMNS-1];
  int sleep_rows;
  string sleep_file;
  real margin_mean, margin_sigma, margin_m4s, supply_low_end;
  logic read_fail;
  logic sense_fail;
  logic parameters_loaded = 1'b0;

  logic HDR_B, FTR, ISO;
  logic [BITS-1:0] memory [0:WORDS-1];
  logic [BITS-1:0] q_latch;
  logic access_taken;
  int accesses;
  int read_token;
  realtime footer_on_at, header_on_at, pd_fall_at;
  logic waking;
  real t_wake;

  logic [31+BITS:0] completion;  // read token, then data

  dubhe_sequencer sequencer (
    .CLK   (CLK),
    .RST_N (RST_N),
    .PD    (PD),
    .HDR_B (HDR_B),
    .FTR   (FTR),
    .ISO   (ISO),
    .READY (READY)
  );

  // parameter file

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name_start(byte c);
    return (c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || c == "_";
  endfunction

  function automatic string trimmed(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // a line less its comment and surrounding space
  function automatic string content(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return trimmed(line.substr(0, i - 1));
    return trimmed(line);
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0 || !is_name_start(text[0])) return 0;
    for (int i = 1; i < text.len(); i++)
      if (!is_name_start(text[i]) && !is_digit(text[i])) return 0;
    return 1;
  endfunction

  // decimal number: sign, digits with an optional point, optional exponent
  function automatic bit is_number(string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // composed figures of unmeasured parameters: not a number, so that no reader takes them for zero
  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  function automatic bit all_measured(int first, int last);
    for (int i = first; i <= last; i++)
      if (!measured[i]) return 0;
    return 1;
  endfunction

  function automatic string unmeasured_names(int first, int last);
    string names;
    names = "";
    // an if, not a conditional operator: Icarus 13 crashed on a string-valued one
    for (int i = first; i <= last; i++)
      if (!measured[i]) begin
        if (names.len() == 0) names = parameter_name(i);
        else names = {names, ", ", parameter_name(i)};
      end
    return names;
  endfunction

  function automatic int name_index(string text);
    for (int i = 0; i < NAMES; i++)
      if (parameter_name(i) == text) return i;
    return -1;
  endfunction

  task automatic load_parameters();
    int file, line_number, equals, index;
    string line, body, name, number;
    real number_value;

    if (!$value$plusargs("params=%s", parameter_file))
      $fatal(1, "dubhe_retain_model: no parameter file; give +params=FILE");
    file = $fopen(parameter_file, "r");
    if (file == 0)
      $fatal(1, "dubhe_retain_model: cannot open parameter file %s", parameter_file);

    for (int i = 0; i < NAMES; i++) begin
      given_at[i] = 0;
      measured[i] = 0;
    end
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      body = content(line);
      if (body.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < body.len(); i++)
        if (body[i] == "=") begin
          if (equals >= 0)
            $fatal(1, "dubhe_retain_model: %s line %0d: more than one '=' in \"%s\"", parameter_file, line_number, body);
          equals = i;
        end
      if (equals <= 0 || equals == body.len() - 1)
        $fatal(1, "dubhe_retain_model: %s line %0d: expected 'name = number', got \"%s\"", parameter_file, line_number, body);
      name = trimmed(body.substr(0, equals - 1));
      number = trimmed(body.substr(equals + 1, body.len() - 1));
      if (!is_name(name))
        $fatal(1, "dubhe_retain_model: %s line %0d: \"%s\" is not a parameter name", parameter_file, line_number, name);
      if (number == "unmeasured") begin
        index = name_index(name);
        if (index < 0)
          $fatal(1, "dubhe_retain_model: %s line %0d: unknown parameter %s", parameter_file, line_number, name);
        if (given_at[index] != 0)
          $fatal(1, "dubhe_retain_model: %s line %0d: %s already given on line %0d", parameter_file, line_number, name,
                 given_at[index]);
        if (index > LAST_UNMEASURED)
          $fatal(1, "dubhe_retain_model: %s line %0d: %s must be measured, since the read-failure flag needs it",
                 parameter_file, line_number, name);
        value[index] = not_a_number();
        measured[index] = 0;
        given_at[index] = line_number;
        continue;
      end
      if (!is_number(number))
        $fatal(1, "dubhe_retain_model: %s line %0d: \"%s\" is not a number in SI units", parameter_file, line_number, number);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "dubhe_retain_model: %s line %0d: unknown parameter %s", parameter_file, line_number, name);
      if (given_at[index] != 0)
        $fatal(1, "dubhe_retain_model: %s line %0d: %s already given on line %0d", parameter_file, line_number, name,
               given_at[index]);
      number_value = number.atoreal();
      if (parameter_sign(index) > 0 && !(number_value > 0.0))
        $fatal(1, "dubhe_retain_model: %s line %0d: %s must be above zero, got %s", parameter_file, line_number, name,
               number);
      if (parameter_sign(index) == 0 && number_value < 0.0)
        $fatal(1, "dubhe_retain_model: %s line %0d: %s must not be negative, got %s", parameter_file, line_number,
               name, number);
      value[index] = number_value;
      measured[index] = 1;
      given_at[index] = line_number;
    end
    $fclose(file);

    for (int i = 0; i < NAMES; i++)
      if (given_at[i] == 0)
        $fatal(1, "dubhe_retain_model: %s has no line for %s (after its last line, %0d)", parameter_file, parameter_name(i),
               line_number);

    t_decode_wordline = value[0];
    t_sense_enable = value[1];
    t_sense_output = value[2];
    c_bitline = value[3];
    i_cell_read = value[4];
    v_split = value[5];
    t_footer_on = value[6];
    t_header_on = value[7];
    i_header_off = value[8];
    i_always_on_leak = value[9];
    margin_k = value[10];
    margin_a1 = value[11];
    margin_a2 = value[12];
    margin_a3 = value[13];
    margin_a4 = value[14];
    margin_a5 = value[15];
    vth_p = value[16];
    vth_n = value[17];
    vth_ax = value[18];
    sigma_p = value[19];
    sigma_n = value[20];
    sigma_ax = value[21];
    body_n = value[22];
    vssa_read = value[23];
  endtask

  // sleep sweeps: each line 'vssa cell_vdd cell_vssa paths_vdd paths_vssa clamp footer' in volts and amperes,
  // VSSA rising from 0; without +sleep the sleep VSSA and the retention current are not a number
  task automatic load_sleep_table();
    int file, line_number, found;
    string line, body;
    real row [0:SLEEP_COLUMNS-1];

    sleep_rows = 0;
    if (!$value$plusargs("sleep=%s", sleep_file)) begin
      sleep_file = "";
      return;
    end
    file = $fopen(sleep_file, "r");
    if (file == 0)
      $fatal(1, "dubhe_retain_model: cannot open sleep sweep file %s", sleep_file);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      body = content(line);
      if (body.len() == 0) continue;
      if (!numbers_only(body))
        $fatal(1, "dubhe_retain_model: %s line %0d: \"%s\" is not %0d numbers in SI units", sleep_file, line_number,
               body, SLEEP_COLUMNS);
      found = $sscanf(body, "%f %f %f %f %f %f %f", row[0], row[1], row[2], row[3], row[4], row[5], row[6]);
      if (found != SLEEP_COLUMNS || word_count(body) != SLEEP_COLUMNS)
        $fatal(1, "dubhe_retain_model: %s line %0d: \"%s\" is not %0d numbers in SI units", sleep_file, line_number,
               body, SLEEP_COLUMNS);
      if (sleep_rows == SLEEP_ROWS)
        $fatal(1, "dubhe_retain_model: %s line %0d: more than %0d rows", sleep_file, line_number, SLEEP_ROWS);
      if (sleep_rows == 0 ? row[0] != 0.0 : !(row[0] > sleep_table[sleep_rows - 1][0]))
        $fatal(1, "dubhe_retain_model: %s line %0d: VSSA must start at 0 and rise from row to row", sleep_file,
               line_number);
      // the paths' VSSA current may be of either sign; every other current leaves its supply
      for (int c = 1; c < SLEEP_COLUMNS; c++)
        if (c != 4 && row[c] < 0.0)
          $fatal(1, "dubhe_retain_model: %s line %0d: current %0d must not be negative", sleep_file, line_number, c);
      for (int c = 0; c < SLEEP_COLUMNS; c++) sleep_table[sleep_rows][c] = row[c];
      sleep_rows++;
    end
    $fclose(file);
    if (sleep_rows < 2)
      $fatal(1, "dubhe_retain_model: %s holds %0d rows, at least 2 are needed", sleep_file, sleep_rows);
  endtask

  function automatic bit numbers_only(string text);
    string word;
    int start;
    start = -1;
    for (int i = 0; i <= text.len(); i++)
      if (i == text.len() || is_space(text[i])) begin
        if (start >= 0) begin
          word = text.substr(start, i - 1);
          if (!is_number(word)) return 0;
          start = -1;
        end
      end else if (start < 0) start = i;
    return 1;
  endfunction

  function automatic int word_count(string text);
    int count;
    bit in_word;
    count = 0;
    in_word = 0;
    for (int i = 0; i < text.len(); i++)
      if (is_space(text[i])) in_word = 0;
      else if (!in_word) begin
        in_word = 1;
        count++;
      end
    return count;
  endfunction

  // a column of the sweep at VSSA, linear between rows
  function automatic real sleep_at(int column, real vssa);
    real share;
    for (int r = 1; r < sleep_rows; r++)
      if (vssa <= sleep_table[r][0]) begin
        share = (vssa - sleep_table[r - 1][0]) / (sleep_table[r][0] - sleep_table[r - 1][0]);
        return sleep_table[r - 1][column] + share * (sleep_table[r][column] - sleep_table[r - 1][column]);
      end
    return not_a_number();
  endfunction

  // current into VSSA less the current out of it: the array's cells and paths against clamp and footer
  function automatic real vssa_balance(int r);
    return CELLS * sleep_table[r][2] + COLUMNS * sleep_table[r][4] - sleep_table[r][5] - sleep_table[r][6];
  endfunction

  // the sleep VSSA: the first row where the balance turns negative, linear within that step
  function automatic real settled_vssa();
    real lower, upper;
    if (vssa_balance(0) <= 0.0) return 0.0;
    for (int r = 1; r < sleep_rows; r++) begin
      lower = vssa_balance(r - 1);
      upper = vssa_balance(r);
      if (upper <= 0.0)
        return sleep_table[r - 1][0] + lower / (lower - upper) * (sleep_table[r][0] - sleep_table[r - 1][0]);
    end
    return not_a_number();
  endfunction

  // access, wake and retention terms

  task automatic compose();
    access_measured = all_measured(0, 5);
    switches_measured = all_measured(6, 7);
    retention_measured = all_measured(8, 8);
    always_on_measured = all_measured(9, 9);

    if (access_measured) begin
      t_bitline = c_bitline * v_split / i_cell_read;
      t_access_wordline = t_sense_enable + t_sense_output;
      t_access_clock = t_decode_wordline + t_access_wordline;
      // the delay chain fires SAE whatever the bitlines have reached
      sense_fail = t_bitline > t_sense_enable;
      if (sense_fail)
        $display("dubhe_retain_model: sense failure: the cell needs %0.4g ns for a %0.4g mV split, SAE fires after %0.4g ns",
                 t_bitline * SECONDS_TO_NS, v_split * 1.0e3, t_sense_enable * SECONDS_TO_NS);
    end else begin
      t_bitline = not_a_number();
      t_access_wordline = not_a_number();
      t_access_clock = not_a_number();
      sense_fail = 1'bx;
      $display("dubhe_retain_model: %s marks %s unmeasured: a read stops the simulation", parameter_file,
               unmeasured_names(0, 5));
    end
    if (!switches_measured)
      $display("dubhe_retain_model: %s marks %s unmeasured: a read is timed from its edge, as if the switches had settled, and t_wake is not a number",
               parameter_file, unmeasured_names(6, 7));
    vssa_sleep = not_a_number();
    i_cell_leak = not_a_number();
    i_column_leak = not_a_number();
    i_clamp_sleep = not_a_number();
    i_footer_sleep = not_a_number();
    if (sleep_rows > 0) begin
      vssa_sleep = settled_vssa();
      if (vssa_sleep != vssa_sleep)
        $display("dubhe_retain_model: in %s the clamp and footer never carry the array's current: no sleep VSSA",
                 sleep_file);
      else begin
        i_cell_leak = sleep_at(1, vssa_sleep);
        i_column_leak = sleep_at(3, vssa_sleep);
        i_clamp_sleep = sleep_at(5, vssa_sleep);
        i_footer_sleep = sleep_at(6, vssa_sleep);
      end
    end else
      $display("dubhe_retain_model: no sleep sweep file (+sleep): the sleep VSSA and the retention current are not a number");
    i_retention = retention_measured ? CELLS * i_cell_leak + COLUMNS * i_column_leak + i_header_off : not_a_number();
    i_always_on = always_on_measured ? i_always_on_leak : not_a_number();
    if (!retention_measured || !always_on_measured)
      $display("dubhe_retain_model: %s marks %s unmeasured: the sleep currents that need them are not a number",
               parameter_file, unmeasured_names(8, 9));
  endtask

  // read margin, after model/margin.py's predict and supply_floor

  function automatic real erfc(real x);
    real z, t, tail;
    z = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    tail = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
           t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
           t * (-0.82215223 + t * 0.17087277)))))))));
    return (x >= 0.0) ? tail : 2.0 - tail;
  endfunction

  function automatic real normal_pdf(real x, real mean, real sigma);
    real z;
    z = (x - mean) / sigma;
    return $exp(-0.5 * z * z) / (sigma * SQRT_2PI);
  endfunction

  function automatic real normal_sf(real x, real mean, real sigma);
    return 0.5 * erfc((x - mean) / (sigma * SQRT_2));
  endfunction

  function automatic real read_voltage(real k, real vdd, real vth_access, real vth_pull_down, real vssa, real body);
    real supply;
    supply = vdd - vssa;
    return vssa + k * (supply - vth_access) ** 2 / (2.0 * (supply - (vth_pull_down + body * vssa)));
  endfunction

  function automatic real trip_voltage(real vdd, real vth_pull_up, real vth_pull_down, real vth_access, real vssa);
    return margin_a1 * vdd - margin_a2 * vth_pull_up + margin_a3 * vth_pull_down + margin_a4 * vth_access +
           margin_a5 * vssa;
  endfunction

  real coefficient [0:5];
  real density [0:GRID-1];
  real grid [0:GRID-1];

  // mean of one side; its coefficients on (p, n, ax) of the tripping inverter, then of the read node's, go to coefficient
  task automatic side(input real vdd, input real vssa, input real weak_pull_up, output real mean);
    real supply, x, y, read, trip;
    supply = vdd - vssa;
    x = supply - vth_ax;
    y = supply - (vth_n + body_n * vssa);
    read = read_voltage(margin_k, vdd, vth_ax, vth_n, vssa, body_n);
    read += 0.5 * (margin_k / y * sigma_ax ** 2 + margin_k * x ** 2 / y ** 3 * sigma_n ** 2);
    trip = trip_voltage(vdd, vth_p + weak_pull_up, vth_n, vth_ax, vssa);
    mean = trip - read;
    coefficient[0] = -margin_a2;
    coefficient[1] = margin_a3;
    coefficient[2] = margin_a4;
    coefficient[3] = 0.0;
    coefficient[4] = -margin_k * x ** 2 / (2.0 * y ** 2);
    coefficient[5] = margin_k * x / y;
  endtask

  // min(X1, X2) of jointly Gaussian sides: density P1 + P2 on numpy's grid, trapezoid sums
  task automatic min_of_two(input real mean_1, input real sigma_1, input real mean_2, input real sigma_2,
                            input real correlation, output real mean, output real sigma);
    real spread, low, high, step, total, first, second, conditional_sigma;
    real mean_a, sigma_a, mean_b, sigma_b, conditional_mean;

    if (correlation > 0.999999) correlation = 0.999999;
    if (correlation < -0.999999) correlation = -0.999999;
    spread = 10.0 * ((sigma_1 > sigma_2) ? sigma_1 : sigma_2);
    low = ((mean_1 < mean_2) ? mean_1 : mean_2) - spread;
    high = ((mean_1 > mean_2) ? mean_1 : mean_2) + spread;
    step = (high - low) / (GRID - 1);
    for (int i = 0; i < GRID; i++) begin
      grid[i] = (i == GRID - 1) ? high : low + i * step;
      density[i] = 0.0;
    end

    for (int part = 0; part < 2; part++) begin
      mean_a = part ? mean_2 : mean_1;
      sigma_a = part ? sigma_2 : sigma_1;
      mean_b = part ? mean_1 : mean_2;
      sigma_b = part ? sigma_1 : sigma_2;
      conditional_sigma = sigma_b * $sqrt(1.0 - correlation ** 2);
      for (int i = 0; i < GRID; i++) begin
        conditional_mean = mean_b + correlation * sigma_b / sigma_a * (grid[i] - mean_a);
        density[i] += normal_pdf(grid[i], mean_a, sigma_a) * normal_sf(grid[i], conditional_mean, conditional_sigma);
      end
    end

    total = 0.0;
    first = 0.0;
    for (int i = 0; i < GRID - 1; i++) begin
      total += 0.5 * (density[i] + density[i + 1]) * (grid[i + 1] - grid[i]);
      first += 0.5 * (grid[i] * density[i] + grid[i + 1] * density[i + 1]) * (grid[i + 1] - grid[i]);
    end
    mean = first / total;
    second = 0.0;
    for (int i = 0; i < GRID - 1; i++)
      second += 0.5 * ((grid[i] - mean) ** 2 * density[i] + (grid[i + 1] - mean) ** 2 * density[i + 1]) *
                (grid[i + 1] - grid[i]);
    sigma = $sqrt(second / total);
  endtask

  task automatic predict(input real vdd, input real vssa, input real weak_pull_up, output real mean,
                         output real sigma);
    real sigmas [0:5];
    real on_q [0:5];
    real on_q_aligned [0:5];
    real on_qb [0:5];
    real mean_q, mean_qb, sigma_q, sigma_qb, covariance, correlation;

    for (int i = 0; i < 6; i += 3) begin
      sigmas[i] = sigma_p;
      sigmas[i + 1] = sigma_n;
      sigmas[i + 2] = sigma_ax;
    end
    // q holds 0: qb's inverter trips, q is read
    side(vdd, vssa, 0.0, mean_q);
    for (int i = 0; i < 6; i++) on_q[i] = coefficient[i];
    // qb holds 0: q's inverter, with the weak pull-up, trips
    side(vdd, vssa, weak_pull_up, mean_qb);
    for (int i = 0; i < 6; i++) on_qb[i] = coefficient[i];
    for (int i = 0; i < 6; i++) on_q_aligned[i] = on_q[(i + 3) % 6];
    sigma_q = 0.0;
    sigma_qb = 0.0;
    covariance = 0.0;
    for (int i = 0; i < 6; i++) begin
      sigma_q += (on_q_aligned[i] * sigmas[i]) ** 2;
      sigma_qb += (on_qb[i] * sigmas[i]) ** 2;
      covariance += on_q_aligned[i] * on_qb[i] * sigmas[i] ** 2;
    end
    sigma_q = $sqrt(sigma_q);
    sigma_qb = $sqrt(sigma_qb);
    correlation = covariance / (sigma_q * sigma_qb);
    min_of_two(mean_q, sigma_q, mean_qb, sigma_qb, correlation, mean, sigma);
  endtask

  // below the end of equation 8's range the model holds no margin, and supply_floor puts the floor there
  task automatic evaluate_margin();
    real supply;
    logic failed;
    supply = VDD - VSS;
    supply_low_end = ((vth_ax > vth_n + body_n * vssa_read) ? vth_ax : vth_n + body_n * vssa_read) + vssa_read + 0.02;
    if (supply < supply_low_end) begin
      margin_mean = 0.0;
      margin_sigma = 0.0;
      margin_m4s = 0.0;
      failed = 1'b1;
    end else begin
      predict(supply, vssa_read, 0.0, margin_mean, margin_sigma);
      margin_m4s = margin_mean - 4.0 * margin_sigma;
      failed = !(margin_m4s > 0.0);
    end
    if (failed !== read_fail) begin
      if (failed && supply < supply_low_end)
        $display("dubhe_retain_model: read failure at %0.3f ns: VDD %0.4f V is below the margin model's range, which ends at %0.4f V",
                 $realtime, supply, supply_low_end);
      else if (failed)
        $display("dubhe_retain_model: read failure at %0.3f ns: VDD %0.4f V, read margin mean minus 4 sigma %0.2f mV",
                 $realtime, supply, margin_m4s * 1.0e3);
      else if (read_fail === 1'b1)
        $display("dubhe_retain_model: reads valid again at %0.3f ns: VDD %0.4f V, read margin mean minus 4 sigma %0.2f mV",
                 $realtime, supply, margin_m4s * 1.0e3);
    end
    read_fail = failed;
  endtask

  // the margin waits for the bench's own time-0 assignments, so that it is not flagged at VDD = 0
  initial begin
    read_fail = 1'bx;
    load_parameters();
    load_sleep_table();
    compose();
    #0 evaluate_margin();
    parameters_loaded = 1'b1;
  end

  always @(VDD or VSS)
    if (parameters_loaded) evaluate_margin();

  // wake: switch settling against the sequencer's steps

  initial begin
    footer_on_at = 0.0;
    header_on_at = 0.0;
    pd_fall_at = 0.0;
    waking = 1'b0;
    t_wake = 0.0;
  end

  always @(posedge FTR) footer_on_at = $realtime;
  always @(negedge HDR_B) header_on_at = $realtime;

  function automatic realtime periphery_ready();
    realtime footer_ready, header_ready;
    if (!switches_measured) return 0.0;
    footer_ready = footer_on_at + t_footer_on * SECONDS_TO_NS;
    header_ready = header_on_at + t_header_on * SECONDS_TO_NS;
    return (footer_ready > header_ready) ? footer_ready : header_ready;
  endfunction

  // accesses

  // READY here is its value before the edge, since the sequencer's state changes by nonblocking assignment
  // Icarus 13 gave $isunknown({CE, WE, A}) = 1 with every bit known, so the controls are gathered first
  always @(posedge CLK) begin : access
    realtime start;
    logic [BITS-1:0] data;
    logic [5:0] controls;
    controls = {CE, WE, A};
    access_taken = 1'b0;
    if (READY === 1'b1 && CE !== 1'b0) begin
      access_taken = 1'b1;
      accesses++;
      if ($isunknown(controls)) begin
        $display("dubhe_retain_model: unknown CE, WE or A at %0.3f ns: every word is lost", $realtime);
        for (int i = 0; i < WORDS; i++) memory[i] = 'x;
        read_token++;
        q_latch = 'x;
      end else if (WE) begin
        memory[A] = D;
      end else begin
        if (!access_measured)
          $fatal(1, "dubhe_retain_model: a read at %0.3f ns needs %s, which %s marks unmeasured", $realtime,
                 unmeasured_names(0, 5), parameter_file);
        read_token++;
        q_latch = 'x;
        data = (read_fail !== 1'b0 || sense_fail) ? 'x : memory[A];
        start = periphery_ready();
        if (start < $realtime) start = $realtime;
        completion <= #(start - $realtime + t_access_clock * SECONDS_TO_NS) {read_token[31:0], data};
      end
    end
  end

  always @(completion)
    if (completion[31+BITS:BITS] == read_token) begin
      q_latch = completion[BITS-1:0];
      if (waking) begin
        t_wake = switches_measured ? ($realtime - pd_fall_at) / SECONDS_TO_NS : not_a_number();
        waking = 1'b0;
      end
    end

  // a wake is timed from the PD fall that requests it to the end of the first read
  always @(negedge PD)
    if (ISO === 1'b1) begin
      pd_fall_at = $realtime;
      waking = 1'b1;
    end

  always @(posedge PD or negedge RST_N) waking = 1'b0;

  // the sense amplifier's output latch is cleared while isolated, and a read in flight is lost
  always @(ISO)
    if (ISO !== 1'b0) begin
      read_token++;
      q_latch = '0;
    end

  initial begin
    accesses = 0;
    read_token = 0;
    access_taken = 1'b0;
    q_latch = '0;
    completion = '0;
  end

  // isolation AND gates on Q
  assign Q = ISO ? '0 : q_latch;

endmodule
