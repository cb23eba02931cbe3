// ----------------------------------------------------------------------------
// sirten_cal_tb.sv    Self-checking testbench of the calibration controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sirten_cal_tb;

  localparam real         PERIOD     = 100.0;
  localparam int          MAX_CYCLES = 64;
  localparam int          CAL_CYCLES = 11;
  localparam logic [15:0] TRIM_MID   = {4{4'b1000}};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  dec = 4'b0000;
  logic [15:0] trim;
  logic        cal;
  logic        cal_done;

  int failures        = 0;
  int unknown_outputs = 0;
  int calibrations    = 0;
  int trip_code       = 8;
  bit checking        = 1'b0;

  sirten_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .dec      (dec),
    .trim     (trim),
    .cal      (cal),
    .cal_done (cal_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Latch models
  // ==========================================================================

  // Each latch decides in the CLK low phase on the code set at the last
  // rising edge, and holds Q until its next decision. A latch whose code
  // changed at that edge decides wrongly, as the real one can at ff where
  // the code settles just before SAE, so a controller that uses such a
  // decision ends on a wrong code.
  logic [15:0] trim_before = TRIM_MID;
  logic [15:0] trim_at_edge = TRIM_MID;

  function automatic logic lowest_bit_odd(input logic [3:0] code);
    if (code[0]) return 1'b0;
    if (code[1]) return 1'b1;
    if (code[2]) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge clk) begin
    trim_before = trim_at_edge;
    #1 trim_at_edge = trim;
  end

  function automatic logic settled(input int latch, input logic decision);
    if (trim_at_edge[4*latch +: 4] !== trim_before[4*latch +: 4])
      return !decision;
    return decision;
  endfunction

  always @(negedge clk)
    if (cal) begin
      dec[0] <= settled(0, 1'b1);
      dec[1] <= settled(1, 1'b0);
      dec[2] <= settled(2, lowest_bit_odd(trim[11:8]));
      dec[3] <= settled(3, int'(trim[15:12]) < trip_code);
    end

  // ==========================================================================
  // Unknown output monitor
  // ==========================================================================

  always @(clk or trim or cal or cal_done)
    if (checking && (^{trim, cal, cal_done} === 1'bx)) begin
      unknown_outputs++;
      $display("FAIL t=%0t unknown output trim=%b cal=%b cal_done=%b",
               $time, trim, cal, cal_done);
    end

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic fail(input string message);
    failures++;
    $display("FAIL t=%0t %s", $time, message);
  endtask

  task automatic expect_reset_state(input string where);
    if (trim !== TRIM_MID || cal !== 1'b0 || cal_done !== 1'b0)
      fail($sformatf("%s: trim=%h cal=%b cal_done=%b, reset state expected",
                     where, trim, cal, cal_done));
  endtask

  // Release reset between edges and follow the sequence edge by edge
  task automatic calibrate(input int trip);
    logic [15:0] expected;
    int          cycles;

    trip_code = trip;
    expected  = {4'(trip > 0 ? (trip > 15 ? 15 : trip - 1) : 0), 4'b1010, 4'b0000, 4'b1111};

    #(PERIOD * 0.3) rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < MAX_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles < 3 && (cal !== 1'b0 || trim !== TRIM_MID))
        fail($sformatf("edge %0d: cal=%b trim=%h before the synchroniser released",
                       cycles, cal, trim));
      if (cycles >= 3 && cycles < CAL_CYCLES && (cal !== 1'b1 || cal_done !== 1'b0))
        fail($sformatf("edge %0d: cal=%b cal_done=%b during the search", cycles, cal, cal_done));
    end
    calibrations++;

    if (cal_done !== 1'b1)
      fail($sformatf("trip %0d: cal_done still low %0d cycles after reset release", trip, cycles));
    else if (cycles != CAL_CYCLES)
      fail($sformatf("trip %0d: cal_done after %0d cycles, %0d expected", trip, cycles, CAL_CYCLES));
    if (cal !== 1'b0)
      fail($sformatf("trip %0d: cal=%b after the search", trip, cal));
    if (trim !== expected)
      fail($sformatf("trip %0d: trim=%h, %h expected", trip, trim, expected));

    // Codes hold once done
    repeat (4) @(posedge clk);
    #1;
    if (trim !== expected || cal_done !== 1'b1)
      fail($sformatf("trip %0d: trim=%h cal_done=%b moved after the search", trip, trim, cal_done));
  endtask

  // Reset asserts without a clock edge
  task automatic assert_reset(input real after);
    #(after) rst_n = 1'b0;
    #1;
    expect_reset_state("1 ns after reset");
    repeat (3) @(posedge clk);
    #1;
    expect_reset_state("in reset");
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    repeat (2) @(posedge clk);
    #1;
    checking = 1'b1;
    expect_reset_state("power-up reset");

    for (int trip = 0; trip <= 16; trip++) begin
      calibrate(trip);
      assert_reset(PERIOD * 0.4);
    end

    // Reset in the middle of a search restarts it
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    assert_reset(PERIOD * 0.2);
    calibrate(11);

    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stops a hung testbench. Only this message starts with ERROR, so a hang
  // voids the run while a failed check is counted.
  initial begin
    #(PERIOD * 5000);
    $display("ERROR testbench timed out");
    $finish;
  end

endmodule
