// Searches the band, trims the pump, closes the loop and watches lock.
module sequencer #(
  parameter int STARTUP_CYCLES = 800,  // must cover the measured bias start-up
  parameter int RELOCK_CYCLES  = 96,   // with BAND_SETTLE, 260 ns for vtrack's reset to 2 mV (about 250 ns at ss)
  parameter int BAND_SETTLE    = 8,
  parameter int BAND_WINDOW    = 32,
  parameter int GAIN_SETTLE    = 36,  // the slowest preset step is within 1% of its level after 32.4 cycles at ss
  parameter int GAIN_WINDOW    = 256,
  parameter int PRESET_CYCLES  = 32,  // closes with about 1% of a two-step move left at ss
  parameter int LOCK_WINDOW    = 16,
  parameter int LOCK_WINDOWS   = 8,    // 128 cycles, longer than the slip period of a loop 1% off
  parameter int LOCK_TIMEOUT   = 800,
  parameter int TRACK_WINDOWS  = 0     // lock windows from locked to track_en, 0 for the same edge
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] fb_count,

  input  logic        enable,
  input  logic [2:0]  ratio_setting,
  input  logic        restart_request,
  input  logic        band_override_enable,
  input  logic [3:0]  band_override,
  input  logic        code_override_enable,
  input  logic [6:0]  code_override,
  input  logic [11:0] k_trim,
  input  logic [6:0]  code_min,
  input  logic [6:0]  code_max,

  output logic [3:0]  band,
  output logic [6:0]  code,
  output logic [2:0]  ratio,
  output logic        pfd_en,
  output logic        preset,
  output logic        gain_up,
  output logic        gain_dn,
  output logic        restart,
  output logic        track_en,

  output logic        locked,
  output logic        calibrated,
  output logic        cal_fail,
  output logic        lock_lost,             // one cycle per loss
  output logic [3:0]  state_code,
  output logic [3:0]  band_chosen,
  output logic [6:0]  code_chosen,
  output logic [11:0] count_down,
  output logic [11:0] count_up,
  output logic [12:0] count_difference
);
  typedef enum logic [3:0] {
    IDLE          = 4'd0,
    STARTING      = 4'd1,
    BAND_SETTLING = 4'd2,
    BAND_COUNTING = 4'd3,
    DOWN_SETTLING = 4'd4,
    DOWN_COUNTING = 4'd5,
    UP_SETTLING   = 4'd6,
    UP_COUNTING   = 4'd7,
    TRIMMING      = 4'd8,
    PRESETTING    = 4'd9,
    ACQUIRING     = 4'd10,
    LOCKED        = 4'd11,
    FAILED        = 4'd12
  } state_t;

  typedef enum logic [1:0] {
    LEVEL_MIDDLE = 2'd0,
    LEVEL_DOWN   = 2'd1,
    LEVEL_UP     = 2'd2
  } level_t;

  localparam int SCALE       = GAIN_WINDOW / BAND_WINDOW;
  localparam int TRACK_WIDTH = $clog2(TRACK_WINDOWS + 2);

  state_t      state, state_next;
  logic [9:0]  timer, timer_next;
  logic [9:0]  lock_timer, lock_timer_next;
  logic [11:0] base, base_next;
  logic [11:0] window_count;
  logic [2:0]  step, step_next;
  logic [3:0]  kept, kept_next;
  logic [3:0]  trial, trial_next;
  logic        measured_slower, measured_slower_next;  // last search count was band kept + 1
  logic [11:0] count_fast, count_fast_next;
  logic [11:0] count_slow, count_slow_next;
  logic [11:0] count_middle, count_middle_next;
  logic [4:0]  good_windows, good_windows_next;
  logic        window_open, window_open_next;  // the first lock window has started
  logic [TRACK_WIDTH-1:0] locked_windows, locked_windows_next;  // exact windows since locked rose, held at TRACK_WINDOWS
  level_t      level, level_next;

  logic [3:0]  band_chosen_next;
  logic [6:0]  code_chosen_next;
  logic [11:0] count_down_next, count_up_next;
  logic [12:0] count_difference_next;
  logic        cal_fail_next;
  logic        lock_lost_next;

  logic        divide_start;
  logic [13:0] quotient;
  logic        divide_done;
  logic [6:0]  quotient_code;

  logic [3:0]  band_next;
  logic [6:0]  code_next;
  logic [2:0]  ratio_next;
  logic        pfd_en_next, preset_next, gain_up_next, gain_dn_next, restart_next, track_en_next;

  assign window_count  = fb_count - base;
  assign state_code    = state;
  assign quotient_code = (quotient > 14'd127) ? 7'd127 : quotient[6:0];

  function automatic logic [11:0] distance(input logic [11:0] value, input logic [11:0] target);
    return (value >= target) ? value - target : target - value;
  endfunction

  // PUMP CODE DIVIDER
  // code = round(K_trim / difference) = floor((2 K_trim + difference) / (2 difference))
  trim_divider divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend ({1'b0, k_trim, 1'b0} + {1'b0, count_difference}),
    .divisor  ({count_difference[11:0], 1'b0}),
    .quotient (quotient),
    .done     (divide_done)
  );

  // NEXT STATE
  always_comb begin
    state_next            = state;
    timer_next            = (timer == 10'd0) ? 10'd0 : timer - 10'd1;
    lock_timer_next       = lock_timer;
    base_next             = base;
    step_next             = step;
    kept_next             = kept;
    trial_next            = trial;
    measured_slower_next  = measured_slower;
    count_fast_next       = count_fast;
    count_slow_next       = count_slow;
    count_middle_next     = count_middle;
    good_windows_next     = good_windows;
    window_open_next      = window_open;
    locked_windows_next   = locked_windows;
    level_next            = level;
    band_chosen_next      = band_chosen;
    code_chosen_next      = code_chosen;
    count_down_next       = count_down;
    count_up_next         = count_up;
    count_difference_next = count_difference;
    cal_fail_next         = cal_fail;
    lock_lost_next        = 1'b0;
    divide_start          = 1'b0;

    case (state)
      IDLE: begin
        if (enable) begin
          state_next = STARTING;
          timer_next = 10'(STARTUP_CYCLES - 1);
        end
      end

      STARTING: begin
        if (timer == 10'd0) begin
          state_next = BAND_SETTLING;
          timer_next = 10'(BAND_SETTLE - 1);
          step_next  = 3'd0;
          kept_next  = 4'd0;
          trial_next = band_override_enable ? band_override : 4'd8;
        end
      end

      BAND_SETTLING: begin
        if (timer == 10'd0) begin
          state_next = BAND_COUNTING;
          timer_next = 10'(BAND_WINDOW - 1);
          base_next  = fb_count;
        end
      end

      // BAND SEARCH
      // Steps 0 to 3 try each bit from the top, and step 4 counts the other band of the final pair.
      BAND_COUNTING: begin
        if (timer == 10'd0) begin
          state_next = BAND_SETTLING;
          timer_next = 10'(BAND_SETTLE - 1);
          step_next  = step + 3'd1;
          if (band_override_enable) begin
            band_chosen_next  = trial;
            count_middle_next = window_count;
            state_next        = DOWN_SETTLING;
            timer_next        = 10'(GAIN_SETTLE - 1);
          end else if (step < 3'd3) begin
            kept_next  = (window_count >= 12'(BAND_WINDOW)) ? trial : kept;
            trial_next = ((window_count >= 12'(BAND_WINDOW)) ? trial : kept) | (4'd4 >> step);
          end else if (step == 3'd3) begin
            if (window_count >= 12'(BAND_WINDOW)) begin
              kept_next            = trial;
              count_fast_next      = window_count;
              trial_next           = trial + 4'd1;
              measured_slower_next = 1'b1;
              // Band 15 has no slower neighbour, and is only too fast above the target count.
              if (trial == 4'd15) begin
                band_chosen_next  = trial;
                count_middle_next = window_count;
                if (window_count > 12'(BAND_WINDOW)) begin
                  state_next    = FAILED;
                  cal_fail_next = 1'b1;
                end else begin
                  state_next = DOWN_SETTLING;
                  timer_next = 10'(GAIN_SETTLE - 1);
                end
              end
            end else begin
              count_slow_next      = window_count;
              trial_next           = kept;
              measured_slower_next = 1'b0;
            end
          end else begin
            if (measured_slower)
              count_slow_next = window_count;
            else
              count_fast_next = window_count;
            if (!measured_slower && kept == 4'd0 && window_count < 12'(BAND_WINDOW)) begin
              state_next       = FAILED;
              cal_fail_next    = 1'b1;
              band_chosen_next = 4'd0;
            end else begin
              state_next = DOWN_SETTLING;
              timer_next = 10'(GAIN_SETTLE - 1);
              if (distance(measured_slower ? count_fast : window_count, 12'(BAND_WINDOW))
                  <= distance(measured_slower ? window_count : count_slow, 12'(BAND_WINDOW))) begin
                band_chosen_next  = kept;
                count_middle_next = measured_slower ? count_fast : window_count;
              end else begin
                band_chosen_next  = kept + 4'd1;
                count_middle_next = measured_slower ? window_count : count_slow;
              end
            end
          end
        end
      end

      // GAIN MEASUREMENT
      DOWN_SETTLING: begin
        if (timer == 10'd0) begin
          state_next = DOWN_COUNTING;
          timer_next = 10'(GAIN_WINDOW - 1);
          base_next  = fb_count;
        end
      end

      DOWN_COUNTING: begin
        if (timer == 10'd0) begin
          state_next      = UP_SETTLING;
          timer_next      = 10'(GAIN_SETTLE - 1);
          count_down_next = window_count;
        end
      end

      UP_SETTLING: begin
        if (timer == 10'd0) begin
          state_next = UP_COUNTING;
          timer_next = 10'(GAIN_WINDOW - 1);
          base_next  = fb_count;
        end
      end

      UP_COUNTING: begin
        if (timer == 10'd0) begin
          count_up_next         = window_count;
          count_difference_next = {1'b0, window_count} - {1'b0, count_down};
          if ($signed({1'b0, window_count} - {1'b0, count_down}) <= 0) begin
            state_next    = FAILED;
            cal_fail_next = 1'b1;
          end else begin
            state_next   = TRIMMING;
          end
        end
      end

      // TRIM AND PRESET CHOICE
      TRIMMING: begin
        if (timer == 10'd0 && !divide_done) begin
          divide_start = 1'b1;
          timer_next   = 10'd1023;
        end
        if (divide_done) begin
          if (code_override_enable) begin
            code_chosen_next = code_override;
          end else begin
            code_chosen_next = quotient_code;
          end
          if (!code_override_enable
              && (quotient > {7'd0, code_max} || quotient < {7'd0, code_min} || quotient == 14'd0)) begin
            state_next    = FAILED;
            cal_fail_next = 1'b1;
          end else begin
            state_next = PRESETTING;
            timer_next = 10'(PRESET_CYCLES - 1);
            if (distance(12'(count_middle * SCALE), 12'(GAIN_WINDOW)) <= distance(count_down, 12'(GAIN_WINDOW))
                && distance(12'(count_middle * SCALE), 12'(GAIN_WINDOW)) <= distance(count_up, 12'(GAIN_WINDOW)))
              level_next = LEVEL_MIDDLE;
            else if (distance(count_down, 12'(GAIN_WINDOW)) <= distance(count_up, 12'(GAIN_WINDOW)))
              level_next = LEVEL_DOWN;
            else
              level_next = LEVEL_UP;
          end
        end
      end

      PRESETTING: begin
        if (timer == 10'd0) begin
          state_next        = ACQUIRING;
          lock_timer_next   = 10'd0;
          base_next         = fb_count;
          good_windows_next = 5'd0;
          window_open_next  = 1'b0;
        end
      end

      // LOCK DETECTION
      // The first window opens only once the count shows the restart's first fb edge, because a window
      // that spans the divider's hold always comes up short.
      ACQUIRING, LOCKED: begin
        lock_timer_next = (lock_timer == 10'd1023) ? lock_timer : lock_timer + 10'd1;
        if (!window_open) begin
          if (fb_count != base) begin
            window_open_next = 1'b1;
            timer_next       = 10'(LOCK_WINDOW - 1);
            base_next        = fb_count;
          end
        end else if (timer == 10'd0) begin
          timer_next = 10'(LOCK_WINDOW - 1);
          base_next  = fb_count;
          if (window_count == 12'(LOCK_WINDOW)) begin
            if (good_windows != 5'(LOCK_WINDOWS))
              good_windows_next = good_windows + 5'd1;
            if (good_windows + 5'd1 >= 5'(LOCK_WINDOWS))
              state_next = LOCKED;
            if (state != LOCKED)
              locked_windows_next = '0;
            else if (locked_windows != TRACK_WIDTH'(TRACK_WINDOWS))
              locked_windows_next = locked_windows + 1'b1;
          end else begin
            good_windows_next = 5'd0;
            if (state == LOCKED) begin
              lock_lost_next = 1'b1;
              state_next     = STARTING;
              timer_next     = 10'(RELOCK_CYCLES - 1);
            end
          end
        end
        if (state == ACQUIRING && state_next == ACQUIRING && lock_timer == 10'(LOCK_TIMEOUT - 1)) begin
          state_next    = FAILED;
          cal_fail_next = 1'b1;
        end
      end

      FAILED: ;

      default: state_next = IDLE;
    endcase

    if (!enable) begin
      state_next = IDLE;
    end else if (restart_request && state != IDLE) begin
      // A write during the start-up wait must not cut it short.
      state_next = STARTING;
      if (state != STARTING || timer < 10'(RELOCK_CYCLES - 1))
        timer_next = 10'(RELOCK_CYCLES - 1);
    end

    if (state_next == STARTING && state != STARTING)
      cal_fail_next = 1'b0;
  end

  // PINS
  always_comb begin
    band_next    = band;
    ratio_next   = ratio;
    code_next    = 7'd0;
    pfd_en_next  = 1'b0;
    preset_next  = 1'b1;
    gain_up_next = 1'b0;
    gain_dn_next = 1'b0;
    restart_next = 1'b0;
    track_en_next = (state_next == LOCKED) && (locked_windows_next == TRACK_WIDTH'(TRACK_WINDOWS));

    // The ratio moves only once restart is already high at the pin.
    if ((state == IDLE || state == STARTING) && restart)
      ratio_next = ratio_setting;

    case (state_next)
      IDLE, STARTING, FAILED: restart_next = 1'b1;
      BAND_SETTLING, BAND_COUNTING: band_next = trial_next;
      DOWN_SETTLING, DOWN_COUNTING: begin
        band_next    = band_chosen_next;
        gain_dn_next = 1'b1;
      end
      UP_SETTLING, UP_COUNTING, TRIMMING: begin
        band_next    = band_chosen_next;
        gain_up_next = 1'b1;
      end
      // The code goes on while the legs still dump into vdump, so the replica's bias has recovered from
      // their gate charge by closing. pfd_en rises on the last cycle because the pins change just after an
      // edge, and the first edge the PFD compares must be the one on which restart falls.
      PRESETTING: begin
        band_next    = band_chosen_next;
        code_next    = code_chosen_next;
        pfd_en_next  = (timer_next == 10'd0);
        restart_next = 1'b1;
        gain_dn_next = (level_next == LEVEL_DOWN);
        gain_up_next = (level_next == LEVEL_UP);
      end
      // The gain step falls one edge after preset, so its steering holds the preset divider's current until the
      // preset gates onto the filter have opened. Released on the closing edge, that current kicked vctrl.
      ACQUIRING, LOCKED: begin
        band_next    = band_chosen_next;
        code_next    = code_chosen_next;
        pfd_en_next  = 1'b1;
        preset_next  = 1'b0;
        gain_dn_next = (state == PRESETTING) && (level == LEVEL_DOWN);
        gain_up_next = (state == PRESETTING) && (level == LEVEL_UP);
      end
      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      lock_timer       <= '0;
      base             <= '0;
      step             <= '0;
      kept             <= '0;
      trial            <= '0;
      measured_slower  <= 1'b0;
      count_fast       <= '0;
      count_slow       <= '0;
      count_middle     <= '0;
      good_windows     <= '0;
      window_open      <= 1'b0;
      locked_windows   <= '0;
      level            <= LEVEL_MIDDLE;
      band_chosen      <= '0;
      code_chosen      <= '0;
      count_down       <= '0;
      count_up         <= '0;
      count_difference <= '0;
      cal_fail         <= 1'b0;
      lock_lost        <= 1'b0;
      locked           <= 1'b0;
      calibrated       <= 1'b0;
      band             <= '0;
      code             <= '0;
      ratio            <= 3'd4;
      pfd_en           <= 1'b0;
      preset           <= 1'b1;
      gain_up          <= 1'b0;
      gain_dn          <= 1'b0;
      restart          <= 1'b1;
      track_en         <= 1'b0;
    end else begin
      state            <= state_next;
      timer            <= timer_next;
      lock_timer       <= lock_timer_next;
      base             <= base_next;
      step             <= step_next;
      kept             <= kept_next;
      trial            <= trial_next;
      measured_slower  <= measured_slower_next;
      count_fast       <= count_fast_next;
      count_slow       <= count_slow_next;
      count_middle     <= count_middle_next;
      good_windows     <= good_windows_next;
      window_open      <= window_open_next;
      locked_windows   <= locked_windows_next;
      level            <= level_next;
      band_chosen      <= band_chosen_next;
      code_chosen      <= code_chosen_next;
      count_down       <= count_down_next;
      count_up         <= count_up_next;
      count_difference <= count_difference_next;
      cal_fail         <= cal_fail_next;
      lock_lost        <= lock_lost_next;
      locked           <= (state_next == LOCKED);
      calibrated       <= (state_next == ACQUIRING || state_next == LOCKED);
      band             <= band_next;
      code             <= code_next;
      ratio            <= ratio_next;
      pfd_en           <= pfd_en_next;
      preset           <= preset_next;
      gain_up          <= gain_up_next;
      gain_dn          <= gain_dn_next;
      restart          <= restart_next;
      track_en         <= track_en_next;
    end
endmodule
