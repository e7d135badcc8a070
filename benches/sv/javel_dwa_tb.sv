// ------------------------------------------------------------------------------
// javel_dwa_tb.sv   Self-checking bench of the pointer, for Verilator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module javel_dwa_tb;

  localparam int  UNITS         = 15;
  localparam real PERIOD        = 162.760417;
  localparam int  RUN_CLOCKS    = 45;
  localparam int  RANDOM_CLOCKS = 20000;
  localparam int  RESET_CLOCKS  = 3;

  logic        clk;
  logic        rst_n;
  logic [3:0]  code;
  logic [14:0] sel;

  // bench model, kept apart from the design
  int          pointer;
  int          uses [UNITS];
  int          code_sum;
  logic [31:0] random_state = 32'h2545_f491;

  // tallies
  int clocks;
  int turns;
  int failures;

  javel_dwa dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .sel   (sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Model and checks
  // ------------------------------------------------------------------------------

  `include "javel_dwa_random.svh"

  function automatic logic [14:0] expected_run(int start, int length);
    logic [14:0] run = '0;
    for (int i = 0; i < length; i++) run[(start + i) % UNITS] = 1'b1;
    return run;
  endfunction

  function automatic void fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL clock %0d: %s (code %0d, pointer %0d, sel %015b)", clocks, what, code, pointer, sel);
  endfunction

  function automatic void model_reset();
    pointer  = 0;
    code_sum = 0;
    foreach (uses[unit]) uses[unit] = 0;
  endfunction

  // The applied code is checked against sel just after the edge, then the
  // model takes its step.
  function automatic void check_clock(int applied);
    int units_set = $countones(sel);

    if (units_set != applied) fail($sformatf("%0d units selected", units_set));
    if (sel != expected_run(pointer, applied)) fail("run not from the pointer");

    for (int unit = 0; unit < UNITS; unit++) if (sel[unit]) uses[unit]++;
    pointer  = (pointer + applied) % UNITS;
    code_sum += applied;

    if (code_sum % UNITS == 0) begin
      turns++;
      for (int unit = 0; unit < UNITS; unit++)
        if (uses[unit] != code_sum / UNITS)
          fail($sformatf("unit %0d used %0d times in %0d turns", unit, uses[unit], code_sum / UNITS));
    end
  endfunction

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  task automatic apply(logic [3:0] value);
    code = value;
    @(posedge clk);
    #1;
    clocks++;
    check_clock(int'(value));
  endtask

  task automatic run_of(logic [3:0] value, int count);
    repeat (count) apply(value);
  endtask

  // Reset is asserted and released a quarter period after an edge, with
  // random codes at the input while it is held.
  task automatic reset_midway();
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    if (sel != '0) fail("sel not cleared by reset");
    repeat (RESET_CLOCKS) begin
      code = next_random();
      @(posedge clk);
      #1;
      clocks++;
      if (sel != '0) fail("sel set during reset");
    end
    #(PERIOD / 4);
    rst_n = 1'b1;
    model_reset();
  endtask

  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    code  = '0;
    model_reset();
    clocks   = 0;
    turns    = 0;
    failures = 0;
    repeat (RESET_CLOCKS) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // runs of one code
    run_of(4'd0, RUN_CLOCKS);
    run_of(4'd15, RUN_CLOCKS);
    run_of(4'd14, RUN_CLOCKS);
    run_of(4'd1, RUN_CLOCKS);
    for (int i = 0; i < RUN_CLOCKS; i++) apply(i % 2 == 0 ? 4'd0 : 4'd15);

    // every code from every start, so every run that wraps past unit 14
    for (int start = 0; start < UNITS; start++)
      for (int value = 0; value <= UNITS; value++) begin
        apply(4'((start - pointer + UNITS) % UNITS));
        apply(4'(value));
      end

    // reset with the pointer away from unit 0
    run_of(4'd7, 4);
    reset_midway();
    run_of(4'd7, RUN_CLOCKS);

    // random codes, with one reset halfway
    repeat (RANDOM_CLOCKS / 2) apply(next_random());
    reset_midway();
    repeat (RANDOM_CLOCKS / 2) apply(next_random());

    if (turns == 0) fail("no whole turn was reached");

    $display("javel_dwa_tb: %0d clocks, %0d turns, %0d failures", clocks, turns, failures);
    if (failures != 0) $fatal(1, "javel_dwa_tb failed");
    $finish;
  end

endmodule
