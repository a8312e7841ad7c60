// Holds reset with every other input unknown, then random, and counts outputs left unknown or track_en high.
`timescale 1ps / 1ps
module reset_test;
  localparam int OUTPUTS = 12;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        fb;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [3:0]  band;
  logic [6:0]  code;
  logic [2:0]  ratio;
  logic        pfd_en;
  logic        preset;
  logic        gain_up;
  logic        gain_dn;
  logic        restart;
  logic        track_en;

  integer      seed = 20261222;
  integer      fb_seed = 7;
  logic        random_fb = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  integer      total;
  integer      tracking = 0;  // samples with track_en not low before the sequencer can lock

  edeclk_logic dut (.*);

  always #1250 ref_clk = ~ref_clk;

  // fb toggles at random times once the inputs are known
  always begin
    #({$random(fb_seed)} % 700 + 100);
    if (random_fb)
      fb = ~fb;
  end

  task automatic sample();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(band), $isunknown(code),
           $isunknown(ratio), $isunknown(pfd_en), $isunknown(preset), $isunknown(gain_up),
           $isunknown(gain_dn), $isunknown(restart), $isunknown(track_en)};
    unknown |= now;
  endtask

  task automatic sample_tracking();
    if (track_en !== 1'b0)
      tracking++;
  endtask

  task automatic random_inputs();
    psel    = $random(seed);
    penable = $random(seed);
    pwrite  = $random(seed);
    paddr   = {$random(seed)} % 32;
    pwdata  = $random(seed);
  endtask

  initial begin
    // UNKNOWN INPUTS UNDER RESET
    rst_n   = 1'b0;
    fb      = 1'bx;
    psel    = 1'bx;
    penable = 1'bx;
    pwrite  = 1'bx;
    paddr   = 'x;
    pwdata  = 'x;
    repeat (2) @(posedge ref_clk);
    repeat (16) begin
      @(negedge ref_clk);
      sample();
      sample_tracking();
    end

    // RANDOM INPUTS UNDER RESET
    fb = 1'b0;
    random_fb = 1'b1;
    repeat (16) begin
      @(negedge ref_clk);
      random_inputs();
      sample();
      sample_tracking();
    end

    // RELEASE WITH RANDOM INPUTS
    // Random writes enable the sequencer and set any ratio, so outputs move through its states. No lock can
    // come before the start-up wait has passed, so track_en must stay low over it.
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 4000; cycle++) begin
      @(negedge ref_clk);
      random_inputs();
      #1;
      sample();
      if (cycle < 800)
        sample_tracking();
    end

    total = 0;
    for (int i = 0; i < OUTPUTS; i++)
      total += unknown[i];
    $display("unknown outputs mask = %b", unknown);
    $display("reset_unknown_outputs = %0d", total);
    $display("reset_track_en_high = %0d", tracking);
    $finish;
  end
endmodule
