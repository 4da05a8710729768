`timescale 1ns/1fs
// Self-checking testbench of the logic around the behavioural loop.
module tb_logic;

  localparam [4:0] CTRL     = 5'h00;
  localparam [4:0] DIVIDE   = 5'h04;
  localparam [4:0] MANUAL   = 5'h08;
  localparam [4:0] STATUS   = 5'h0c;
  localparam [4:0] COUNT    = 5'h10;
  localparam [4:0] COUNT_LO = 5'h14;
  localparam [4:0] COUNT_HI = 5'h18;
  localparam [4:0] SETTING  = 5'h1c;

  localparam [3:0] MISS_STATE   = 4'd11;
  localparam [3:0] SEARCH_STATE = 4'd2;
  localparam [3:0] CENTRE_STATE = 4'd8;
  localparam integer HOLD_CYCLES = 100;

  // DEVICE UNDER TEST
  reg         ref_clk = 1'b0;
  reg         rst_n = 1'b0;
  reg         psel = 1'b0;
  reg         penable = 1'b0;
  reg         pwrite = 1'b0;
  reg  [4:0]  paddr = 5'h00;
  reg  [15:0] pwdata = 16'h0000;
  wire [15:0] prdata;
  wire        pready;
  wire        phase_ok;
  wire        cnt_clk;
  wire        fb;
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

  jorvel_logic dut (
    .clk(ref_clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .phase_ok(phase_ok), .cnt_clk(cnt_clk), .en(en),
    .bypass(bypass), .start(start), .n(n), .band(band), .trim(trim), .force_lo(force_lo),
    .force_mid(force_mid), .force_hi(force_hi), .pump_en(pump_en), .close(close), .lock(lock)
  );

  pll_model model (
    .ref_clk(ref_clk), .en(en), .bypass(bypass), .start(start), .n(n), .band(band), .trim(trim),
    .force_lo(force_lo), .force_mid(force_mid), .force_hi(force_hi), .pump_en(pump_en), .close(close),
    .phase_ok(phase_ok), .cnt_clk(cnt_clk), .fb(fb)
  );

  // OPTIONS
  reg [8*16-1:0] case_name;
  integer divide_first;
  integer divide_second;
  integer rewrite_cycles;
  integer bound;
  integer manual_band;
  integer manual_trim;
  integer jitter_seed = 7;
  real    jitter_ps;
  real    period_ns;

  // REFERENCE
  // Edge jitter, not period jitter: each rising edge sits on its own ideal time.
  initial begin : reference
    integer k;
    real edge_ns;
    period_ns = 1.0e9 / model.REFERENCE_HZ;
    k = 1;
    forever begin
      edge_ns = k * period_ns;
      if (jitter_ps > 0.0)
        edge_ns = edge_ns + $dist_normal(jitter_seed, 0, $rtoi(jitter_ps * 1000.0)) * 1.0e-6;
      #(edge_ns - $realtime) ref_clk = 1'b1;
      #(period_ns / 2.0) ref_clk = 1'b0;
      k = k + 1;
    end
  end

  // CYCLE BOUND
  integer cycles = 0;

  always @(posedge ref_clk) begin
    cycles = cycles + 1;
    if (cycles >= bound) begin
      $display("BOUND cycles=%0d state=%0d", cycles, dut.state);
      $finish;
    end
  end

  // LOCK DETECT REFERENCE
  // The same rule as the RTL, fed from the phase_ok pin through two flops: lock after 64 clean
  // samples in a row, loss after 2 dirty ones, both held clear until close has been high for
  // four samples.
  reg     released = 1'b0;
  reg [2:0] close_history = 3'b000;
  reg     ok_meta = 1'b0;
  reg     ok_sync = 1'b0;
  integer clean = 0;
  integer dirty = 0;
  reg     expected_lock = 1'b0;
  integer lock_mismatches = 0;

  always @(posedge ref_clk)
    if (released) begin
      if (!(close && &close_history)) begin
        clean = 0;
        dirty = 0;
        expected_lock = 1'b0;
      end else if (ok_sync) begin
        dirty = 0;
        if (!expected_lock) begin
          clean = clean + 1;
          if (clean == 64) begin
            expected_lock = 1'b1;
            clean = 0;
          end
        end
      end else begin
        clean = 0;
        if (expected_lock) begin
          dirty = dirty + 1;
          if (dirty == 2) begin
            expected_lock = 1'b0;
            dirty = 0;
          end
        end
      end
      ok_sync = ok_meta;
      ok_meta = phase_ok;
      close_history = {close_history[1:0], close};
    end

  always @(negedge ref_clk)
    if (released && lock !== expected_lock) begin
      lock_mismatches = lock_mismatches + 1;
      if (lock_mismatches <= 5)
        $display("FAIL lock=%b where the lock rule gives %b at %.1f ns", lock, expected_lock, $realtime);
    end

  // INVARIANTS
  integer invariant_errors = 0;
  integer unknown_outputs = 0;
  real    en_rise_ns = -1.0;
  real    pump_rise_ns = -1.0;
  real    enable_hold_ns = 1.0e9;
  real    pump_lead_ns = 1.0e9;
  reg     last_start = 1'b1;
  reg     last_bypass = 1'b0;
  reg     last_close = 1'b0;
  reg     last_en = 1'b0;
  reg     last_pump_en = 1'b0;

  task invariant(input reg bad, input [8*48-1:0] what);
    if (bad) begin
      invariant_errors = invariant_errors + 1;
      if (invariant_errors <= 5)
        $display("FAIL %0s at %.1f ns", what, $realtime);
    end
  endtask

  always @(negedge ref_clk)
    if (released) begin
      if (^{en, bypass, start, n, band, trim, force_lo, force_mid, force_hi, pump_en, close, lock, pready} === 1'bx) begin
        unknown_outputs = unknown_outputs + 1;
        if (unknown_outputs <= 5)
          $display("FAIL unknown output at %.1f ns", $realtime);
      end
      invariant(force_lo + force_mid + force_hi > 1, "two force taps at once");
      invariant(close && (force_lo || force_mid || force_hi), "loop closed on a forced filter");
      if (en && !last_en)
        en_rise_ns = $realtime;
      if (pump_en && !last_pump_en)
        pump_rise_ns = $realtime;
      if (!start && last_start && $realtime - en_rise_ns < enable_hold_ns)
        enable_hold_ns = $realtime - en_rise_ns;
      if (!bypass && last_bypass && $realtime - en_rise_ns < enable_hold_ns)
        enable_hold_ns = $realtime - en_rise_ns;
      if (close && !last_close && $realtime - pump_rise_ns < pump_lead_ns)
        pump_lead_ns = $realtime - pump_rise_ns;
      invariant(close && !pump_en, "loop closed with the pump off");
      last_en = en;
      last_pump_en = pump_en;
      last_start = start;
      last_bypass = bypass;
      last_close = close;
    end

  // EVENTS
  real    release_ns = 0.0;
  real    first_lock_ns = -1.0;
  real    event_ns = -1.0;
  real    relock_ns = -1.0;
  integer lock_rises = 0;
  integer loss_events = 0;
  integer searches = 0;
  real    close_ns = -1.0;
  real    timeout_delay_ns = -1.0;
  reg     last_lock = 1'b0;
  reg     last_timeout = 1'b0;
  reg     last_closed = 1'b0;

  always @(posedge ref_clk) begin
    if (lock && !last_lock) begin
      lock_rises = lock_rises + 1;
      if (first_lock_ns < 0.0)
        first_lock_ns = $realtime - release_ns;
      if (event_ns >= 0.0 && relock_ns < 0.0)
        relock_ns = $realtime - event_ns;
    end
    if (dut.loss)
      loss_events = loss_events + 1;
    if (close && !last_closed)
      close_ns = $realtime;
    if (dut.timeout && !last_timeout)
      timeout_delay_ns = $realtime - close_ns;
    last_closed = close;
    last_timeout = dut.timeout;
    last_lock = lock;
  end

  // COUNTS
  // Every finished count, with the band and tap it was taken at, for the bench to compare with the
  // table. A binary search tries band 16 first and never again, so those counts number the searches.
  always @(posedge ref_clk)
    if (dut.sequencer.count_done) begin
      $display("COUNT t_ns=%.1f state=%0d band=%0d tap=%0d window=%0d value=%0d", $realtime, dut.state, band,
               force_lo ? 0 : (force_mid ? 1 : (force_hi ? 2 : 3)), dut.sequencer.window, dut.sequencer.count);
      if (dut.state == SEARCH_STATE && band == 5'd16)
        searches = searches + 1;
    end

  // FIRST DETECTOR PULSE
  // After each close, the first up or dn pulse must read the phase within half a reference period
  real    pulse_start_ns = -1.0;
  real    first_pulse_ns = -1.0;
  reg     pulse_armed = 1'b0;
  reg     either_last = 1'b0;

  always @(posedge close)
    pulse_armed = 1'b1;

  always @(model.up or model.dn) begin
    if ((model.up || model.dn) && !either_last)
      pulse_start_ns = $realtime;
    if (model.up && model.dn && pulse_armed) begin
      pulse_armed = 1'b0;
      if ($realtime - pulse_start_ns > first_pulse_ns)
        first_pulse_ns = $realtime - pulse_start_ns;
    end
    either_last = model.up || model.dn;
  end

  // LOOP TRACE
  // With +trace=1, one line a reference cycle while the loop is closed: vctl and the feedback
  // edge's offset from the reference edge before it
  integer trace = 0;
  real    ref_rise_ns = 0.0;
  real    fb_offset_ns = 0.0;

  always @(posedge ref_clk)
    ref_rise_ns = $realtime;

  always @(posedge fb)
    fb_offset_ns = $realtime - ref_rise_ns;

  always @(posedge ref_clk)
    if (trace != 0 && close)
      $display("TRACE t_ns=%.3f vctl_v=%.5f fb_offset_ns=%.4f phase_ok=%0d lock=%0d", $realtime, model.vctl,
               fb_offset_ns, phase_ok, lock);

  // FEEDBACK FREQUENCY
  real fb_times [0:64];
  integer fb_edges = 0;

  always @(posedge fb) begin
    fb_times[fb_edges % 65] = $realtime;
    fb_edges = fb_edges + 1;
  end

  // REGISTER PORT
  task apb_write(input [4:0] address, input [15:0] data);
    begin
      @(negedge ref_clk);
      psel = 1'b1;
      pwrite = 1'b1;
      paddr = address;
      pwdata = data;
      @(negedge ref_clk);
      penable = 1'b1;
      @(negedge ref_clk);
      psel = 1'b0;
      penable = 1'b0;
      pwrite = 1'b0;
    end
  endtask

  task apb_read(input [4:0] address, output [15:0] data);
    begin
      @(negedge ref_clk);
      psel = 1'b1;
      pwrite = 1'b0;
      paddr = address;
      @(negedge ref_clk);
      penable = 1'b1;
      #1 data = prdata;
      @(negedge ref_clk);
      psel = 1'b0;
      penable = 1'b0;
    end
  endtask

  // SEQUENCE HELPERS
  task wait_cycles(input integer count);
    repeat (count) @(posedge ref_clk);
  endtask

  // Waits for lock, a time-out or a band miss, whichever comes first
  task wait_lock;
    begin
      @(posedge ref_clk);
      while (!lock && !dut.timeout && dut.state != MISS_STATE)
        @(posedge ref_clk);
    end
  endtask

  // Waits for lock to fall, or notes that it never did
  integer unlock_failures = 0;

  task wait_unlock(input integer limit);
    integer waited;
    begin
      waited = 0;
      while (lock && waited < limit) begin
        @(posedge ref_clk);
        waited = waited + 1;
      end
      if (lock) begin
        unlock_failures = unlock_failures + 1;
        $display("FAIL lock still asserted %0d cycles after the event", limit);
      end
    end
  endtask

  task power_up(input integer divide, input integer manual);
    begin
      apb_write(DIVIDE, divide);
      apb_write(CTRL, manual ? 16'h0003 : 16'h0001);
    end
  endtask

  // REGISTER CASE
  integer register_errors = 0;

  task expect_register(input [4:0] address, input [15:0] mask, input [15:0] value);
    reg [15:0] data;
    begin
      apb_read(address, data);
      if ((data & mask) !== value) begin
        register_errors = register_errors + 1;
        $display("FAIL register %h reads %h, expected %h under mask %h", address, data, value, mask);
      end
    end
  endtask

  task register_case;
    begin
      expect_register(CTRL, 16'hffff, 16'h0000);
      expect_register(DIVIDE, 16'hffff, 16'h000c);
      expect_register(MANUAL, 16'hffff, 16'h1010);
      expect_register(STATUS, 16'hffff, 16'h0000);
      expect_register(COUNT, 16'hffff, 16'h0000);
      expect_register(SETTING, 16'hffff, 16'h1010);
      apb_write(DIVIDE, 16'h000a);
      expect_register(DIVIDE, 16'hffff, 16'h000a);
      apb_write(MANUAL, 16'h1b05);
      expect_register(MANUAL, 16'hffff, 16'h1b05);
      apb_write(CTRL, 16'h0002);
      expect_register(CTRL, 16'hffff, 16'h0002);
      expect_register(SETTING, 16'hffff, 16'h1b05);
      if (n !== 4'd10 || band !== 5'd5 || trim !== 5'd27) begin
        register_errors = register_errors + 1;
        $display("FAIL outputs n=%0d band=%0d trim=%0d after the writes", n, band, trim);
      end
      apb_write(CTRL, 16'h0000);
      expect_register(CTRL, 16'hffff, 16'h0000);
      expect_register(STATUS, 16'h000f, 16'h0000);
    end
  endtask

  // RESULT
  // The feedback frequency is judged over its last 64 periods, against the ideal reference period
  task finish_case;
    real       fb_error_ppm;
    reg [15:0] status;
    reg [15:0] count_last;
    reg [15:0] count_lo;
    reg [15:0] count_hi;
    reg [15:0] setting;
    begin
      apb_read(STATUS, status);
      apb_read(COUNT, count_last);
      apb_read(COUNT_LO, count_lo);
      apb_read(COUNT_HI, count_hi);
      apb_read(SETTING, setting);
      fb_error_ppm = 1.0e6;
      if (fb_edges >= 65)
        fb_error_ppm = (64.0 * period_ns / (fb_times[(fb_edges - 1) % 65] - fb_times[fb_edges % 65]) - 1.0) * 1.0e6;
      $display("RESULT case=%0s n=%0d locked=%0d lock_time_ns=%.3f relock_time_ns=%.3f band=%0d trim=%0d state=%0d",
               case_name, n, lock, first_lock_ns, relock_ns, setting[4:0], setting[12:8], status[3:0]);
      $display("RESULT lock_flag=%0d loss_flag=%0d band_miss=%0d cal_error=%0d timeout=%0d",
               status[4], status[5], status[6], status[7], status[8]);
      $display("RESULT count=%0d count_lo=%0d count_hi=%0d trim_gain_x16=%0d", count_last, count_lo, count_hi,
               dut.TRIM_GAIN_X16);
      $display("RESULT lock_rises=%0d loss_events=%0d searches=%0d fb_error_ppm=%.3f vctl_v=%.5f",
               lock_rises, loss_events, searches, fb_error_ppm, model.vctl);
      $display("RESULT lock_mismatches=%0d invariant_errors=%0d unknown_outputs=%0d register_errors=%0d",
               lock_mismatches, invariant_errors, unknown_outputs, register_errors);
      $display("RESULT enable_hold_ns=%.3f pump_lead_ns=%.3f timeout_delay_ns=%.3f first_pulse_ns=%.3f",
               enable_hold_ns, pump_lead_ns, timeout_delay_ns, first_pulse_ns);
      $display("RESULT unlock_failures=%0d cycles=%0d", unlock_failures, cycles);
      $display("DONE");
      $finish;
    end
  endtask

  // CASES
  initial begin : cases
    if (!$value$plusargs("case=%s", case_name)) case_name = "lock";
    if (!$value$plusargs("n=%d", divide_first)) divide_first = 12;
    if (!$value$plusargs("n_second=%d", divide_second)) divide_second = divide_first;
    if (!$value$plusargs("bound=%d", bound)) bound = 4000;
    if (!$value$plusargs("rewrite_cycles=%d", rewrite_cycles)) rewrite_cycles = 0;
    if (!$value$plusargs("band=%d", manual_band)) manual_band = 16;
    if (!$value$plusargs("trim=%d", manual_trim)) manual_trim = 16;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("trace=%d", trace)) trace = 0;

    // Reset released between reference edges
    wait_cycles(5);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ns = $realtime;
    wait_cycles(3);
    released = 1'b1;

    case (case_name)
      "registers": begin
        register_case;
      end

      "manual": begin
        apb_write(MANUAL, (manual_trim << 8) | manual_band);
        power_up(divide_first, 1);
        wait_lock;
        if (lock) wait_cycles(HOLD_CYCLES);
      end

      "loss": begin
        power_up(divide_first, 0);
        wait_lock;
        if (lock) begin
          wait_cycles(HOLD_CYCLES);
          event_ns = $realtime;
          model.phase_jump(divide_first / 2);
          wait_unlock(20);
          wait_lock;
          if (lock) wait_cycles(HOLD_CYCLES);
          // loss flag held through the relock, then cleared by writing one
          expect_register(STATUS, 16'h0020, 16'h0020);
          apb_write(STATUS, 16'h0020);
          expect_register(STATUS, 16'h0020, 16'h0000);
        end
      end

      "rewrite": begin
        power_up(divide_first, 0);
        wait_lock;
        if (lock) begin
          wait_cycles(HOLD_CYCLES);
          event_ns = $realtime;
          apb_write(DIVIDE, divide_second);
          wait_unlock(20);
          wait_lock;
          if (lock) wait_cycles(HOLD_CYCLES);
        end
      end

      "rewrite_early": begin
        power_up(divide_first, 0);
        wait_cycles(rewrite_cycles);
        event_ns = $realtime;
        apb_write(DIVIDE, divide_second);
        wait_lock;
        if (lock) wait_cycles(HOLD_CYCLES);
      end

      "window": begin
        power_up(divide_first, 0);
        @(posedge ref_clk);
        while (!dut.timeout && dut.state != MISS_STATE)
          @(posedge ref_clk);
        wait_cycles(20);
      end

      "jitter": begin
        power_up(divide_first, 0);
        wait_lock;
        if (lock) wait_cycles(5 * HOLD_CYCLES);
      end

      "miss": begin
        power_up(divide_first, 0);
        wait_lock;
        wait_cycles(50);
      end

      default: begin
        power_up(divide_first, 0);
        wait_lock;
        if (lock) wait_cycles(HOLD_CYCLES);
      end
    endcase
    finish_case;
  end

endmodule
