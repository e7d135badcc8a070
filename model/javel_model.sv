// ------------------------------------------------------------------------------
// javel_model.sv   Real-number model of one Javel channel
// ------------------------------------------------------------------------------

// The output is the differential voltage at each rising edge, which ends the
// clock period that began at the edge before.

module javel_model #(
  parameter int UNITS       = 15,
  parameter int LATENCY_MAX = 4,
  parameter int ORDER       = 5
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  code,
  input  logic        noise_enable,
  input  logic [63:0] seed,
  input  logic        held,                         // static bench's selection

  // timing
  input  real         period,                       // s
  input  int          latency_clocks,               // 0 to LATENCY_MAX
  input  real         delay,                        // s after the edge
  input  real         tau_p,                        // s
  input  real         tau_n,                        // s
  input  real         tau2_p,                       // s, below tau_p or 0
  input  real         tau2_n,                       // s, below tau_n or 0

  // units
  input  real         unit_current [UNITS],         // A
  input  real         isi_p        [UNITS],
  input  real         isi_n        [UNITS],

  // amplifiers, volts against input current over FULL_SCALE
  input  real         tia_p        [ORDER + 1],
  input  real         tia_n        [ORDER + 1],

  // noise
  input  real         noise_white,                  // V^2/Hz
  input  real         noise_flicker,                // V^2
  input  real         ref_white,                    // 1/Hz
  input  real         ref_flicker,
  input  real         source_white_a   [UNITS],     // A^2/Hz
  input  real         source_flicker_a [UNITS],     // A^2
  input  real         source_white_b   [UNITS],     // A^2/Hz
  input  real         source_flicker_b [UNITS],     // A^2

  output real         differential                  // V
);

  localparam real FULL_SCALE = 200e-6;

  // ------------------------------------------------------------------------------
  // Pointer and drivers
  // ------------------------------------------------------------------------------
  logic [14:0] sel;

  javel_dwa dwa (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .sel   (sel)
  );

  logic [14:0] pipeline [LATENCY_MAX];
  logic [14:0] played;         // units on P in the period that ends at the next edge
  logic [14:0] played_last;    // the same one period earlier
  logic [14:0] on_p;           // units on P as the array plays them
  logic [14:0] on_p_last;

  // Held, the array keeps the static benches' code 7 (units 0 to 6 on P).
  localparam logic [14:0] HELD_SELECTION = 15'h007f;

  assign played    = (latency_clocks == 0) ? sel : pipeline[latency_clocks - 1];
  assign on_p      = held ? HELD_SELECTION : played;
  assign on_p_last = held ? HELD_SELECTION : played_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int stage = 0; stage < LATENCY_MAX; stage++)
        pipeline[stage] <= '0;
      played_last <= '0;
    end else begin
      pipeline[0] <= sel;
      for (int stage = 1; stage < LATENCY_MAX; stage++)
        pipeline[stage] <= pipeline[stage - 1];
      played_last <= played;
    end
  end

  // ------------------------------------------------------------------------------
  // Noise sources
  // ------------------------------------------------------------------------------
  real reference;    // r[n], fractional
  real output_noise; // V

  javel_noise reference_noise (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (noise_enable),
    .seed    (seed),
    .period  (period),
    .white   (ref_white),
    .flicker (ref_flicker),
    .sample  (reference)
  );

  javel_noise amplifier_noise (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (noise_enable),
    .seed    (~seed ^ 64'h5851_f42d_4c95_7f2d),
    .period  (period),
    .white   (noise_white),
    .flicker (noise_flicker),
    .sample  (output_noise)
  );

  // ------------------------------------------------------------------------------
  // Source noise
  // ------------------------------------------------------------------------------
  // Each source is active for half of every period, A while the clock is high
  // and B while it is low, and the period's sample is its mean current over
  // the whole period. Flicker current hardly moves within a period, so that
  // mean is half of it and its power takes a quarter. White current averaged
  // over T / 2 and divided by T has variance S / 4T, half of the S / 2T of a
  // source on for the whole period, so its density takes a half. Held, every
  // A source is on for the whole period and every B source is off.
  localparam real HALF_WHITE   = 0.5;
  localparam real HALF_FLICKER = 0.25;

  real weight_white_a, weight_flicker_a, weight_white_b, weight_flicker_b;
  real source_noise_a [UNITS];    // A, mean over the period
  real source_noise_b [UNITS];

  assign weight_white_a   = held ? 1.0 : HALF_WHITE;
  assign weight_flicker_a = held ? 1.0 : HALF_FLICKER;
  assign weight_white_b   = held ? 0.0 : HALF_WHITE;
  assign weight_flicker_b = held ? 0.0 : HALF_FLICKER;

  function automatic logic [63:0] source_seed(input int source);
    return seed ^ (64'(source + 1) * 64'hd6e8_feb8_6659_fd93);
  endfunction

  for (genvar unit = 0; unit < UNITS; unit++) begin : sources
    javel_noise source_a (
      .clk     (clk),
      .rst_n   (rst_n),
      .enable  (noise_enable),
      .seed    (source_seed(unit)),
      .period  (period),
      .white   (weight_white_a * source_white_a[unit]),
      .flicker (weight_flicker_a * source_flicker_a[unit]),
      .sample  (source_noise_a[unit])
    );

    javel_noise source_b (
      .clk     (clk),
      .rst_n   (rst_n),
      .enable  (noise_enable),
      .seed    (source_seed(UNITS + unit)),
      .period  (period),
      .white   (weight_white_b * source_white_b[unit]),
      .flicker (weight_flicker_b * source_flicker_b[unit]),
      .sample  (source_noise_b[unit])
    );
  end

  // ------------------------------------------------------------------------------
  // Array currents
  // ------------------------------------------------------------------------------
  // Mean currents over the period: I_k (1 + r) into P with (1 + isi_p_k) when
  // the unit was on P before, into N with (1 + isi_n_k) when it was on N. The
  // noise of both sources of a unit goes where the unit's data sends it.
  real current_p, current_n;
  real noise_p, noise_n;
  real settled_n;    // every unit on N for ever, as in reset

  always_comb begin
    current_p = 0.0;
    current_n = 0.0;
    noise_p   = 0.0;
    noise_n   = 0.0;
    settled_n = 0.0;
    for (int unit = 0; unit < UNITS; unit++) begin
      if (on_p[unit]) begin
        current_p += unit_current[unit] * (1.0 + (on_p_last[unit] ? isi_p[unit] : 0.0));
        noise_p   += source_noise_a[unit] + source_noise_b[unit];
      end else begin
        current_n += unit_current[unit] * (1.0 + (on_p_last[unit] ? 0.0 : isi_n[unit]));
        noise_n   += source_noise_a[unit] + source_noise_b[unit];
      end
      settled_n += unit_current[unit] * (1.0 + isi_n[unit]);
    end
    current_p = current_p * (1.0 + reference) + noise_p;
    current_n = current_n * (1.0 + reference) + noise_n;
  end

  // ------------------------------------------------------------------------------
  // Closed-loop poles
  // ------------------------------------------------------------------------------
  // Each TIA is two real poles tau and tau2 behind the delay, taken as two
  // first-order sections in parallel with weights tau / (tau - tau2) and
  // -tau2 / (tau - tau2). Each section is exact for a current that steps
  // delay after the edge:
  // y[n] = a y[n-1] + (1 - a_d) x[n] + (a_d - a) x[n-1]
  // With tau2 = 0 the second section has no weight.
  real pole_p [2], pole_p_delayed [2], weight_p [2];    // a, a_d, weight
  real pole_n [2], pole_n_delayed [2], weight_n [2];
  real section_p [2], section_n [2];                    // y[n-1]
  real current_p_last, current_n_last;                  // x[n-1]
  real section_p_next [2], section_n_next [2];          // y[n]
  real filtered_p_next, filtered_n_next;

  always_comb begin
    filtered_p_next = 0.0;
    filtered_n_next = 0.0;
    for (int section = 0; section < 2; section++) begin
      section_p_next[section] = pole_p[section] * section_p[section]
                              + (1.0 - pole_p_delayed[section]) * current_p
                              + (pole_p_delayed[section] - pole_p[section]) * current_p_last;
      section_n_next[section] = pole_n[section] * section_n[section]
                              + (1.0 - pole_n_delayed[section]) * current_n
                              + (pole_n_delayed[section] - pole_n[section]) * current_n_last;
      filtered_p_next += weight_p[section] * section_p_next[section];
      filtered_n_next += weight_n[section] * section_n_next[section];
    end
  end

  function automatic real decay(input real time_span, input real tau);
    return (tau > 0.0) ? $exp(-time_span / tau) : 0.0;
  endfunction

  // ------------------------------------------------------------------------------
  // Amplifier transfer
  // ------------------------------------------------------------------------------
  function automatic real transfer(input real current, input real coefficient [ORDER + 1]);
    real ratio, voltage;
    ratio   = current / FULL_SCALE;
    voltage = 0.0;
    for (int power = ORDER; power >= 0; power--)
      voltage = voltage * ratio + coefficient[power];
    return voltage;
  endfunction

  // ------------------------------------------------------------------------------
  // Output at the edge
  // ------------------------------------------------------------------------------
  // The pole is taken while reset is held, so the period, delay and time
  // constants must not change after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pole_p[0]         <= decay(period, tau_p);
      pole_p[1]         <= decay(period, tau2_p);
      pole_n[0]         <= decay(period, tau_n);
      pole_n[1]         <= decay(period, tau2_n);
      pole_p_delayed[0] <= decay(period - delay, tau_p);
      pole_p_delayed[1] <= decay(period - delay, tau2_p);
      pole_n_delayed[0] <= decay(period - delay, tau_n);
      pole_n_delayed[1] <= decay(period - delay, tau2_n);
      weight_p[0]       <= tau_p / (tau_p - tau2_p);
      weight_p[1]       <= -tau2_p / (tau_p - tau2_p);
      weight_n[0]       <= tau_n / (tau_n - tau2_n);
      weight_n[1]       <= -tau2_n / (tau_n - tau2_n);
      section_p         <= '{0.0, 0.0};
      section_n         <= '{settled_n, settled_n};
      current_p_last    <= 0.0;
      current_n_last    <= settled_n;
      differential      <= transfer(0.0, tia_p) - transfer(settled_n, tia_n);
    end else begin
      section_p         <= section_p_next;
      section_n         <= section_n_next;
      current_p_last    <= current_p;
      current_n_last    <= current_n;
      differential   <= transfer(filtered_p_next, tia_p) - transfer(filtered_n_next, tia_n) + output_noise;
    end
  end

endmodule
