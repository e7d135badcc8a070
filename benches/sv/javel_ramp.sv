// ------------------------------------------------------------------------------
// javel_ramp.sv   Code ramp source, codes 0 to 15
// ------------------------------------------------------------------------------

// Each code is held for HOLD clocks; the last code is held from then on.

module javel_ramp #(
  parameter int HOLD = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] code
);

  localparam int               WIDTH     = $clog2(HOLD);
  localparam logic [WIDTH-1:0] LAST      = WIDTH'(HOLD - 1);
  localparam logic [3:0]       LAST_CODE = 4'd15;

  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      code  <= '0;
    end else if (count != LAST) begin
      count <= count + 1'b1;
    end else if (code != LAST_CODE) begin
      count <= '0;
      code  <= code + 4'd1;
    end
  end

endmodule
