`timescale 1ns / 1ps

// Enable sequencing and offset calibration of the DOLMA error amplifier.
// While en is low (or in reset) we hold the regulator in calibrate mode with the mid trim code. Once en
// has passed a two-flop synchronizer we let the amplifier settle for 4 cycles, then run a 6-bit
// successive-approximation search over the trim code, three cycles a bit (set the trial bit with the
// comparator shorted, integrate, clock the latch), and keep each bit for which the latch answers dec = 1.
// Then we release the loop with the final code held static and assert done two cycles later.
module dolma_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dec,
    output logic       run,
    output logic       rst_cmp,
    output logic       latch_clk,
    output logic [5:0] trim,
    output logic       done
);

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam logic [1:0] SETTLE_LAST = 2'd3;
  localparam logic [1:0] RELEASE_LAST = 2'd1;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL,
    INTEGRATE,
    LATCH,
    RELEASE,
    REGULATE
  } state_t;

  state_t state, state_next;
  logic [1:0] count, count_next;
  logic [5:0] mask, mask_next;
  logic [5:0] trim_next;
  logic [5:0] kept;

  // en synchronizer
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    mask_next  = mask;
    trim_next  = trim;
    kept       = dec ? trim : (trim & ~mask);

    case (state)
      IDLE: begin
        count_next = '0;
        if (en_sync) state_next = SETTLE;
      end

      SETTLE: begin
        if (count == SETTLE_LAST) begin
          state_next = TRIAL;
          mask_next  = MID_CODE;
          trim_next  = MID_CODE;
        end else begin
          count_next = count + 2'd1;
        end
      end

      TRIAL: state_next = INTEGRATE;

      INTEGRATE: state_next = LATCH;

      LATCH: begin
        if (mask == 6'b000001) begin
          state_next = RELEASE;
          count_next = '0;
          trim_next  = kept;
        end else begin
          state_next = TRIAL;
          mask_next  = mask >> 1;
          trim_next  = kept | (mask >> 1);
        end
      end

      RELEASE: begin
        if (count == RELEASE_LAST) state_next = REGULATE;
        else count_next = count + 2'd1;
      end

      REGULATE: ;

      default: state_next = IDLE;
    endcase

    // en low
    if (!en_sync) begin
      state_next = IDLE;
      count_next = '0;
      mask_next  = '0;
      trim_next  = MID_CODE;
    end
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      mask      <= '0;
      trim      <= MID_CODE;
      run       <= 1'b0;
      rst_cmp   <= 1'b0;
      latch_clk <= 1'b0;
      done      <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      mask      <= mask_next;
      trim      <= trim_next;
      run       <= (state_next == RELEASE) || (state_next == REGULATE);
      rst_cmp   <= (state_next == SETTLE) || (state_next == TRIAL);
      latch_clk <= (state_next == LATCH);
      done      <= (state_next == REGULATE);
    end
  end

endmodule
