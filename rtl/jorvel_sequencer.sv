// Start-up sequencer with band search, gain calibration and lock supervision.
module jorvel_sequencer #(
  parameter int ENABLE_CYCLES  = 100,   // en with bypass and start held, 2 us
  parameter int VREG_CYCLES    = 20,    // regulator recovery after the ring starts or changes band, 400 ns
  parameter int FORCE_CYCLES   = 20,    // filter settling on a new force tap, 400 ns
  parameter int TIMEOUT_CYCLES = 1000,  // 20 us from close to lock
  parameter int TRIM_GAIN_X16  = 2018,
  parameter int COUNT_WIDTH    = 11
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // CONTROL
  input  logic                   enable,
  input  logic                   manual,
  input  logic [4:0]             manual_band,
  input  logic [4:0]             manual_trim,
  input  logic [3:0]             divide,
  input  logic                   restart,

  // ANALOG
  input  logic                   phase_ok,
  input  logic                   cnt_clk,
  output logic                   en,
  output logic                   bypass,
  output logic                   start,
  output logic [4:0]             band,
  output logic [4:0]             trim,
  output logic                   force_lo,
  output logic                   force_mid,
  output logic                   force_hi,
  output logic                   pump_en,
  output logic                   close,

  // STATUS
  output logic [3:0]             state,
  output logic                   lock,
  output logic                   loss,
  output logic                   band_miss,
  output logic                   cal_error,
  output logic                   timeout,
  output logic [COUNT_WIDTH-1:0] count_last,
  output logic [COUNT_WIDTH-1:0] count_lo,
  output logic [COUNT_WIDTH-1:0] count_hi
);

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    POWER   = 4'd1,
    SEARCH  = 4'd2,
    COMPARE = 4'd3,
    EDGE    = 4'd4,
    CAL_LO  = 4'd5,
    CAL_HI  = 4'd6,
    TRIM    = 4'd7,
    CENTRE  = 4'd8,
    ACQUIRE = 4'd9,
    LOCKED  = 4'd10,
    MISS    = 4'd11
  } state_t;

  localparam int TIMER_WIDTH = 10;
  localparam int SETTLE_BOTH = VREG_CYCLES > FORCE_CYCLES ? VREG_CYCLES : FORCE_CYCLES;
  localparam logic [TIMER_WIDTH-1:0] ENABLE_WAIT  = TIMER_WIDTH'(ENABLE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] VREG_WAIT    = TIMER_WIDTH'(VREG_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] FORCE_WAIT   = TIMER_WIDTH'(FORCE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] BOTH_WAIT    = TIMER_WIDTH'(SETTLE_BOTH - 1);
  localparam logic [TIMER_WIDTH-1:0] TIMEOUT_WAIT = TIMER_WIDTH'(TIMEOUT_CYCLES - 1);

  state_t                   current;
  logic [TIMER_WIDTH-1:0]   timer;
  logic                     counting;
  logic [4:0]               search_band;  // band under test, and later the band kept
  logic [4:0]               result;       // bits of the binary search decided so far
  logic [2:0]               bit_index;
  logic                     second;       // COMPARE is counting band b + 1
  logic                     slow_edge;    // EDGE recounts band 0 at the hi tap
  logic [4:0]               cal_trim;

  // COUNTER, TRIM AND LOCK DETECT
  logic                   measure;
  logic [7:0]             window;
  logic                   count_done;
  logic [COUNT_WIDTH-1:0] count;
  logic                   abort;
  logic                   trim_start;
  logic                   trim_done;
  logic [4:0]             trim_value;
  logic                   trim_error;
  logic                   ok;
  logic                   loss_event;
  logic                   close_request;
  logic [2:0]             close_age;
  logic                   detect;

  jorvel_counter #(.WIDTH(COUNT_WIDTH)) counter (
    .clk(clk), .rst_n(rst_n), .cnt_clk(cnt_clk), .measure(measure), .abort(abort),
    .cycles(window), .done(count_done), .count(count)
  );

  jorvel_trim #(.WIDTH(COUNT_WIDTH), .TRIM_GAIN_X16(TRIM_GAIN_X16)) trim_rule (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .abort(abort), .count_lo(count_lo),
    .count_hi(count_hi), .divide(divide), .done(trim_done), .trim(trim_value), .error(trim_error)
  );

  jorvel_sync ok_sync (.clk(clk), .rst_n(rst_n), .d(phase_ok), .q(ok));

  // The first three samples of ok after close predate the released detector (fb retime and two
  // synchroniser flops), so lock detect starts three cycles later.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      close_age <= '0;
    else
      close_age <= {close_age[1:0], close_request};

  assign detect = close_request && &close_age;

  jorvel_lock_detect lock_detect (
    .clk(clk), .rst_n(rst_n), .enable(detect), .ok(ok), .lock(lock), .loss(loss_event)
  );

  // TARGETS
  logic [COUNT_WIDTH-1:0]  target_short;  // 8 N on 32 cycles
  logic [COUNT_WIDTH-1:0]  target_long;   // 16 N on 64 cycles
  logic                    keep;
  logic [4:0]              result_next;
  logic                    take_high;
  logic [4:0]              kept_band;
  logic [COUNT_WIDTH-1:0]  kept_count;
  logic [COUNT_WIDTH-1:0]  checked;
  logic                    above;
  logic                    below;

  assign target_short  = {{(COUNT_WIDTH-7){1'b0}}, divide, 3'b000};
  assign target_long   = {{(COUNT_WIDTH-8){1'b0}}, divide, 4'b0000};
  assign keep          = count <= target_short;
  assign result_next   = keep ? search_band : result;
  // Band b + 1 is the nearer when the two counts sum to less than twice the target. count_last
  // still holds the count of band b when that of b + 1 arrives.
  assign take_high     = second && ({1'b0, count_last} + {1'b0, count}) < {target_long, 1'b0};
  assign kept_band     = take_high ? search_band : (second ? search_band - 5'd1 : search_band);
  assign kept_count    = take_high || !second ? count : count_last;
  assign checked       = current == COMPARE ? kept_count : count;
  assign above         = checked > target_long;
  assign below         = checked < target_long;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current     <= OFF;
      timer       <= '0;
      counting    <= 1'b0;
      search_band <= 5'd16;
      result      <= '0;
      bit_index   <= '0;
      second      <= 1'b0;
      slow_edge   <= 1'b0;
      count_last  <= '0;
      count_lo    <= '0;
      count_hi    <= '0;
      cal_trim    <= 5'd16;
      band_miss   <= 1'b0;
      cal_error   <= 1'b0;
      timeout     <= 1'b0;
      loss        <= 1'b0;
      measure     <= 1'b0;
      window      <= 8'd32;
      trim_start  <= 1'b0;
      abort       <= 1'b0;
    end else begin
      measure    <= 1'b0;
      trim_start <= 1'b0;
      abort      <= 1'b0;
      loss       <= loss_event;

      if (!enable) begin
        current  <= OFF;
        counting <= 1'b0;
        abort    <= 1'b1;
      end else if (restart && current != OFF && current != POWER) begin
        // Loop opened, filter back to mid before the first count
        if (manual)
          current <= CENTRE;
        else
          current <= SEARCH;
        timer       <= BOTH_WAIT;
        counting    <= 1'b0;
        abort       <= 1'b1;
        search_band <= 5'd16;
        result      <= '0;
        bit_index   <= 3'd4;
        window      <= 8'd32;
        band_miss   <= 1'b0;
        cal_error   <= 1'b0;
        timeout     <= 1'b0;
      end else begin
        case (current)
          OFF: begin
            current   <= POWER;
            timer     <= ENABLE_WAIT;
            band_miss <= 1'b0;
            cal_error <= 1'b0;
            timeout   <= 1'b0;
          end

          POWER: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              if (manual) begin
                current <= CENTRE;
                timer   <= BOTH_WAIT;
              end else begin
                current <= SEARCH;
                timer   <= VREG_WAIT;
              end
              search_band <= 5'd16;
              result      <= '0;
              bit_index   <= 3'd4;
              window      <= 8'd32;
            end
          end

          SEARCH, COMPARE, EDGE, CAL_LO, CAL_HI: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (!counting) begin
              measure  <= 1'b1;
              counting <= 1'b1;
            end else if (count_done) begin
              counting   <= 1'b0;
              count_last <= count;
              case (current)
                SEARCH: begin
                  result <= result_next;
                  timer  <= VREG_WAIT;
                  if (bit_index == 3'd0) begin
                    current     <= COMPARE;
                    search_band <= result_next;
                    second      <= 1'b0;
                    window      <= 8'd64;
                  end else begin
                    bit_index   <= bit_index - 3'd1;
                    search_band <= result_next | (5'd1 << (bit_index - 3'd1));
                  end
                end

                COMPARE: begin
                  if (!second && search_band != 5'd31) begin
                    second      <= 1'b1;
                    search_band <= search_band + 5'd1;
                    timer       <= VREG_WAIT;
                  end else begin
                    search_band <= kept_band;
                    timer       <= BOTH_WAIT;
                    if (kept_band == 5'd0 && above) begin
                      current   <= EDGE;
                      slow_edge <= 1'b1;
                    end else if (kept_band == 5'd31 && below) begin
                      current   <= EDGE;
                      slow_edge <= 1'b0;
                    end else begin
                      current <= CAL_LO;
                      window  <= 8'd192;
                    end
                  end
                end

                EDGE: begin
                  if (slow_edge ? above : below) begin
                    current   <= MISS;
                    band_miss <= 1'b1;
                  end else begin
                    current <= CAL_LO;
                    timer   <= FORCE_WAIT;
                    window  <= 8'd192;
                  end
                end

                CAL_LO: begin
                  count_lo <= count;
                  current  <= CAL_HI;
                  timer    <= FORCE_WAIT;
                end

                default: begin
                  count_hi   <= count;
                  current    <= TRIM;
                  trim_start <= 1'b1;
                end
              endcase
            end
          end

          TRIM: begin
            if (trim_done) begin
              cal_trim  <= trim_value;
              cal_error <= trim_error;
              current   <= CENTRE;
              timer     <= FORCE_WAIT;
            end
          end

          CENTRE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              current <= ACQUIRE;
              timer   <= TIMEOUT_WAIT;
            end
          end

          ACQUIRE: begin
            if (lock)
              current <= LOCKED;
            else if (timer != '0)
              timer <= timer - 1'b1;
            else
              timeout <= 1'b1;
          end

          LOCKED: begin
            if (loss_event) begin
              if (manual)
                current <= CENTRE;
              else
                current <= SEARCH;
              timer       <= BOTH_WAIT;
              search_band <= 5'd16;
              result      <= '0;
              bit_index   <= 3'd4;
              window      <= 8'd32;
            end
          end

          default: ;
        endcase
      end
    end

  // OUTPUTS
  // Every analog control comes straight from a flop, so none can glitch while the state decodes.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en        <= 1'b0;
      bypass    <= 1'b0;
      start     <= 1'b1;
      band      <= 5'd16;
      trim      <= 5'd16;
      force_lo  <= 1'b0;
      force_mid <= 1'b0;
      force_hi  <= 1'b0;
      pump_en   <= 1'b0;
      close_request <= 1'b0;
    end else begin
      en        <= current != OFF;
      pump_en   <= current != OFF;
      bypass    <= current == POWER;
      start     <= current == OFF || current == POWER;
      band      <= manual ? manual_band : search_band;
      trim      <= manual ? manual_trim : cal_trim;
      force_lo  <= !close && (current == CAL_LO || (current == EDGE && !slow_edge));
      force_hi  <= !close && (current == CAL_HI || current == TRIM || (current == EDGE && slow_edge));
      force_mid <= !close && (current == POWER || current == SEARCH || current == COMPARE
                || current == CENTRE || current == MISS);
      close_request <= (current == ACQUIRE || current == LOCKED) && !restart && !loss_event;
    end

  // The detector is released on the falling reference edge, half a period before its next
  // reference edge. The first edge it sees then reads as a lead or lag of under half a period,
  // as the phase really is. Released just after a rising edge, a small lag would read as a lead
  // of nearly a whole period and kick the loop the wrong way.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      close <= 1'b0;
    else
      close <= close_request;

  assign state = current;

endmodule
