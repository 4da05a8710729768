// Count of cnt_clk edges over a window of reference cycles.
module jorvel_counter #(
  parameter int WIDTH       = 11,
  parameter int READ_CYCLES = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cnt_clk,
  input  logic             measure,
  input  logic             abort,
  input  logic [7:0]       cycles,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  // REFERENCE SIDE
  logic [7:0]             remaining;
  logic                   window;
  logic                   reading;
  logic [2:0]             read_wait;
  logic                   seen;         // the gate came back, so the ring is running
  logic                   ack;
  logic [WIDTH-1:0]       ring_count;   // cnt_clk domain

  // done rises READ_CYCLES after the window closes. The gate falls on the cnt_clk side within two
  // of its periods, so ring_count is static when it is read for any ring faster than 80 MHz.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remaining <= '0;
      window    <= 1'b0;
      reading   <= 1'b0;
      read_wait <= '0;
      seen      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        window  <= 1'b0;
        reading <= 1'b0;
      end else if (measure) begin
        window    <= 1'b1;
        remaining <= cycles - 8'd1;
        seen      <= 1'b0;
      end else if (window) begin
        if (ack)
          seen <= 1'b1;
        if (remaining == 8'd0) begin
          window    <= 1'b0;
          reading   <= 1'b1;
          read_wait <= 3'(READ_CYCLES - 1);
        end else begin
          remaining <= remaining - 8'd1;
        end
      end else if (reading) begin
        if (read_wait == 3'd0) begin
          reading <= 1'b0;
          done    <= 1'b1;
        end else begin
          read_wait <= read_wait - 3'd1;
        end
      end
    end

  // RING SIDE
  logic cnt_rst_n;
  logic gate;
  logic gate_last;

  jorvel_sync cnt_reset (.clk(cnt_clk), .rst_n(rst_n), .d(1'b1), .q(cnt_rst_n));
  jorvel_sync gate_sync (.clk(cnt_clk), .rst_n(cnt_rst_n), .d(window), .q(gate));

  always_ff @(posedge cnt_clk or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      gate_last  <= 1'b0;
      ring_count <= '0;
    end else begin
      gate_last <= gate;
      if (gate)
        ring_count <= gate_last ? ring_count + 1'b1 : {{(WIDTH-1){1'b0}}, 1'b1};
    end

  // GATE RETURN
  // A ring that never ran leaves the last window's count behind, so it reads as zero instead.
  jorvel_sync ack_sync (.clk(clk), .rst_n(rst_n), .d(gate), .q(ack));

  assign count = seen ? ring_count : '0;

endmodule
