`timescale 1ns/1ps
// Reset test of the logic alone: no output may be unknown once reset has been applied.
module tb_reset;

  reg         clk = 1'b0;
  reg         rst_n = 1'b1;
  reg  [4:0]  paddr = 5'h00;
  wire [15:0] prdata;
  wire        pready;
  wire        en;
  wire        bypass;
  wire        start;
  wire [3:0]  n;
  wire [4:0]  band;
  wire [4:0]  trim;
  wire        force_lo;
  wire        force_mid;
  wire        force_hi;
  wire        pump_en;
  wire        close;
  wire        lock;

  // The ring is silent, so cnt_clk never moves, and phase_ok sits low
  jorvel_logic dut (
    .clk(clk), .rst_n(rst_n), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(paddr), .pwdata(16'h0000),
    .prdata(prdata), .pready(pready), .phase_ok(1'b0), .cnt_clk(1'b0), .en(en), .bypass(bypass),
    .start(start), .n(n), .band(band), .trim(trim), .force_lo(force_lo), .force_mid(force_mid),
    .force_hi(force_hi), .pump_en(pump_en), .close(close), .lock(lock)
  );

  always #10 clk = !clk;

  // OUTPUT CHECK
  localparam integer OUTPUTS = 21;
  reg [OUTPUTS-1:0] unknown = '0;
  integer index;
  integer total;

  task check;
    begin
      if (^en === 1'bx) unknown[0] = 1'b1;
      if (^bypass === 1'bx) unknown[1] = 1'b1;
      if (^start === 1'bx) unknown[2] = 1'b1;
      if (^n === 1'bx) unknown[3] = 1'b1;
      if (^band === 1'bx) unknown[4] = 1'b1;
      if (^trim === 1'bx) unknown[5] = 1'b1;
      if (^force_lo === 1'bx) unknown[6] = 1'b1;
      if (^force_mid === 1'bx) unknown[7] = 1'b1;
      if (^force_hi === 1'bx) unknown[8] = 1'b1;
      if (^pump_en === 1'bx) unknown[9] = 1'b1;
      if (^close === 1'bx) unknown[10] = 1'b1;
      if (^lock === 1'bx) unknown[11] = 1'b1;
      if (^pready === 1'bx) unknown[12] = 1'b1;
      if (^prdata === 1'bx) unknown[13 + paddr[4:2]] = 1'b1;
    end
  endtask

  task name(input integer bit_index);
    case (bit_index)
      0: $display("UNKNOWN en");
      1: $display("UNKNOWN bypass");
      2: $display("UNKNOWN start");
      3: $display("UNKNOWN n");
      4: $display("UNKNOWN band");
      5: $display("UNKNOWN trim");
      6: $display("UNKNOWN force_lo");
      7: $display("UNKNOWN force_mid");
      8: $display("UNKNOWN force_hi");
      9: $display("UNKNOWN pump_en");
      10: $display("UNKNOWN close");
      11: $display("UNKNOWN lock");
      12: $display("UNKNOWN pready");
      default: $display("UNKNOWN prdata at address %h", (bit_index - 13) * 4);
    endcase
  endtask

  // SEQUENCE
  // Reset is asserted between edges, held for four cycles and released between edges. Every
  // output, and prdata at every address, is then checked for two reference cycles each.
  initial begin
    #5 rst_n = 1'b0;
    #80 rst_n = 1'b1;
    @(negedge clk);
    for (index = 0; index < 8; index = index + 1) begin
      paddr = index * 4;
      #1 check;
      @(negedge clk);
      check;
      @(negedge clk);
      check;
    end
    total = 0;
    for (index = 0; index < OUTPUTS; index = index + 1)
      if (unknown[index]) begin
        name(index);
        total = total + 1;
      end
    $display("RESULT outputs=%0d unknown_outputs=%0d", OUTPUTS, total);
    $display("DONE");
    $finish;
  end

  // CYCLE BOUND
  integer cycles = 0;

  always @(posedge clk) begin
    cycles = cycles + 1;
    if (cycles >= 200) begin
      $display("BOUND cycles=%0d", cycles);
      $finish;
    end
  end

endmodule
