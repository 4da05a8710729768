// Lock and loss of lock from the detector's phase_ok.
module jorvel_lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic ok,
  output logic lock,
  output logic loss
);

  localparam int CLEAN_WIDTH = $clog2(LOCK_CYCLES);
  localparam int DIRTY_WIDTH = $clog2(LOSS_CYCLES) > 0 ? $clog2(LOSS_CYCLES) : 1;
  localparam logic [CLEAN_WIDTH-1:0] CLEAN_LAST = CLEAN_WIDTH'(LOCK_CYCLES - 1);
  localparam logic [DIRTY_WIDTH-1:0] DIRTY_LAST = DIRTY_WIDTH'(LOSS_CYCLES - 1);

  logic [CLEAN_WIDTH-1:0] clean;  // consecutive cycles with phase_ok, less one
  logic [DIRTY_WIDTH-1:0] dirty;  // consecutive cycles without it, less one

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean <= '0;
      dirty <= '0;
      lock  <= 1'b0;
      loss  <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!enable) begin
        clean <= '0;
        dirty <= '0;
        lock  <= 1'b0;
      end else if (ok) begin
        dirty <= '0;
        if (!lock) begin
          if (clean == CLEAN_LAST) begin
            lock  <= 1'b1;
            clean <= '0;
          end else begin
            clean <= clean + 1'b1;
          end
        end
      end else begin
        clean <= '0;
        if (lock) begin
          if (dirty == DIRTY_LAST) begin
            lock  <= 1'b0;
            loss  <= 1'b1;
            dirty <= '0;
          end else begin
            dirty <= dirty + 1'b1;
          end
        end
      end
    end

endmodule
