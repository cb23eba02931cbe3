// ----------------------------------------------------------------------------
// sirten_cal.sv    Sense-latch offset calibration controller
// ----------------------------------------------------------------------------

module sirten_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  dec,
  output logic [15:0] trim,
  output logic        cal,
  output logic        cal_done
);

  localparam logic [15:0] TRIM_MID = {4{4'b1000}};

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    TRIAL3,
    HOLD2,
    TRIAL2,
    HOLD1,
    TRIAL1,
    HOLD0,
    TRIAL0,
    DONE
  } state_t;

  state_t     state;
  state_t     next_state;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] decide;
  logic [3:0] trial;
  logic       finished;

  // ==========================================================================
  // Reset synchroniser
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ==========================================================================
  // Search sequence
  // ==========================================================================

  // The analog side takes CAL only in the following CLK low phase, so SETTLE
  // spends one cycle before the first decision is sampled.
  //
  // A new trial code reaches the trim switches just before SAE of the cycle
  // that it starts (about 0.3 ns before at ff, 0.75 V), so the decision of
  // that cycle is never used. Each HOLD cycle keeps the code still and lets
  // the next cycle decide on it.
  always_comb begin
    next_state = state;
    decide     = 4'b0000;
    trial      = 4'b0000;
    case (state)
      IDLE:    next_state = SETTLE;
      SETTLE:  next_state = TRIAL3;
      TRIAL3:  begin next_state = HOLD2;  decide = 4'b1000; trial = 4'b0100; end
      HOLD2:   next_state = TRIAL2;
      TRIAL2:  begin next_state = HOLD1;  decide = 4'b0100; trial = 4'b0010; end
      HOLD1:   next_state = TRIAL1;
      TRIAL1:  begin next_state = HOLD0;  decide = 4'b0010; trial = 4'b0001; end
      HOLD0:   next_state = TRIAL0;
      TRIAL0:  begin next_state = DONE;   decide = 4'b0001; end
      default: next_state = DONE;
    endcase
  end

  assign finished = (state == TRIAL0) || (state == DONE);

  // ==========================================================================
  // Registers
  // ==========================================================================

  // A decision keeps the trial bit when Q is high, because a higher code
  // lowers the latch trip point.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= IDLE;
      cal      <= 1'b0;
      cal_done <= 1'b0;
      trim     <= TRIM_MID;
    end else begin
      state    <= next_state;
      cal      <= !finished;
      cal_done <= finished;
      if (state == IDLE)
        trim <= TRIM_MID;
      else
        for (int latch = 0; latch < 4; latch++)
          trim[4*latch +: 4] <= (trim[4*latch +: 4] & ~decide)
                              | ({4{dec[latch]}} & decide)
                              | trial;
    end

endmodule
