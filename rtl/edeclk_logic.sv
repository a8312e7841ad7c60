// Calibration, lock detection and register block of edeclk, clocked from the reference.
module edeclk_logic #(
  parameter int STARTUP_CYCLES = 800,  // 2 us, well over the bias start-up from a supply ramp (67 ns at ss)
  parameter int TRACK_WINDOWS  = 0     // lock windows from locked to track_en
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  band,
  output logic [6:0]  code,
  output logic [2:0]  ratio,
  output logic        pfd_en,
  output logic        preset,
  output logic        gain_up,
  output logic        gain_dn,
  output logic        restart,
  output logic        track_en
);
  logic        reset_n;
  logic [11:0] fb_count;

  logic        enable;
  logic [2:0]  ratio_setting;
  logic        restart_request;
  logic        band_override_enable;
  logic [3:0]  band_override;
  logic        code_override_enable;
  logic [6:0]  code_override;
  logic [11:0] k_trim;
  logic [6:0]  code_min;
  logic [6:0]  code_max;

  logic        locked;
  logic        calibrated;
  logic        cal_fail;
  logic        lock_lost;
  logic [3:0]  state_code;
  logic [3:0]  band_chosen;
  logic [6:0]  code_chosen;
  logic [11:0] count_down;
  logic [11:0] count_up;
  logic [12:0] count_difference;

  reset_sync reset_sync (
    .clk      (ref_clk),
    .reset_n  (rst_n),
    .synced_n (reset_n)
  );

  fb_counter fb_counter (
    .fb    (fb),
    .clk   (ref_clk),
    .rst_n (reset_n),
    .count (fb_count)
  );

  apb_registers registers (
    .clk                  (ref_clk),
    .rst_n                (reset_n),
    .psel                 (psel),
    .penable              (penable),
    .pwrite               (pwrite),
    .paddr                (paddr),
    .pwdata               (pwdata),
    .prdata               (prdata),
    .pready               (pready),
    .pslverr              (pslverr),
    .enable               (enable),
    .ratio_setting        (ratio_setting),
    .restart_request      (restart_request),
    .band_override_enable (band_override_enable),
    .band_override        (band_override),
    .code_override_enable (code_override_enable),
    .code_override        (code_override),
    .k_trim               (k_trim),
    .code_min             (code_min),
    .code_max             (code_max),
    .locked               (locked),
    .calibrated           (calibrated),
    .cal_fail             (cal_fail),
    .lock_lost            (lock_lost),
    .track_en             (track_en),
    .state_code           (state_code),
    .band_chosen          (band_chosen),
    .code_chosen          (code_chosen),
    .count_down           (count_down),
    .count_up             (count_up),
    .count_difference     (count_difference)
  );

  sequencer #(
    .STARTUP_CYCLES (STARTUP_CYCLES),
    .TRACK_WINDOWS  (TRACK_WINDOWS)
  ) sequencer (
    .clk                  (ref_clk),
    .rst_n                (reset_n),
    .fb_count             (fb_count),
    .enable               (enable),
    .ratio_setting        (ratio_setting),
    .restart_request      (restart_request),
    .band_override_enable (band_override_enable),
    .band_override        (band_override),
    .code_override_enable (code_override_enable),
    .code_override        (code_override),
    .k_trim               (k_trim),
    .code_min             (code_min),
    .code_max             (code_max),
    .band                 (band),
    .code                 (code),
    .ratio                (ratio),
    .pfd_en               (pfd_en),
    .preset               (preset),
    .gain_up              (gain_up),
    .gain_dn              (gain_dn),
    .restart              (restart),
    .track_en             (track_en),
    .locked               (locked),
    .calibrated           (calibrated),
    .cal_fail             (cal_fail),
    .lock_lost            (lock_lost),
    .state_code           (state_code),
    .band_chosen          (band_chosen),
    .code_chosen          (code_chosen),
    .count_down           (count_down),
    .count_up             (count_up),
    .count_difference     (count_difference)
  );
endmodule
