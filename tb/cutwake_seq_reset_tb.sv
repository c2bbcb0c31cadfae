// ---------------------------------------------------------------------------
// cutwake_seq_reset_tb.sv    Sequencer outputs known from reset on
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cutwake_seq_reset_tb;

  localparam int HALF_PERIOD_NS = 10;
  localparam int ROUNDS         = 40;
  localparam int REPORTED       = 10;

  logic       clk_run;
  logic       clk_x;
  logic       clk;
  logic       rst_n;
  logic       en;
  logic [6:0] hold;
  logic       boost;
  logic       window_release;
  logic       window_low;
  logic       pd;
  logic       split;
  logic       prebias;
  logic       pgood;
  logic       boost_mode;

  integer seed = 1;
  bit     checking = 1'b0;
  int     samples = 0;
  int     unknown = 0;

  cutwake_seq dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .en             (en),
    .hold           (hold),
    .boost          (boost),
    .window_release (window_release),
    .window_low     (window_low),
    .pd             (pd),
    .split          (split),
    .prebias        (prebias),
    .pgood          (pgood),
    .boost_mode     (boost_mode)
  );

  // Clock, forced to X while clk_x is set
  initial clk_run = 1'b0;
  always #HALF_PERIOD_NS clk_run = ~clk_run;
  assign clk = clk_x ? 1'bx : clk_run;

  // Output monitor
  // Samples fall halfway between nanoseconds, clear of every edge the
  // stimulus makes.
  initial begin
    #0.5;
    forever begin
      if (checking) check_outputs();
      #1;
    end
  end

  task automatic check_outputs();
    logic [4:0] value;
    value = {pd, split, prebias, pgood, boost_mode};
    for (int index = 0; index < 5; index++) begin
      samples++;
      if ($isunknown(value[index])) unknown++;
    end
    if ($isunknown(value) && unknown <= REPORTED)
      $display("note: at %0.1f ns pd %b split %b prebias %b pgood %b boost_mode %b",
               $realtime, pd, split, prebias, pgood, boost_mode);
  endtask

  // Stimulus draws
  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  function automatic logic draw_bit_or_x();
    case (draw(3))
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic logic [6:0] draw_hold_or_x();
    logic [6:0] value;
    for (int index = 0; index < 7; index++) value[index] = draw_bit_or_x();
    return value;
  endfunction

  // Scrambles the inputs for some cycles while reset is held, then leaves
  // them known, since X on EN after release would reach the outputs by design.
  task automatic scramble_in_reset(input int cycles, input bit stop_clock);
    clk_x = stop_clock;
    repeat (cycles) begin
      @(negedge clk_run);
      en             = draw_bit_or_x();
      hold           = draw_hold_or_x();
      boost          = draw_bit_or_x();
      window_release = draw_bit_or_x();
      window_low     = draw_bit_or_x();
    end
    clk_x = 1'b0;
    @(negedge clk_run);
    en    = draw(2);
    hold  = draw(128);
    boost = draw(2);
  endtask

  // Window outputs
  // Outside reset they are unknown while the sequence is powered down or in
  // pre-bias, where it ignores them, and random after that.
  always @(negedge clk_run) begin
    if (rst_n === 1'b1) begin
      if (pd !== 1'b0 || prebias !== 1'b0) begin
        window_release = 1'bx;
        window_low     = 1'bx;
      end else begin
        if (draw(8) == 0) window_release = ~window_release;
        if (draw(8) == 0) window_low     = ~window_low;
        if ($isunknown(window_release)) window_release = draw(2);
        if ($isunknown(window_low))     window_low     = draw(2);
      end
    end
  end

  // Sequence
  initial begin
    clk_x          = 1'b1;
    rst_n          = 1'bx;
    en             = 1'bx;
    hold           = 'x;
    boost          = 1'bx;
    window_release = 1'bx;
    window_low     = 1'bx;

    // Reset asserted with every input unknown
    #3;
    rst_n    = 1'b0;
    checking = 1'b1;
    #50;
    scramble_in_reset(12, 1'b0);
    #(HALF_PERIOD_NS / 2);
    rst_n = 1'b1;

    // Reset asserted at a random point of a wake-up
    for (int round = 0; round < ROUNDS; round++) begin
      @(negedge clk_run);
      en    = 1'b1;
      hold  = draw(128);
      boost = draw(2);
      repeat (draw(90)) begin
        @(negedge clk_run);
        if (draw(16) == 0) en = ~en;
        if (draw(32) == 0) boost = ~boost;
      end
      #(1 + draw(HALF_PERIOD_NS - 2));
      rst_n = 1'b0;
      @(negedge clk_run);
      en             = 1'bx;
      hold           = 'x;
      boost          = 1'bx;
      window_release = 1'bx;
      window_low     = 1'bx;
      scramble_in_reset(1 + draw(8), round % 3 == 0);
      #(HALF_PERIOD_NS / 2);
      rst_n = 1'b1;
    end

    // A last full wake-up
    @(negedge clk_run);
    en    = 1'b1;
    hold  = draw(128);
    boost = 1'b1;
    repeat (100) @(negedge clk_run);

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("reset test done");
    $finish;
  end

endmodule
