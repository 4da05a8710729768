// Pump trim from N and the difference of the lo and hi counts.
module jorvel_trim #(
  parameter int WIDTH         = 11,
  parameter int TRIM_GAIN_X16 = 2018
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             abort,
  input  logic [WIDTH-1:0] count_lo,
  input  logic [WIDTH-1:0] count_hi,
  input  logic [3:0]       divide,
  output logic             done,
  output logic [4:0]       trim,
  output logic             error
);

  // trim + 8 = round(TRIM_GAIN_X16 * N / (16 diff)), formed as (floor(TRIM_GAIN_X16 * N / (8 diff)) + 1) / 2.
  // The quotient is taken to seven bits after a check that it is below 128.
  localparam int PRODUCT_WIDTH = 16;
  localparam int DIVISOR_WIDTH = WIDTH + 3;

  logic signed [WIDTH:0]      difference;
  logic [PRODUCT_WIDTH-1:0]   product;
  logic [6:0]                 tail;       // product bits that enter the remainder one a step
  logic [DIVISOR_WIDTH-1:0]   divisor;
  logic [DIVISOR_WIDTH-1:0]   remainder;
  logic [DIVISOR_WIDTH:0]     operand;
  logic [DIVISOR_WIDTH+1:0]   subtracted;
  logic                       fits;
  logic [5:0]                 quotient;   // bits above the one being decided
  logic [6:0]                 doubled;
  logic [7:0]                 rounded;
  logic [2:0]                 bit_index;
  logic                       checking;
  logic                       busy;

  // TRIM_GAIN_X16 x N as a table of constants
  always_comb begin
    product = '0;
    for (int k = 0; k < 16; k++)
      if (divide == 4'(k))
        product = PRODUCT_WIDTH'(TRIM_GAIN_X16 * k);
  end

  // Inputs hold still from start to done
  assign difference = $signed({1'b0, count_lo}) - $signed({1'b0, count_hi});
  assign tail       = product[6:0];
  assign divisor    = {difference[WIDTH-1:0], 3'b000};
  assign operand    = checking ? {1'b0, remainder} : {remainder, tail[bit_index]};
  assign subtracted = {1'b0, operand} - {2'b00, divisor};
  assign fits       = !subtracted[DIVISOR_WIDTH+1];
  assign doubled    = {quotient, fits};
  assign rounded    = {1'b0, doubled} + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      bit_index <= '0;
      checking  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      trim      <= 5'd16;
      error     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        if (difference <= 0) begin
          trim  <= 5'd31;
          error <= 1'b1;
          done  <= 1'b1;
        end else begin
          remainder <= DIVISOR_WIDTH'(product[PRODUCT_WIDTH-1:7]);
          bit_index <= 3'd6;
          checking  <= 1'b1;
          busy      <= 1'b1;
        end
      end else if (busy && checking) begin
        checking <= 1'b0;
        if (fits) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          trim  <= 5'd31;
          error <= 1'b1;
        end
      end else if (busy) begin
        remainder <= fits ? subtracted[DIVISOR_WIDTH-1:0] : operand[DIVISOR_WIDTH-1:0];
        quotient  <= doubled[5:0];
        if (bit_index != 3'd0) begin
          bit_index <= bit_index - 3'd1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          if (rounded[7:1] < 7'd8) begin
            trim  <= 5'd0;
            error <= 1'b1;
          end else if (rounded[7:1] > 7'd39) begin
            trim  <= 5'd31;
            error <= 1'b1;
          end else begin
            trim  <= 5'(rounded[7:1] - 7'd8);
            error <= 1'b0;
          end
        end
      end
    end

endmodule
