// ------------------------------------------------------------------------------
// javel_tone.sv   Second-order 4-bit delta-sigma modulator, real arithmetic
// ------------------------------------------------------------------------------

// Error-feedback form with NTF (1 - z^-1)^2. The tone repeats every
// CYCLE_CLOCKS clocks, so a record of whole cycles is coherent.

module javel_tone #(
  parameter int  CYCLE_CLOCKS = 6144,          // 1 kHz at 6.144 MHz
  parameter real AMPLITUDE    = 0.7079 * 7.5,  // codes, -3 dBFS
  parameter real MID_SCALE    = 7.5
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] code
);

  localparam real PI = 3.14159265358979323846;

  int         phase;
  real        error_1, error_2;
  real        sample, target;
  int         rounded;
  logic [3:0] code_next;

  // quantizer input and output
  always_comb begin
    sample  = MID_SCALE + AMPLITUDE * $sin(2.0 * PI * real'(phase) / real'(CYCLE_CLOCKS));
    target  = sample - 2.0 * error_1 + error_2;
    rounded = $rtoi($floor(target + 0.5));
    if (rounded < 0)
      code_next = 4'd0;
    else if (rounded > 15)
      code_next = 4'd15;
    else
      code_next = 4'(rounded);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= 0;
      error_1 <= 0.0;
      error_2 <= 0.0;
      code    <= 4'd7;
    end else begin
      phase   <= (phase == CYCLE_CLOCKS - 1) ? 0 : phase + 1;
      error_1 <= real'(code_next) - target;
      error_2 <= error_1;
      code    <= code_next;
    end
  end

endmodule
