// ---------------------------------------------------------------------------
// cutwake_seq.sv    Wake-up and power-down sequencer
// ---------------------------------------------------------------------------

module cutwake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [6:0] hold,
  output logic       pd,
  output logic       split,
  output logic       prebias,
  output logic       pgood
);

  localparam logic [6:0] PREBIAS_CYCLES = 7'd15;
  localparam logic [6:0] HOLD_MIN       = 7'd68;
  localparam logic [6:0] HOLD_MAX       = 7'd69;

  logic       en_meta;
  logic       en_sync;
  logic [6:0] count;
  logic [6:0] hold_cycles;

  // EN synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // HOLD clamp
  // Below 68 cycles SPLIT can fall before a 20 mA lane at ss has settled,
  // and PGOOD rose with VOUT 2.1 % low (HOLD 64) and, in one mismatch
  // sample, 2.5 % low (HOLD 66); above 69 PGOOD can come later than 1.5 us
  // after EN.
  assign hold_cycles = (hold < HOLD_MIN) ? HOLD_MIN :
                       (hold > HOLD_MAX) ? HOLD_MAX : hold;

  // Sequence and output registers
  // count holds the number of clock cycles since pd fell, and stops at the
  // hold length.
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
      prebias <= (count < PREBIAS_CYCLES);
      if (count < hold_cycles) begin
        count <= count + 7'd1;
      end else begin
        split <= 1'b0;
      end
      pgood <= !split;
    end
  end

endmodule
