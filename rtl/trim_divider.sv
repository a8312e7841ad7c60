// Restoring divider that gives the pump code one quotient bit a cycle.
module trim_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [13:0] dividend,
  input  logic [12:0] divisor,
  output logic [13:0] quotient,
  output logic        done
);
  logic [13:0] remainder;
  logic [3:0]  steps;
  logic        busy;
  logic [13:0] trial;

  assign trial = {remainder[12:0], quotient[13]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      steps     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        quotient  <= dividend;
        steps     <= 4'd13;
        busy      <= 1'b1;
      end else if (busy) begin
        if (trial >= {1'b0, divisor}) begin
          remainder <= trial - {1'b0, divisor};
          quotient  <= {quotient[12:0], 1'b1};
        end else begin
          remainder <= trial;
          quotient  <= {quotient[12:0], 1'b0};
        end
        if (steps == 4'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          steps <= steps - 4'd1;
        end
      end
    end
endmodule
