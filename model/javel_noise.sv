// ------------------------------------------------------------------------------
// javel_noise.sv   Seeded white plus flicker noise, one sample a clock
// ------------------------------------------------------------------------------

// The flicker part is a bank of first-order filters, one pole an octave from
// 2.5 Hz to 41 kHz. Each pole carries a low-frequency density inversely
// proportional to its frequency, so the sum follows 1/f within 0.2 dB over
// 20 Hz to 20 kHz. The end poles carry twice their weight to stand in for the
// octaves beyond them.

module javel_noise #(
  parameter int  POLES       = 15,
  parameter real LOWEST_POLE = 2.5    // Hz
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [63:0] seed,
  input  real         period,         // s
  input  real         white,          // one-sided density, per Hz
  input  real         flicker,        // density times frequency
  output real         sample
);

  localparam int          SOURCES = POLES + 1;
  localparam int          STREAMS = (SOURCES + 1) / 2;
  localparam logic [63:0] GAMMA   = 64'h9e37_79b9_7f4a_7c15;
  localparam real         PI      = 3.14159265358979323846;

  // ------------------------------------------------------------------------------
  // Generators
  // ------------------------------------------------------------------------------
  // Each stream steps its own splitmix64 state and gives two sources their
  // samples, the cosine and sine of one Box-Muller draw. The starting states
  // are scrambled from the seed and the stream index, so the streams lie far
  // apart.

  function automatic logic [63:0] scramble(input logic [63:0] value);
    logic [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
    return z ^ (z >> 31);
  endfunction

  // Box-Muller, from the two halves of one scrambled word
  function automatic real gaussian(input logic [63:0] state);
    logic [63:0] bits;
    real         radius_uniform, angle_uniform;
    bits           = scramble(state);
    radius_uniform = (real'(bits[63:32]) + 1.0) / 4294967296.0;
    angle_uniform  = real'(bits[31:0]) / 4294967296.0;
    return $sqrt(-2.0 * $ln(radius_uniform)) * $cos(2.0 * PI * angle_uniform);
  endfunction

  function automatic void gaussian_pair(input logic [63:0] state, output real first, output real second);
    logic [63:0] bits;
    real         radius, angle;
    bits   = scramble(state);
    radius = $sqrt(-2.0 * $ln((real'(bits[63:32]) + 1.0) / 4294967296.0));
    angle  = 2.0 * PI * real'(bits[31:0]) / 4294967296.0;
    first  = radius * $cos(angle);
    second = radius * $sin(angle);
  endfunction

  function automatic logic [63:0] start_state(input logic [63:0] seed_value, input int source);
    return scramble(seed_value ^ scramble(64'(source + 1) * GAMMA));
  endfunction

  // ------------------------------------------------------------------------------
  // Filter bank
  // ------------------------------------------------------------------------------
  // feedback b = exp(-2 pi f T), and the gain that gives the pole's density
  // A = flicker x 2 ln 2 / (pi f) at low frequency: g = (1 - b) sqrt(A fs / 2)
  function automatic real pole_feedback(input int pole);
    return $exp(-2.0 * PI * LOWEST_POLE * (2.0 ** pole) * period);
  endfunction

  function automatic real pole_gain(input int pole);
    real weight, density;
    weight  = (pole == 0 || pole == POLES - 1) ? 2.0 : 1.0;
    density = weight * flicker * 2.0 * $ln(2.0) / (PI * LOWEST_POLE * (2.0 ** pole));
    return (1.0 - pole_feedback(pole)) * $sqrt(density / (2.0 * period));
  endfunction

  // ------------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------------
  // The coefficients are taken while reset is held, so the densities and the
  // period must not change after reset. The bank starts from its stationary
  // spread, so the noise has its full density from the first clock and no
  // pole needs time to fill. While the noise is disabled or silent the bank
  // holds and the streams step on, so a silent source changes no other.
  logic [63:0] state    [STREAMS];
  real         bank     [POLES];
  real         feedback [POLES];
  real         gain     [POLES];
  real         white_rms;
  logic        active;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int stream = 0; stream < STREAMS; stream++)
        state[stream] <= start_state(seed, stream);
      for (int pole = 0; pole < POLES; pole++) begin
        feedback[pole] <= pole_feedback(pole);
        gain[pole]     <= pole_gain(pole);
        bank[pole]     <= pole_gain(pole) / $sqrt(1.0 - pole_feedback(pole) ** 2)
                        * gaussian(start_state(~seed, pole));
      end
      white_rms <= $sqrt(white / (2.0 * period));
      active    <= white > 0.0 || flicker > 0.0;
      sample    <= 0.0;
    end else begin
      for (int stream = 0; stream < STREAMS; stream++)
        state[stream] <= state[stream] + GAMMA;
      if (enable && active) begin
        automatic real total;
        automatic real normal [2 * STREAMS];
        for (int stream = 0; stream < STREAMS; stream++)
          gaussian_pair(state[stream], normal[2 * stream], normal[2 * stream + 1]);
        total = white_rms * normal[POLES];
        for (int pole = 0; pole < POLES; pole++) begin
          automatic real next = feedback[pole] * bank[pole] + gain[pole] * normal[pole];
          bank[pole] <= next;
          total      += next;
        end
        sample <= total;
      end else begin
        sample <= 0.0;
      end
    end
  end

endmodule
