// ---------------------------------------------------------------------------
// cutwake_seq.sv    Wake-up and power-down sequencer
// ---------------------------------------------------------------------------

module cutwake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [6:0] hold,
  input  logic       boost,
  input  logic       window_release,
  input  logic       window_low,
  output logic       pd,
  output logic       split,
  output logic       prebias,
  output logic       pgood,
  output logic       boost_mode
);

  // Each mode's pre-bias is sized on its own: count mode by the bias lines
  // and the gate's travel, boost mode by plate A's fall before the follower
  // is boosted. Both come to 12 cycles.
  localparam logic [6:0] PREBIAS_CYCLES = 7'd12;
  localparam logic [6:0] PREBIAS_BOOST  = 7'd12;
  localparam logic [2:0] SETTLE_CYCLES  = 3'd2;
  localparam logic [6:0] HOLD_MIN       = 7'd68;
  localparam logic [6:0] HOLD_MAX       = 7'd69;

  // A window sample taken at the first edge after PREBIAS falls reaches the
  // sequence two edges later, through the synchroniser.
  localparam logic [6:0] WINDOW_START   = PREBIAS_BOOST + 7'd3;

  logic       en_meta;
  logic       en_sync;
  logic       release_meta;
  logic       release_sync;
  logic       low_meta;
  logic       low_sync;
  logic       hold_long;
  logic [6:0] hold_cycles;
  logic [6:0] prebias_cycles;
  logic [6:0] count;
  logic       window_valid;
  logic       release_last;
  logic       release_rise;
  logic       released;
  logic [2:0] low_clear;
  logic [2:0] low_clear_next;
  logic       low_settled;
  logic       vout_good;
  logic       restore;

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta      <= 1'b0;
      en_sync      <= 1'b0;
      release_meta <= 1'b0;
      release_sync <= 1'b0;
      low_meta     <= 1'b0;
      low_sync     <= 1'b0;
    end else begin
      en_meta      <= en;
      en_sync      <= en_meta;
      release_meta <= window_release;
      release_sync <= release_meta;
      low_meta     <= window_low;
      low_sync     <= low_meta;
    end
  end

  // Mode and HOLD capture
  // Both follow their pins while pd is high and are frozen once the wake-up
  // starts, so a change while awake waits for the next wake-up. The clamp
  // leaves two hold lengths, and one flop keeps the choice. The mode is
  // frozen one edge before pd falls, so that the boost latch has a full
  // cycle of power-down to be set in the new mode.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boost_mode <= 1'b0;
      hold_long  <= 1'b0;
    end else if (pd) begin
      if (!en_sync) begin
        boost_mode <= boost;
      end
      hold_long  <= (hold > HOLD_MIN);
    end
  end

  // HOLD clamp
  // Below 68 cycles a slow mismatch sample of a 20 mA lane at ss can still
  // be slewing when SPLIT falls, and the restored loop finishes the slew
  // several times slower; above 69 PGOOD can come later than 1.5 us after
  // EN.
  assign hold_cycles    = hold_long  ? HOLD_MAX      : HOLD_MIN;
  assign prebias_cycles = boost_mode ? PREBIAS_BOOST : PREBIAS_CYCLES;

  // Window outputs
  // The synchronised outputs are used only once they carry a sample taken
  // after PREBIAS fell, because the window may not be biased before then.
  // count is zero while pd is high, so window_valid clears there too.
  // release_last reads high until the first valid sample, so a RELEASE that
  // is already high when the window opens leaves the restore to the timeout.
  assign window_valid   = boost_mode && (count >= WINDOW_START);
  assign release_rise   = window_valid && release_sync && !release_last;
  assign low_clear_next = (!window_valid || low_sync)  ? 3'd0 :
                          (low_clear == SETTLE_CYCLES) ? low_clear : low_clear + 3'd1;
  assign low_settled    = (low_clear_next == SETTLE_CYCLES);
  assign vout_good      = !boost_mode || low_settled;
  assign restore        = (count >= hold_cycles) || (released && low_settled);

  // RELEASE taken and LOW clear count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_last <= 1'b1;
      released     <= 1'b0;
      low_clear    <= 3'd0;
    end else begin
      release_last <= !window_valid || release_sync;
      released     <= window_valid && (released || release_rise);
      low_clear    <= low_clear_next;
    end
  end

  // Sequence and output registers
  // count holds the number of clock cycles since pd fell, and stops at the
  // hold length, which is also the timeout in boost mode.
  // After RELEASE the restore still waits for LOW to stay clear. RELEASE
  // trips near two thirds of final, and a restore there would leave the
  // rest of the slew to the restored loop, about seven times slower.
  // In boost mode LOW has already stayed clear at the restore, so pgood may
  // rise with it; in count mode it follows one edge later.
  // pgood is set and held only while the first EN stage holds EN high, so
  // it falls at the edge after the one that samples EN low, and a wake-up
  // cut short in its last cycle does not flash PGOOD before power-down.
  // en_meta has most of a period to resolve before pgood takes it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd      <= 1'b1;
      split   <= 1'b1;
      prebias <= 1'b0;
      pgood   <= 1'b0;
      count   <= 7'd0;
    end else if (!en_sync) begin
      pd      <= 1'b1;
      split   <= 1'b1;
      prebias <= 1'b0;
      pgood   <= 1'b0;
      count   <= 7'd0;
    end else if (pd) begin
      pd      <= 1'b0;
      prebias <= 1'b1;
      count   <= 7'd1;
    end else begin
      prebias <= (count < prebias_cycles);
      if (count < hold_cycles) begin
        count <= count + 7'd1;
      end
      if (restore) begin
        split <= 1'b0;
      end
      pgood <= en_meta && (pgood || (vout_good && (!split || (boost_mode && restore))));
    end
  end

endmodule
