// ------------------------------------------------------------------------------
// javel_model_tb.sv   Runs the channel model on the ramp or the tone
// ------------------------------------------------------------------------------

module javel_model_tb;

  localparam int UNITS       = 15;
  localparam int ORDER       = 5;
  localparam int LATENCY_MAX = 4;
  localparam int HOLD        = 8;
  localparam int RESET_EDGES = 5;    // reset released in the low half before edge 5

  // ------------------------------------------------------------------------------
  // Run settings
  // ------------------------------------------------------------------------------
  string       mode, parameter_path, output_path;
  int          edges;
  longint      seed_value;
  logic        tone_mode;
  logic        held_mode;
  logic        noise_enable;
  logic [63:0] seed;

  // ------------------------------------------------------------------------------
  // Model parameters
  // ------------------------------------------------------------------------------
  real period, delay, tau_p, tau_n, tau2_p, tau2_n;
  int  latency_clocks;
  real unit_current [UNITS];
  real isi_p        [UNITS];
  real isi_n        [UNITS];
  real tia_p        [ORDER + 1];
  real tia_n        [ORDER + 1];
  real noise_white, noise_flicker, ref_white, ref_flicker;
  real source_white_a   [UNITS];
  real source_flicker_a [UNITS];
  real source_white_b   [UNITS];
  real source_flicker_b [UNITS];

  real values [string];
  bit  taken  [string];

  // ------------------------------------------------------------------------------
  // Code sources and model
  // ------------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  ramp_code, tone_code, code;
  real         differential;

  javel_ramp #(.HOLD(HOLD)) ramp (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (ramp_code)
  );

  javel_tone tone (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (tone_code)
  );

  assign code = tone_mode ? tone_code : ramp_code;

  javel_model #(
    .UNITS       (UNITS),
    .LATENCY_MAX (LATENCY_MAX),
    .ORDER       (ORDER)
  ) model (
    .clk            (clk),
    .rst_n          (rst_n),
    .code           (code),
    .noise_enable   (noise_enable),
    .seed           (seed),
    .held           (held_mode),
    .period         (period),
    .latency_clocks (latency_clocks),
    .delay          (delay),
    .tau_p          (tau_p),
    .tau_n          (tau_n),
    .tau2_p         (tau2_p),
    .tau2_n         (tau2_n),
    .unit_current   (unit_current),
    .isi_p          (isi_p),
    .isi_n          (isi_n),
    .tia_p          (tia_p),
    .tia_n          (tia_n),
    .noise_white    (noise_white),
    .noise_flicker  (noise_flicker),
    .ref_white      (ref_white),
    .ref_flicker    (ref_flicker),
    .source_white_a   (source_white_a),
    .source_flicker_a (source_flicker_a),
    .source_white_b   (source_white_b),
    .source_flicker_b (source_flicker_b),
    .differential   (differential)
  );

  // ------------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------------
  // Fields are split and numbers are checked here, because $sscanf takes a
  // prefix such as 1.2 from 1.2.3 without an error.
  function automatic void split(input string line, ref string fields [$]);
    string field;
    fields.delete();
    field = "";
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] inside {" ", "\t", "\n", "\r"}) begin
        if (field.len() > 0)
          fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(line[index])};
      end
    end
    if (field.len() > 0)
      fields.push_back(field);
  endfunction

  function automatic bit is_number(input string text);
    int index, digits, exponent_digits;
    index  = 0;
    digits = 0;
    if (index < text.len() && text[index] inside {"+", "-"})
      index++;
    while (index < text.len() && text[index] inside {["0":"9"]}) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] inside {["0":"9"]}) begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (index < text.len() && text[index] inside {"e", "E"}) begin
      index++;
      exponent_digits = 0;
      if (index < text.len() && text[index] inside {"+", "-"})
        index++;
      while (index < text.len() && text[index] inside {["0":"9"]}) begin
        index++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 1'b0;
    end
    return index == text.len();
  endfunction

  task automatic read_parameters(input string path);
    int    file, line_number;
    string line;
    string fields [$];
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "javel_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line, fields);
      if (fields.size() == 0)
        continue;
      if (fields.size() != 2)
        $fatal(1, "javel_model: %s line %0d is not 'name value'", path, line_number);
      value = fields[1].atoreal();
      if (!is_number(fields[1]) || value - value != 0.0)
        $fatal(1, "javel_model: %s line %0d, %s has no numeric value (%s)", path, line_number, fields[0], fields[1]);
      if (values.exists(fields[0]))
        $fatal(1, "javel_model: %s line %0d repeats %s", path, line_number, fields[0]);
      values[fields[0]] = value;
    end
    $fclose(file);
  endtask

  function automatic real take(input string name);
    if (!values.exists(name))
      $fatal(1, "javel_model: parameter %s is missing", name);
    taken[name] = 1'b1;
    return values[name];
  endfunction

  task automatic apply_parameters();
    real latency;

    period        = take("period_s");
    latency       = take("latency_clocks");
    delay         = take("delay_s");
    tau_p         = take("tau_p_s");
    tau_n         = take("tau_n_s");
    tau2_p        = take("tau2_p_s");
    tau2_n        = take("tau2_n_s");
    noise_white   = take("noise_white_v2_per_hz");
    noise_flicker = take("noise_flicker_v2");
    ref_white     = take("ref_white_per_hz");
    ref_flicker   = take("ref_flicker");
    for (int unit = 0; unit < UNITS; unit++) begin
      unit_current[unit] = take($sformatf("unit_current_a_%0d", unit));
      isi_p[unit]        = take($sformatf("unit_isi_p_%0d", unit));
      isi_n[unit]        = take($sformatf("unit_isi_n_%0d", unit));
      source_white_a[unit]   = take($sformatf("source_white_a_%0d", unit));
      source_flicker_a[unit] = take($sformatf("source_flicker_a_%0d", unit));
      source_white_b[unit]   = take($sformatf("source_white_b_%0d", unit));
      source_flicker_b[unit] = take($sformatf("source_flicker_b_%0d", unit));
    end
    for (int power = 0; power <= ORDER; power++) begin
      tia_p[power] = take($sformatf("tia_p_c%0d", power));
      tia_n[power] = take($sformatf("tia_n_c%0d", power));
    end
    foreach (values[name])
      if (!taken.exists(name))
        $fatal(1, "javel_model: unknown parameter %s", name);

    // ranges
    if (latency != $floor(latency) || latency < 0 || latency > LATENCY_MAX)
      $fatal(1, "javel_model: latency_clocks must be a whole number from 0 to %0d", LATENCY_MAX);
    latency_clocks = $rtoi(latency);
    if (!(period > 0.0))
      $fatal(1, "javel_model: period_s must be positive");
    if (!(delay >= 0.0 && delay < period))
      $fatal(1, "javel_model: delay_s must lie from 0 to below period_s");
    if (!(tau_p > 0.0 && tau_n > 0.0))
      $fatal(1, "javel_model: tau_p_s and tau_n_s must be positive");
    if (!(tau2_p >= 0.0 && tau2_p < tau_p && tau2_n >= 0.0 && tau2_n < tau_n))
      $fatal(1, "javel_model: tau2_p_s and tau2_n_s must lie from 0 to below tau_p_s and tau_n_s");
    for (int unit = 0; unit < UNITS; unit++)
      if (!(unit_current[unit] > 0.0 && isi_p[unit] > -1.0 && isi_n[unit] > -1.0))
        $fatal(1, "javel_model: unit %0d needs a positive current and ISI above -1", unit);
    if (noise_white < 0.0 || noise_flicker < 0.0 || ref_white < 0.0 || ref_flicker < 0.0)
      $fatal(1, "javel_model: noise densities must not be negative");
    for (int unit = 0; unit < UNITS; unit++)
      if (source_white_a[unit] < 0.0 || source_flicker_a[unit] < 0.0
          || source_white_b[unit] < 0.0 || source_flicker_b[unit] < 0.0)
        $fatal(1, "javel_model: unit %0d has a negative source noise density", unit);
  endtask

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------
  initial begin
    int file;

    if (!$value$plusargs("mode=%s", mode) || !(mode == "ramp" || mode == "tone" || mode == "held"))
      $fatal(1, "javel_model: give +mode=ramp, +mode=tone or +mode=held");
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "javel_model: give +params=FILE");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "javel_model: give +out=FILE");
    if (!$value$plusargs("edges=%d", edges) || edges <= 0)
      $fatal(1, "javel_model: give +edges=N with N above 0");
    tone_mode    = (mode == "tone");
    held_mode    = (mode == "held");
    noise_enable = (tone_mode || held_mode) && !$test$plusargs("noiseless");
    seed_value   = 0;
    if ((tone_mode || held_mode) && !$value$plusargs("seed=%d", seed_value))
      $fatal(1, "javel_model: tone and held modes need +seed=N");
    seed = 64'(seed_value);

    read_parameters(parameter_path);
    apply_parameters();

    file = $fopen(output_path, "w");
    if (file == 0)
      $fatal(1, "javel_model: cannot write %s", output_path);
    $fwrite(file, "# edge code differential_v\n");

    // Each line holds the output at the edge and the code that the source
    // presents after it.
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      if (edge_index == RESET_EDGES)
        rst_n = 1'b1;
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      $fwrite(file, "%0d %0d %.12e\n", edge_index, code, differential);
    end
    $fclose(file);
    $finish;
  end

endmodule
