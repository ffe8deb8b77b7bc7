// ============================================================================
// tahfold_model.sv: real-number model of the converter
// ============================================================================
`timescale 1ps / 1fs

module tahfold_model;

  localparam real PI        = 3.14159265358979323846;
  localparam int  PHASES    = 16;
  localparam int  FOLDERS   = 4;
  localparam int  COARSE    = 3;
  localparam int  MAX_NODES = 24;
  localparam int  MAX_LEVELS = 16;
  localparam int  POSITIONS = 4;
  localparam int  WARMUP    = 3;
  localparam int  LATENCY   = 3;
  localparam int  SUBSTEPS  = 256;

  // --------------------------------------------------------------------------
  // Run settings and parameter file
  // --------------------------------------------------------------------------
  real   param [string];
  string params_path;
  string output_path;
  string trace_path;
  int    trace;
  string input_kind;
  int    mode;
  int    samples;
  int    signal_bin;
  real   step_lsb;
  longint unsigned seed;

  function automatic real value(input string name);
    if (!param.exists(name))
      $fatal(1, "model: parameter %s is missing from %s", name, params_path);
    return param[name];
  endfunction

  task automatic read_parameters();
    int    file;
    int    count;
    string name;
    real   number;

    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "model: can't open %s", params_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, number);
      if (count == 2)
        param[name] = number;
      else if (count > 0)
        $fatal(1, "model: unreadable line after %s in %s", name, params_path);
    end
    $fclose(file);
  endtask

  // --------------------------------------------------------------------------
  // Seeded Gaussian noise
  // --------------------------------------------------------------------------
  // splitmix64 and Box-Muller, so a seed gives the same record everywhere
  function automatic real uniform();
    longint unsigned z;
    seed = seed + 64'h9E3779B97F4A7C15;
    z = seed;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // --------------------------------------------------------------------------
  // Model parameters of the selected mode
  // --------------------------------------------------------------------------
  real period;
  real track_delay;
  int  track_levels;
  real track_level [MAX_LEVELS];
  real track_tau [MAX_LEVELS];
  real track_pedestal [MAX_LEVELS];
  real settle_fast [POSITIONS];
  real settle_slow [POSITIONS];
  real kick_up;
  real kick_down;
  real kick_tau;
  real th_noise;
  real folder_noise;
  real source_vrefl;
  real source_vrefh;
  real lsb;
  real tap [COARSE];
  real threshold [PHASES + COARSE];
  int  nodes [PHASES];
  real node_x [PHASES][MAX_NODES];
  real node_y [PHASES][MAX_NODES];
  real node_s [PHASES][MAX_NODES];

  task automatic load_mode();
    string prefix;

    prefix       = $sformatf("m%0d", mode);
    period       = (mode == 200) ? 5e-9 : 20e-9;
    track_delay  = value("track_delay");
    track_levels = int'(value("track_levels"));
    if (track_levels < 2 || track_levels > MAX_LEVELS)
      $fatal(1, "model: the track table has %0d levels", track_levels);
    for (int i = 0; i < track_levels; i++) begin
      track_level[i]    = value($sformatf("track_level_%0d", i));
      track_tau[i]      = value($sformatf("track_tau_%0d", i));
      track_pedestal[i] = value($sformatf("track_pedestal_%0d", i));
      if (track_tau[i] <= 0.0)
        $fatal(1, "model: track_tau_%0d is not positive", i);
      if (i > 0 && track_level[i] <= track_level[i - 1])
        $fatal(1, "model: track levels are not in order");
    end
    th_noise     = value("th_noise");
    source_vrefl = value("source_vrefl");
    source_vrefh = value("source_vrefh");
    lsb          = (source_vrefh - source_vrefl) / 64.0;
    for (int a = 0; a < POSITIONS; a++) begin
      settle_slow[a] = value($sformatf("%s_settle_slow_%0d", prefix, a));
      settle_fast[a] = value($sformatf("%s_settle_fast_%0d", prefix, a));
      if (settle_fast[a] < 0.0 || settle_slow[a] <= settle_fast[a])
        $fatal(1, "model: settling time constants of position %0d are out of order", a);
    end
    folder_noise = value({prefix, "_folder_noise"});
    kick_up      = value({prefix, "_kick_up"});
    kick_down    = value({prefix, "_kick_down"});
    kick_tau     = value({prefix, "_kick_tau"});
    if (kick_tau <= 0.0)
      $fatal(1, "model: %s_kick_tau is not positive", prefix);
    for (int k = 0; k < COARSE; k++)
      tap[k] = value($sformatf("tap%0d", 16 * (k + 1)));
    for (int c = 0; c < PHASES + COARSE; c++)
      threshold[c] = value($sformatf("%s_threshold_%0d", prefix, c));
    for (int p = 0; p < PHASES; p++) begin
      nodes[p] = int'(value($sformatf("%s_phase_%0d_nodes", prefix, p)));
      if (nodes[p] < 2 || nodes[p] > MAX_NODES)
        $fatal(1, "model: phase %0d has %0d nodes", p, nodes[p]);
      for (int i = 0; i < nodes[p]; i++) begin
        node_x[p][i] = value($sformatf("%s_phase_%0d_x_%0d", prefix, p, i));
        node_y[p][i] = value($sformatf("%s_phase_%0d_y_%0d", prefix, p, i));
        node_s[p][i] = value($sformatf("%s_phase_%0d_s_%0d", prefix, p, i));
        if (i > 0 && node_x[p][i] <= node_x[p][i - 1])
          $fatal(1, "model: nodes of phase %0d are not in order", p);
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Input
  // --------------------------------------------------------------------------
  // Same sources as the sine and ramp testbenches: sample k is taken at
  // (k + 0.5) period, and the ramp's sample WARMUP sits 1/8 LSB above VREFL.
  function automatic real vin(input real time_s);
    real step;
    if (input_kind == "ramp") begin
      step = step_lsb * lsb;
      return source_vrefl + step / 2.0 - WARMUP * step - step / 2.0 + step * time_s / period;
    end
    return (source_vrefl + source_vrefh) / 2.0
         + 31.0 * lsb * $sin(2.0 * PI * signal_bin * time_s / (samples * period));
  endfunction

  // --------------------------------------------------------------------------
  // Phase transfer
  // --------------------------------------------------------------------------
  // Cubic Hermite pieces through the measured crossings (zero, measured
  // slope) and the extremes between them (measured swing, zero slope).
  function automatic real phase_static(input int p, input real v);
    int  i;
    real h, u, h00, h10, h01, h11;
    if (v <= node_x[p][0])
      return node_y[p][0];
    if (v >= node_x[p][nodes[p] - 1])
      return node_y[p][nodes[p] - 1];
    i = 0;
    while (v >= node_x[p][i + 1])
      i++;
    h   = node_x[p][i + 1] - node_x[p][i];
    u   = (v - node_x[p][i]) / h;
    h00 = 2.0 * u * u * u - 3.0 * u * u + 1.0;
    h10 = u * u * u - 2.0 * u * u + u;
    h01 = -2.0 * u * u * u + 3.0 * u * u;
    h11 = u * u * u - u * u;
    return h00 * node_y[p][i] + h10 * h * node_s[p][i]
         + h01 * node_y[p][i + 1] + h11 * h * node_s[p][i + 1];
  endfunction

  // --------------------------------------------------------------------------
  // Track table
  // --------------------------------------------------------------------------
  // Linear in the held level between the measured levels, flat outside
  function automatic real track_table(input real v, input bit pedestal);
    int  i;
    real u;
    if (v <= track_level[0])
      return pedestal ? track_pedestal[0] : track_tau[0];
    if (v >= track_level[track_levels - 1])
      return pedestal ? track_pedestal[track_levels - 1] : track_tau[track_levels - 1];
    i = 0;
    while (v >= track_level[i + 1])
      i++;
    u = (v - track_level[i]) / (track_level[i + 1] - track_level[i]);
    if (pedestal)
      return track_pedestal[i] + u * (track_pedestal[i + 1] - track_pedestal[i]);
    return track_tau[i] + u * (track_tau[i + 1] - track_tau[i]);
  endfunction

  // --------------------------------------------------------------------------
  // Analog state
  // --------------------------------------------------------------------------
  // Each phase settles through two poles, the slow one first, so preamp
  // holds the preamp output in phase units that the thresholds apply to.
  // The core input lags a jump of the held node by a share of the jump that
  // decays with kick_tau. memory is the held node through that time constant.
  real now;
  real vhold;
  real memory;
  real phase [PHASES];
  real preamp [PHASES];
  real noise_folder [FOLDERS];

  // Exact exponential steps for a target held over each step: the held node
  // follows vin with the time constant of its level while tracking, and the
  // two poles of every phase follow the static value of the held node.
  task automatic advance(input real finish, input bit tracking);
    real dt, track_factor, kick_factor, core, target, slow_error, fast_error;
    real slow_factor [POSITIONS];
    real fast_factor [POSITIONS];
    real coupling [POSITIONS];
    int  steps, a;
    steps = $rtoi((finish - now) / (period / SUBSTEPS) + 0.5);
    if (steps < 1)
      steps = 1;
    dt = (finish - now) / steps;
    kick_factor = $exp(-dt / kick_tau);
    for (a = 0; a < POSITIONS; a++) begin
      slow_factor[a] = $exp(-dt / settle_slow[a]);
      fast_factor[a] = (settle_fast[a] > 0.0) ? $exp(-dt / settle_fast[a]) : 0.0;
      coupling[a]    = settle_slow[a] / (settle_slow[a] - settle_fast[a]);
    end
    for (int n = 0; n < steps; n++) begin
      if (tracking) begin
        track_factor = $exp(-dt / track_table(vhold, 1'b0));
        vhold = vin(now + dt / 2.0) + (vhold - vin(now + dt / 2.0)) * track_factor;
      end
      memory = vhold + (memory - vhold) * kick_factor;
      core   = vhold + ((memory < vhold) ? kick_up : kick_down) * (memory - vhold);
      for (int p = 0; p < PHASES; p++) begin
        a          = p % POSITIONS;
        target     = phase_static(p, core);
        slow_error = phase[p] - target;
        fast_error = preamp[p] - target;
        phase[p]   = target + slow_error * slow_factor[a];
        preamp[p]  = target + fast_error * fast_factor[a]
                   + slow_error * coupling[a] * (slow_factor[a] - fast_factor[a]);
      end
      now = now + dt;
    end
    now = finish;
  endtask

  // Folder noise referred to vin. Phase 4k + a interpolates folder k and the
  // next one (the ring closes through -F0), weights (4 - a)/4 and a/4.
  function automatic real phase_noise(input int p);
    int  k, a;
    real next;
    k    = p / 4;
    a    = p % 4;
    next = (k == FOLDERS - 1) ? -noise_folder[0] : noise_folder[k + 1];
    return ((4 - a) * noise_folder[k] + a * next) / 4.0;
  endfunction

  // --------------------------------------------------------------------------
  // Comparators and encoder
  // --------------------------------------------------------------------------
  logic        clk;
  logic        rst_n;
  logic [15:0] fine;
  logic [2:0]  coarse;
  logic [5:0]  d;

  encoder encoder_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .fine   (fine),
    .coarse (coarse),
    .d      (d)
  );

  // Optional trace: held node, then each preamp's and each phase's distance
  // from its settled value, at every strobe
  task automatic write_trace(input int cycle);
    if (trace == 0)
      return;
    $fwrite(trace, "%0d %.9e", cycle, vhold);
    for (int p = 0; p < PHASES; p++)
      $fwrite(trace, " %.6e", preamp[p] - phase_static(p, vhold));
    for (int p = 0; p < PHASES; p++)
      $fwrite(trace, " %.6e", phase[p] - phase_static(p, vhold));
    $fwrite(trace, "\n");
  endtask

  task automatic strobe();
    real noisy;
    for (int p = 0; p < PHASES; p++) begin
      noisy = preamp[p] + phase_static(p, vhold + phase_noise(p)) - phase_static(p, vhold);
      fine[p] = (noisy > threshold[p]);
    end
    for (int k = 0; k < COARSE; k++)
      coarse[k] = (vhold - tap[k] > threshold[PHASES + k]);
  endtask

  // --------------------------------------------------------------------------
  // Clocked run
  // --------------------------------------------------------------------------
  // clk rises at k period (strobe) and falls at (k + 0.5) period (sample).
  // The track-and-hold turns on track_delay after the strobe and adds the
  // pedestal of its level when it opens. The code of
  // sample n is read at the strobe LATENCY cycles after it was taken.
  real sampled_vin [];
  real sampled_hold [];

  initial begin
    int  file;
    int  cycles;
    real half_ps;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model: give +params=FILE");
    if (!$value$plusargs("out=%s", output_path))
      $fatal(1, "model: give +out=FILE");
    if (!$value$plusargs("mode=%d", mode) || (mode != 200 && mode != 50))
      $fatal(1, "model: give +mode=200 or +mode=50");
    if (!$value$plusargs("input=%s", input_kind) || (input_kind != "sine" && input_kind != "ramp"))
      $fatal(1, "model: give +input=sine or +input=ramp");
    if (!$value$plusargs("samples=%d", samples) || samples < 2)
      $fatal(1, "model: give +samples=N");
    if (!$value$plusargs("bin=%d", signal_bin))
      signal_bin = 1;
    if (!$value$plusargs("step_lsb=%f", step_lsb))
      step_lsb = 0.25;
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "model: give +seed=N");

    read_parameters();
    load_mode();

    file = $fopen(output_path, "w");
    if (file == 0)
      $fatal(1, "model: can't write %s", output_path);
    $fwrite(file, "sample vin vhold code\n");
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "model: can't write %s", trace_path);
    end

    cycles = WARMUP + samples + LATENCY;
    sampled_vin  = new[cycles];
    sampled_hold = new[cycles];
    half_ps = period / 2.0 * 1e12;

    now   = 0.0;
    vhold  = vin(0.0);
    memory = vhold;
    for (int p = 0; p < PHASES; p++) begin
      phase[p]  = phase_static(p, vhold);
      preamp[p] = phase[p];
    end
    for (int k = 0; k < FOLDERS; k++)
      noise_folder[k] = 0.0;
    fine   = '0;
    coarse = '0;
    rst_n  = 1'b0;
    clk    = 1'b0;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      // Strobe and code read-out
      write_trace(cycle);
      strobe();
      clk = 1'b1;
      if (cycle >= WARMUP + LATENCY)
        $fwrite(file, "%0d %.9e %.9e %0d\n", cycle - LATENCY - WARMUP,
                sampled_vin[cycle - LATENCY], sampled_hold[cycle - LATENCY], d);
      if (cycle == 1)
        rst_n = 1'b1;
      advance(cycle * period + track_delay, 1'b0);
      advance(cycle * period + period / 2.0, 1'b1);
      #(half_ps);

      // Sample
      sampled_vin[cycle] = vin(now);
      vhold = vhold + track_table(vhold, 1'b1) + th_noise * gaussian();
      sampled_hold[cycle] = vhold;
      for (int k = 0; k < FOLDERS; k++)
        noise_folder[k] = folder_noise * gaussian();
      clk = 1'b0;
      advance((cycle + 1) * period, 1'b0);
      #(half_ps);
    end

    $fclose(file);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

endmodule
