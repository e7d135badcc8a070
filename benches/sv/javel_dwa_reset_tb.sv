// ------------------------------------------------------------------------------
// javel_dwa_reset_tb.sv   Pointer outputs known through reset, for Icarus
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module javel_dwa_reset_tb;

  localparam real PERIOD       = 162.760417;
  localparam real SAMPLE       = PERIOD / 16;
  localparam int  RESET_CLOCKS = 8;
  localparam int  AFTER_CLOCKS = 64;

  logic        clk;
  logic        rst_n;
  logic [3:0]  code;
  logic [14:0] sel;

  logic        checking;
  logic [31:0] random_state;
  int          samples;
  int          failures;

  javel_dwa dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .sel   (sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------

  `include "javel_dwa_random.svh"

  function automatic void fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ns: %s (sel %015b)", $time, what, sel);
  endfunction

  // every change of sel, and a fixed grid in between
  always @(sel) if (checking && $isunknown(sel)) fail("sel unknown after a change");

  always #(SAMPLE) begin
    if (checking) begin
      samples++;
      if ($isunknown(sel)) fail("sel unknown");
      else if (rst_n === 1'b0 && sel !== '0) fail("sel set during reset");
    end
  end

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  task automatic assert_reset();
    rst_n = 1'b0;
    #0.001;
    checking = 1'b1;
  endtask

  task automatic hold_reset();
    repeat (RESET_CLOCKS / 2) begin
      code = 4'bxxxx;
      @(posedge clk);
    end
    repeat (RESET_CLOCKS / 4) begin
      code = 4'bzzzz;
      @(posedge clk);
    end
    repeat (RESET_CLOCKS / 4) begin
      code = next_random();
      @(posedge clk);
    end
  endtask

  task automatic run_codes(int count);
    repeat (count) begin
      @(posedge clk);
      #(PERIOD / 8);
      code = next_random();
    end
  endtask

  initial begin
    clk          = 1'b0;
    rst_n        = 1'b1;
    code         = 4'bxxxx;
    checking     = 1'b0;
    random_state = 32'h2545_f491;
    samples      = 0;
    failures     = 0;

    // from power-up with sel unknown, reset in the clock's low phase
    repeat (2) @(posedge clk);
    #(3 * PERIOD / 4);
    assert_reset();
    hold_reset();
    #(PERIOD / 4);
    rst_n = 1'b1;
    code  = next_random();
    run_codes(AFTER_CLOCKS);

    // short pulse in the high phase, with no edge while it is held
    @(posedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    code  = 4'bxxxx;
    #(PERIOD / 4);
    rst_n = 1'b1;
    code  = next_random();
    run_codes(AFTER_CLOCKS);

    // reset falling with the rising edge
    @(posedge clk);
    rst_n = 1'b0;
    hold_reset();
    #(PERIOD / 4);
    rst_n = 1'b1;
    code  = next_random();
    run_codes(AFTER_CLOCKS);

    checking = 1'b0;
    if (samples == 0) fail("no sample taken");

    $display("javel_dwa_reset_tb: %0d samples, %0d failures", samples, failures);
    if (failures != 0) $fatal(1, "javel_dwa_reset_tb failed");
    $finish;
  end

endmodule
