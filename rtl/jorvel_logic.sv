// Control logic of the Jorvel PLL with its APB register port.
module jorvel_logic #(
  parameter int ENABLE_CYCLES  = 100,
  parameter int VREG_CYCLES    = 20,
  parameter int FORCE_CYCLES   = 20,
  parameter int TIMEOUT_CYCLES = 1000,
  parameter int TRIM_GAIN_X16  = 2018
) (
  input  logic        clk,        // 50 MHz reference
  input  logic        rst_n,

  // REGISTER PORT
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  // ANALOG TOP LEVEL
  input  logic        phase_ok,
  input  logic        cnt_clk,    // ring divided by 4, asynchronous
  output logic        en,
  output logic        bypass,
  output logic        start,
  output logic [3:0]  n,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic        force_lo,
  output logic        force_mid,
  output logic        force_hi,
  output logic        pump_en,
  output logic        close,
  output logic        lock
);

  localparam logic [4:0] CTRL     = 5'h00;
  localparam logic [4:0] DIVIDE   = 5'h04;
  localparam logic [4:0] MANUAL   = 5'h08;
  localparam logic [4:0] STATUS   = 5'h0c;
  localparam logic [4:0] COUNT    = 5'h10;
  localparam logic [4:0] COUNT_LO = 5'h14;
  localparam logic [4:0] COUNT_HI = 5'h18;
  localparam logic [4:0] SETTING  = 5'h1c;

  // RESET RELEASE
  logic reset_n;

  jorvel_sync reset_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(reset_n));

  // REGISTERS
  logic        enable;
  logic        manual;
  logic [3:0]  divide;
  logic [4:0]  manual_band;
  logic [4:0]  manual_trim;
  logic        loss_flag;
  logic        write;
  logic        restart;
  logic [3:0]  state;
  logic        loss;
  logic        band_miss;
  logic        cal_error;
  logic        timeout;
  logic [10:0] count_last;
  logic [10:0] count_lo;
  logic [10:0] count_hi;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable      <= 1'b0;
      manual      <= 1'b0;
      divide      <= 4'd12;
      manual_band <= 5'd16;
      manual_trim <= 5'd16;
      loss_flag   <= 1'b0;
      restart     <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (write && paddr == CTRL) begin
        enable <= pwdata[0];
        manual <= pwdata[1];
        if (pwdata[0] && !enable)
          loss_flag <= 1'b0;
      end
      if (write && paddr == DIVIDE) begin
        divide  <= pwdata[3:0];
        restart <= enable;
      end
      if (write && paddr == MANUAL) begin
        manual_band <= pwdata[4:0];
        manual_trim <= pwdata[12:8];
      end
      if (loss)
        loss_flag <= 1'b1;
      else if (write && paddr == STATUS && pwdata[5])
        loss_flag <= 1'b0;
    end

  always_comb begin
    prdata = '0;
    case (paddr)
      CTRL:     prdata[1:0]  = {manual, enable};
      DIVIDE:   prdata[3:0]  = divide;
      MANUAL:   prdata       = {3'b000, manual_trim, 3'b000, manual_band};
      STATUS:   prdata[8:0]  = {timeout, cal_error, band_miss, loss_flag, lock, state};
      COUNT:    prdata[10:0] = count_last;
      COUNT_LO: prdata[10:0] = count_lo;
      COUNT_HI: prdata[10:0] = count_hi;
      SETTING:  prdata       = {3'b000, trim, 3'b000, band};
      default:  prdata       = '0;
    endcase
  end

  // SEQUENCER
  jorvel_sequencer #(
    .ENABLE_CYCLES(ENABLE_CYCLES), .VREG_CYCLES(VREG_CYCLES), .FORCE_CYCLES(FORCE_CYCLES),
    .TIMEOUT_CYCLES(TIMEOUT_CYCLES), .TRIM_GAIN_X16(TRIM_GAIN_X16)
  ) sequencer (
    .clk(clk), .rst_n(reset_n), .enable(enable), .manual(manual), .manual_band(manual_band),
    .manual_trim(manual_trim), .divide(divide), .restart(restart), .phase_ok(phase_ok),
    .cnt_clk(cnt_clk), .en(en), .bypass(bypass), .start(start), .band(band), .trim(trim),
    .force_lo(force_lo), .force_mid(force_mid), .force_hi(force_hi), .pump_en(pump_en),
    .close(close), .state(state), .lock(lock), .loss(loss), .band_miss(band_miss),
    .cal_error(cal_error), .timeout(timeout), .count_last(count_last), .count_lo(count_lo),
    .count_hi(count_hi)
  );

  assign n = divide;

endmodule
