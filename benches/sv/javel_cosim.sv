// ------------------------------------------------------------------------------
// javel_cosim.sv   Code source and pointer as one d_cosim model
// ------------------------------------------------------------------------------

// vlnggen reorders the ports of the top module, so every input sits in one
// vector and every output in another. RAMP chooses the code source when the
// library is built: the tone modulator, or the code ramp of HOLD clocks a code.

module javel_cosim #(
  parameter bit RAMP = 1'b0,
  parameter int HOLD = 8
) (
  input  logic [1:0]  digital_in,   // {rst_n, clk}
  output logic [18:0] digital_out   // {code[3:0], sel[14:0]}
);

  logic        clk;
  logic        rst_n;
  logic [3:0]  code;
  logic [14:0] sel;

  assign rst_n = digital_in[1];
  assign clk   = digital_in[0];

  if (RAMP) begin : ramp_source
    javel_ramp #(.HOLD(HOLD)) ramp (
      .clk   (clk),
      .rst_n (rst_n),
      .code  (code)
    );
  end else begin : tone_source
    javel_mod2 modulator (
      .clk   (clk),
      .rst_n (rst_n),
      .code  (code)
    );
  end

  javel_dwa dwa (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .sel   (sel)
  );

  assign digital_out = {code, sel};

endmodule
