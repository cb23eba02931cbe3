// ----------------------------------------------------------------------------
// sirten_cal_tb.sv    Self-checking testbench of the calibration controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sirten_cal_tb;

  localparam real         PERIOD     = 100.0;
  localparam int          MAX_CYCLES = 64;
  localparam int          CAL_CYCLES = 11;
  localparam int          OFFSETS    = 40;
  localparam int          HALF_UNIT  = 5;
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

  // Offset latches, in tenths of an LSB
  bit   offset_latches = 1'b0;
  int   offset_tenths [4];
  int   balanced_code [4];
  logic balanced_answer [4];
  int   balanced_decisions [4];

  // The half unit sits on outp while CAL is high and raises the trip point
  // by half an LSB, and Q is high while the trip point lies above the
  // shorted inputs. A higher code lowers the trip point by one LSB.
  function automatic int trip_tenths(input int latch);
    return offset_tenths[latch] - 10 * (int'(trim[4*latch +: 4]) - 8) + HALF_UNIT;
  endfunction

  // A latch exactly at its trip point is decided by its noise, modelled as
  // an answer that alternates on every balanced decision.
  always @(negedge clk) begin : decisions
    int   trip;
    logic decision;

    if (cal && offset_latches)
      for (int latch = 0; latch < 4; latch++) begin
        trip = trip_tenths(latch);
        if (trip == 0) begin
          decision = balanced_answer[latch];
          balanced_answer[latch] = !balanced_answer[latch];
          balanced_decisions[latch]++;
        end else
          decision = trip > 0;
        dec[latch] <= settled(latch, decision);
      end
    else if (cal) begin
      dec[0] <= settled(0, 1'b1);
      dec[1] <= settled(1, 1'b0);
      dec[2] <= settled(2, lowest_bit_odd(trim[11:8]));
      dec[3] <= settled(3, int'(trim[15:12]) < trip_code);
    end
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
  task automatic search(input string name);
    int cycles;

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
      fail($sformatf("%s: cal_done still low %0d cycles after reset release", name, cycles));
    else if (cycles != CAL_CYCLES)
      fail($sformatf("%s: cal_done after %0d cycles, %0d expected", name, cycles, CAL_CYCLES));
    if (cal !== 1'b0)
      fail($sformatf("%s: cal=%b after the search", name, cal));
  endtask

  // Codes hold once done
  task automatic expect_held(input string name, input logic [15:0] expected);
    repeat (4) @(posedge clk);
    #1;
    if (trim !== expected || cal_done !== 1'b1)
      fail($sformatf("%s: trim=%h cal_done=%b moved after the search", name, trim, cal_done));
  endtask

  task automatic calibrate(input int trip);
    string       name;
    logic [15:0] expected;

    name      = $sformatf("trip %0d", trip);
    trip_code = trip;
    expected  = {4'(trip > 0 ? (trip > 15 ? 15 : trip - 1) : 0), 4'b1010, 4'b0000, 4'b1111};

    search(name);
    if (trim !== expected)
      fail($sformatf("%s: trim=%h, %h expected", name, trim, expected));
    expect_held(name, expected);
  endtask

  // Offsets of k LSB plus and minus 0.1 LSB, for k from -10 to 9, in tenths.
  // The code reaches corrections of -8 to 7 LSB, so k of -10, -9, 8 and 9
  // lie outside the trim range.
  function automatic int offset_of(input int index);
    return 10 * (index / 2 - 10) + (index % 2 == 1 ? 1 : -1);
  endfunction

  // Residual within half an LSB inside the trim range, saturation beyond
  task automatic calibrate_offsets(input string name);
    logic [3:0] code;
    int         residual;

    for (int latch = 0; latch < 4; latch++)
      balanced_decisions[latch] = 0;
    search(name);

    for (int latch = 0; latch < 4; latch++) begin
      code     = trim[4*latch +: 4];
      residual = offset_tenths[latch] - 10 * (int'(code) - 8);
      if (offset_tenths[latch] > 75 && code !== 4'd15)
        fail($sformatf("%s: latch %0d offset %0d tenths ended at code %0d, 15 expected",
                       name, latch, offset_tenths[latch], code));
      else if (offset_tenths[latch] < -85 && code !== 4'd0)
        fail($sformatf("%s: latch %0d offset %0d tenths ended at code %0d, 0 expected",
                       name, latch, offset_tenths[latch], code));
      else if (offset_tenths[latch] >= -85 && offset_tenths[latch] <= 75
               && (residual > 5 || residual < -5))
        fail($sformatf("%s: latch %0d offset %0d tenths ended at code %0d, residual %0d tenths",
                       name, latch, offset_tenths[latch], code, residual));
    end
    expect_held(name, trim);
  endtask

  // A noisy latch must still end on its trip code or the one below
  task automatic calibrate_noisy(input string name);
    logic [3:0] code;

    for (int latch = 0; latch < 4; latch++)
      offset_tenths[latch] = 10 * balanced_code[latch] - 80 - HALF_UNIT;
    calibrate_offsets(name);

    for (int latch = 0; latch < 4; latch++) begin
      code = trim[4*latch +: 4];
      if (int'(code) > balanced_code[latch] || int'(code) < balanced_code[latch] - 1)
        fail($sformatf("%s: latch %0d balanced at code %0d ended at code %0d",
                       name, latch, balanced_code[latch], code));
      if (balanced_code[latch] > 0 && balanced_decisions[latch] < 2)
        fail($sformatf("%s: latch %0d met its balanced code in %0d decisions, at least 2 expected",
                       name, latch, balanced_decisions[latch]));
    end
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
    assert_reset(PERIOD * 0.4);

    // Four different offsets in each run, every offset on every latch
    offset_latches = 1'b1;
    for (int run = 0; run < OFFSETS; run++) begin
      for (int latch = 0; latch < 4; latch++)
        offset_tenths[latch] = offset_of((run + latch * OFFSETS / 4) % OFFSETS);
      calibrate_offsets($sformatf("offsets %0d %0d %0d %0d tenths", offset_tenths[0],
                                  offset_tenths[1], offset_tenths[2], offset_tenths[3]));
      assert_reset(PERIOD * 0.4);
    end

    // Latches at their trip points, each code and first answer on every latch
    for (int first = 0; first < 2; first++)
      for (int run = 0; run < 16; run++) begin
        for (int latch = 0; latch < 4; latch++) begin
          balanced_code[latch]   = (run + 4 * latch) % 16;
          balanced_answer[latch] = 1'(first ^ (latch % 2));
        end
        calibrate_noisy($sformatf("balanced at codes %0d %0d %0d %0d, first answer %0d",
                                  balanced_code[0], balanced_code[1], balanced_code[2],
                                  balanced_code[3], first));
        assert_reset(PERIOD * 0.4);
      end

    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stops a hung testbench. Only this message starts with ERROR, so a hang
  // voids the run while a failed check is counted.
  initial begin
    #(PERIOD * 10000);
    $display("ERROR testbench timed out");
    $finish;
  end

endmodule
