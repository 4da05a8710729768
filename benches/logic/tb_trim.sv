`timescale 1ns/1ps
// Trim rule of the RTL on a list of counts, for comparison with the model's rule.
module tb_trim #(
  parameter integer TRIM_GAIN_X16 = 0
);

  reg         clk = 1'b0;
  reg         rst_n = 1'b0;
  reg         start = 1'b0;
  reg  [10:0] count_lo = 11'd0;
  reg  [10:0] count_hi = 11'd0;
  reg  [3:0]  divide = 4'd8;
  wire        done;
  wire [4:0]  trim;
  wire        error;

  jorvel_trim #(.TRIM_GAIN_X16(TRIM_GAIN_X16)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .count_lo(count_lo), .count_hi(count_hi),
    .divide(divide), .done(done), .trim(trim), .error(error)
  );

  always #10 clk = !clk;

  // VECTORS
  // Each line of the file holds count_lo, count_hi and N in decimal
  integer file;
  integer fields;
  integer lo;
  integer hi;
  integer n;
  integer waited;
  reg [8*256-1:0] path;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("FAIL no +vectors file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open the vectors file");
      $finish;
    end
    #25 rst_n = 1'b1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d\n", lo, hi, n);
      if (fields == 3) begin
        @(negedge clk);
        count_lo = lo;
        count_hi = hi;
        divide = n;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        waited = 0;
        while (!done && waited < 40) begin
          @(negedge clk);
          waited = waited + 1;
        end
        if (done)
          $display("TRIM count_lo=%0d count_hi=%0d n=%0d trim=%0d error=%0d", lo, hi, n, trim, error);
        else
          $display("FAIL no result for count_lo=%0d count_hi=%0d n=%0d", lo, hi, n);
      end
    end
    $display("RESULT trim_gain_x16=%0d", TRIM_GAIN_X16);
    $display("DONE");
    $finish;
  end

  // CYCLE BOUND
  integer cycles = 0;

  always @(posedge clk) begin
    cycles = cycles + 1;
    if (cycles >= 200000) begin
      $display("BOUND cycles=%0d", cycles);
      $finish;
    end
  end

endmodule
