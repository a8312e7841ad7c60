// APB slave holding the control, status, band, code, gain and trim registers.
module apb_registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic [2:0]  ratio_setting,
  output logic        restart_request,
  output logic        band_override_enable,
  output logic [3:0]  band_override,
  output logic        code_override_enable,
  output logic [6:0]  code_override,
  output logic [11:0] k_trim,
  output logic [6:0]  code_min,
  output logic [6:0]  code_max,

  input  logic        locked,
  input  logic        calibrated,
  input  logic        cal_fail,
  input  logic        lock_lost,
  input  logic        track_en,
  input  logic [3:0]  state_code,
  input  logic [3:0]  band_chosen,
  input  logic [6:0]  code_chosen,
  input  logic [11:0] count_down,
  input  logic [11:0] count_up,
  input  logic [12:0] count_difference
);
  // ADDRESSES
  localparam logic [7:0] CTRL        = 8'h00;
  localparam logic [7:0] STATUS      = 8'h04;
  localparam logic [7:0] BAND        = 8'h08;
  localparam logic [7:0] CODE        = 8'h0C;
  localparam logic [7:0] GAIN        = 8'h10;
  localparam logic [7:0] GAIN_COUNTS = 8'h14;
  localparam logic [7:0] TRIM        = 8'h18;

  logic        loss_of_lock;
  logic        setup, access;
  logic        mapped, bad_ratio;
  logic [31:0] read_value;
  logic [31:0] difference_word;

  assign setup  = psel && !penable;
  assign access = psel && penable;
  assign pready = 1'b1;
  assign difference_word = 32'($signed(count_difference));

  always_comb
    case (paddr)
      CTRL, STATUS, BAND, CODE, GAIN, GAIN_COUNTS, TRIM: mapped = 1'b1;
      default: mapped = 1'b0;
    endcase

  assign bad_ratio = pwrite && paddr == CTRL && pwdata[6:4] > 3'd4;

  // READ MUX
  always_comb
    case (paddr)
      CTRL:        read_value = {18'd0, code_override_enable, band_override_enable, 5'd0, ratio_setting, 3'd0, enable};
      STATUS:      read_value = {20'd0, state_code, 3'd0, track_en, loss_of_lock, cal_fail, calibrated, locked};
      BAND:        read_value = {12'd0, band_override, 12'd0, band_chosen};
      CODE:        read_value = {9'd0, code_override, 9'd0, code_chosen};
      GAIN:        read_value = difference_word;
      GAIN_COUNTS: read_value = {4'd0, count_up, 4'd0, count_down};
      TRIM:        read_value = {1'b0, code_max, 1'b0, code_min, 4'd0, k_trim};
      default:     read_value = 32'd0;
    endcase

  // RESPONSE
  // Data and error are taken in the setup phase, so both leave a flip-flop in the access phase.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= (setup && !pwrite) ? read_value : 32'd0;
      pslverr <= setup && (!mapped || bad_ratio);
    end

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable               <= 1'b0;
      ratio_setting        <= 3'd4;
      restart_request      <= 1'b0;
      band_override_enable <= 1'b0;
      band_override        <= '0;
      code_override_enable <= 1'b0;
      code_override        <= '0;
      k_trim               <= 12'd2450;
      code_min             <= 7'd24;
      code_max             <= 7'd125;
      loss_of_lock         <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      if (access && pwrite && mapped && !bad_ratio)
        case (paddr)
          CTRL: begin
            enable               <= pwdata[0];
            ratio_setting        <= pwdata[6:4];
            restart_request      <= pwdata[8] || pwdata[6:4] != ratio_setting;
            band_override_enable <= pwdata[12];
            code_override_enable <= pwdata[13];
          end
          BAND: band_override <= pwdata[19:16];
          CODE: code_override <= pwdata[22:16];
          TRIM: begin
            k_trim   <= pwdata[11:0];
            code_min <= pwdata[22:16];
            code_max <= pwdata[30:24];
          end
          default: ;
        endcase

      if (lock_lost)
        loss_of_lock <= 1'b1;
      else if (access && pwrite && paddr == STATUS && pwdata[3])
        loss_of_lock <= 1'b0;
    end
endmodule
