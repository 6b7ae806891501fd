package model_parameters;

  localparam int STAGES = 6;
  localparam real HALF_PERIOD_NS = 50.0;

  real vref;
  real sample_delay_ns;
  real sample_lag_linear_ns;
  real sample_lag_square_ns;
  real sample_cubic;
  real decide_ns;
  real reset_ns;

  real upper [1:STAGES];
  real lower [1:STAGES];
  real offset [1:STAGES];
  real gain [1:STAGES];
  real cubic [1:STAGES];
  real dac_high [1:STAGES];
  real dac_low [1:STAGES];
  real swing [1:STAGES];
  real noise [1:STAGES];

  real flash_high;
  real flash_mid;
  real flash_low;
  real flash_noise;

  bit noise_on;
  int seed;
  bit parameters_ready;

  // lines of the parameter file
  string parameter_file;
  string file_names [$];
  real   file_values [$];
  int    file_lines [$];
  bit    file_used [$];
  string missing_names [$];

  function automatic string stage_name(int stage, string field);
    return $sformatf("stage%0d_%s", stage, field);
  endfunction

  function automatic string without_newline(string line);
    int last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == "\r"))
      last--;
    return line.substr(0, last);
  endfunction

  function automatic real value_of(string name);
    for (int i = 0; i < file_names.size(); i++)
      if (file_names[i] == name) begin
        file_used[i] = 1'b1;
        return file_values[i];
      end
    missing_names.push_back(name);
    return 0.0;
  endfunction

  // one noise stream a stage, so the draws do not depend on the order of the stages at an edge
  function automatic int noise_seed(int index);
    return 8 * seed + index;
  endfunction

  // options +name=value
  function automatic bit has_option(string name);
    string text;
    return $value$plusargs({name, "=%s"}, text);
  endfunction

  function automatic real real_option(string name, real fallback);
    string text;
    string rest;
    real   number;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%f%s", number, rest) != 1)
      $fatal(1, "cannot read +%s=%s as a number", name, text);
    return number;
  endfunction

  function automatic int int_option(string name, int fallback);
    string text;
    string rest;
    int    number;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%d%s", number, rest) != 1)
      $fatal(1, "cannot read +%s=%s as an integer", name, text);
    return number;
  endfunction

  task automatic read_parameters(input string path);
    int    fd;
    int    number;
    int    count;
    string line;
    string name;
    string rest;
    real   value;

    parameter_file = path;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_parameters: cannot open %s", path);

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2)
        $fatal(1, "model_parameters: %s:%0d: expected a name and a number, read '%s'", path, number,
               without_newline(line));
      foreach (file_names[i])
        if (file_names[i] == name)
          $fatal(1, "model_parameters: %s:%0d: %s is also given on line %0d", path, number, name,
                 file_lines[i]);
      file_names.push_back(name);
      file_values.push_back(value);
      file_lines.push_back(number);
      file_used.push_back(1'b0);
    end
    $fclose(fd);

    vref            = value_of("vref");
    sample_delay_ns = value_of("sample_delay_ns");
    sample_lag_linear_ns = value_of("sample_lag_linear_ns");
    sample_lag_square_ns = value_of("sample_lag_square_ns");
    sample_cubic = value_of("sample_cubic");
    decide_ns       = value_of("decide_ns");
    reset_ns        = value_of("reset_ns");

    for (int k = 1; k <= STAGES; k++) begin
      upper[k]    = value_of(stage_name(k, "upper"));
      lower[k]    = value_of(stage_name(k, "lower"));
      offset[k]   = value_of(stage_name(k, "offset"));
      gain[k]     = value_of(stage_name(k, "gain"));
      cubic[k]    = value_of(stage_name(k, "cubic"));
      dac_high[k] = value_of(stage_name(k, "dac_high"));
      dac_low[k]  = value_of(stage_name(k, "dac_low"));
      swing[k]    = value_of(stage_name(k, "swing"));
      noise[k]    = value_of(stage_name(k, "noise"));
    end

    flash_high  = value_of("flash_high");
    flash_mid   = value_of("flash_mid");
    flash_low   = value_of("flash_low");
    flash_noise = value_of("flash_noise");

    foreach (file_names[i])
      if (!file_used[i])
        $fatal(1, "model_parameters: %s:%0d: unknown parameter %s", path, file_lines[i],
               file_names[i]);
    foreach (missing_names[i])
      $display("model_parameters: %s gives no value for %s", path, missing_names[i]);
    if (missing_names.size() > 0)
      $fatal(1, "model_parameters: %s lacks %0d parameters", path, missing_names.size());

    // ranges the event scheduling relies on
    if (vref <= 0.0)
      $fatal(1, "model_parameters: %s: vref must be positive", path);
    if (sample_delay_ns <= -HALF_PERIOD_NS || sample_delay_ns >= decide_ns)
      $fatal(1, "model_parameters: %s: sample_delay_ns must lie within half a period before the edge and decide_ns after it",
             path);
    if (decide_ns >= HALF_PERIOD_NS)
      $fatal(1, "model_parameters: %s: decide_ns must be shorter than half a clock period", path);
    if (reset_ns <= 0.0 || reset_ns >= HALF_PERIOD_NS)
      $fatal(1, "model_parameters: %s: reset_ns must lie between 0 and half a clock period", path);
    for (int k = 1; k <= STAGES; k++) begin
      if (swing[k] <= 0.0)
        $fatal(1, "model_parameters: %s: %s must be positive", path, stage_name(k, "swing"));
      if (noise[k] < 0.0)
        $fatal(1, "model_parameters: %s: %s must not be negative", path, stage_name(k, "noise"));
    end
    if (flash_noise < 0.0)
      $fatal(1, "model_parameters: %s: flash_noise must not be negative", path);
  endtask

  // a moving input is sampled earlier the larger its level, by sample_lag_linear_ns per volt and
  // sample_lag_square_ns per volt squared, against the instant of a zero input
  function automatic real sampling_instant_ns(real edge_ns, real level);
    return edge_ns + sample_delay_ns - sample_lag_linear_ns * level - sample_lag_square_ns * level ** 2;
  endfunction

endpackage
