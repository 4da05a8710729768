`timescale 1ns/1fs
// Behavioural loop of the Jorvel PLL around the logic, from a block fit.
module pll_model (
  input  wire       ref_clk,
  input  wire       en,
  input  wire       bypass,
  input  wire       start,
  input  wire [3:0] n,
  input  wire [4:0] band,
  input  wire [4:0] trim,
  input  wire       force_lo,
  input  wire       force_mid,
  input  wire       force_hi,
  input  wire       pump_en,
  input  wire       close,
  output reg        phase_ok,
  output reg        cnt_clk,
  output reg        fb
);

`include "fit.svh"

  // MODEL CONSTANTS
  localparam real STEP_NS        = 0.2;    // longest ring step between frequency updates
  localparam real FORCE_TAU_NS   = 24.0;   // force buffer, a 0.5 V step to within 5 mV in 110 ns
  localparam real PUMP_SETTLE_NS = 700.0;  // unit-current loop after pump_en
  localparam real VREG_DIP_V     = 0.010;  // VREG dip when the ring starts or changes band
  localparam real FB_DELAY_NS    = 1.0;    // divider output delay, room for negative jitter

  // TEST CONTROLS
  real    frequency_scale;  // every band scaled, for targets that no band reaches
  real    gain_scale;       // tuning slope about the mid tap scaled, for calibration errors
  real    jitter_ps;        // rms edge jitter of fb
  integer fb_mode;          // 0 the ring's fb, 1 fixed offset from ref, 2 free-running fast
  integer ring_dead;        // the ring never starts
  real    fb_offset_ns;
  real    fb_fast_ratio;
  integer seed;

  // STATE
  real    table_hz [0:32*VCTL_POINTS-1];
  real    vctl = 0.0;
  real    vc1 = 0.0;
  real    filter_ns = 0.0;
  real    current_a = 0.0;
  real    tap_v = 0.0;
  reg     forcing = 1'b0;
  reg     pump_ready = 1'b0;
  real    vreg_event_ns = 0.0;
  real    fraction = 0.0;       // ring cycle elapsed since the last rising edge
  integer prescale = 0;
  integer divide_count = 0;
  integer divide_ratio = 12;
  reg     up = 1'b0;
  reg     dn = 1'b0;
  reg     test_fb = 1'b0;
  reg     sample_ref = 1'b0;
  reg     sample_fb = 1'b0;
  reg     sample_fb_ref = 1'b0;
  wire    running = en && !start && ring_dead == 0;
  wire    fb_detector = fb_mode == 0 ? fb : test_fb;
  wire    phase_err = up ^ dn;

  // TUNING TABLE
  function real raw_hz(input integer b, input real v);
    integer i;
    real x;
    begin
      i = 0;
      while (i < VCTL_POINTS - 2 && v > fit_vctl_v[i + 1])
        i = i + 1;
      x = (v - fit_vctl_v[i]) / (fit_vctl_v[i + 1] - fit_vctl_v[i]);
      raw_hz = fit_frequency_hz[b * VCTL_POINTS + i]
             + x * (fit_frequency_hz[b * VCTL_POINTS + i + 1] - fit_frequency_hz[b * VCTL_POINTS + i]);
    end
  endfunction

  // Piecewise linear in vctl, extended along the end segments
  function real ring_hz(input integer b, input real v);
    integer i;
    real x;
    begin
      i = 0;
      while (i < VCTL_POINTS - 2 && v > fit_vctl_v[i + 1])
        i = i + 1;
      x = (v - fit_vctl_v[i]) / (fit_vctl_v[i + 1] - fit_vctl_v[i]);
      ring_hz = table_hz[b * VCTL_POINTS + i]
              + x * (table_hz[b * VCTL_POINTS + i + 1] - table_hz[b * VCTL_POINTS + i]);
      if (ring_hz < 1.0e6)
        ring_hz = 1.0e6;
    end
  endfunction

  function real vreg_factor(input real now_ns);
    real tau_ns;
    begin
      vreg_factor = 1.0;
      if (SUPPLY_SENSITIVITY_PER_V != 0.0) begin
        tau_ns = VREG_RECOVERY_S * 1.0e9 / $ln(VREG_DIP_V / 0.001);
        vreg_factor = 1.0 - SUPPLY_SENSITIVITY_PER_V * VREG_DIP_V * $exp(-(now_ns - vreg_event_ns) / tau_ns);
      end
    end
  endfunction

  // FILTER
  // Exact over an interval of constant pump current: the total charge grows linearly and the
  // difference across R relaxes with R C1 C2 / (C1 + C2).
  task advance;
    real dt;
    real e;
    real q;
    real d;
    real tau;
    begin
      dt = ($realtime - filter_ns) * 1.0e-9;
      if (dt > 0.0) begin
        if (forcing) begin
          e = $exp(-dt * 1.0e9 / FORCE_TAU_NS);
          vctl = tap_v + (vctl - tap_v) * e;
          vc1 = tap_v + (vc1 - tap_v) * e;
        end else begin
          tau = FILTER_R_OHM * FILTER_C1_F * FILTER_C2_F / (FILTER_C1_F + FILTER_C2_F);
          e = $exp(-dt / tau);
          q = FILTER_C1_F * vc1 + FILTER_C2_F * vctl + current_a * dt;
          d = (vctl - vc1) * e + current_a * tau / FILTER_C2_F * (1.0 - e);
          vctl = (q + FILTER_C1_F * d) / (FILTER_C1_F + FILTER_C2_F);
          vc1 = (q - FILTER_C2_F * d) / (FILTER_C1_F + FILTER_C2_F);
        end
        if (vctl < 0.0) vctl = 0.0;
        if (vctl > VDD_V) vctl = VDD_V;
        if (vc1 < 0.0) vc1 = 0.0;
        if (vc1 > VDD_V) vc1 = VDD_V;
      end
      filter_ns = $realtime;
    end
  endtask

  // PUMP AND FORCE
  // Kvco is negative, so the detector's up drives the pump's down source.
  always @(up or dn or trim or pump_ready or force_lo or force_mid or force_hi or en) begin
    advance;
    current_a = 0.0;
    if (pump_ready && dn)
      current_a = current_a + fit_pump_up_a[trim];
    if (pump_ready && up)
      current_a = current_a - fit_pump_dn_a[trim];
    forcing = en && (force_lo || force_mid || force_hi);
    if (force_lo)
      tap_v = VREF_V * 12.0 / 24.0;
    else if (force_mid)
      tap_v = VREF_V * 17.0 / 24.0;
    else
      tap_v = VREF_V * 22.0 / 24.0;
  end

  always @(posedge pump_en) begin
    #(PUMP_SETTLE_NS);
    pump_ready = pump_en;
  end

  always @(negedge pump_en)
    pump_ready = 1'b0;

  // VREG RECOVERY
  always @(band or running)
    if (running)
      vreg_event_ns = $realtime;

  // RING AND DIVIDERS
  task ring_edge;
    real delay_ns;
    begin
      prescale = (prescale + 1) % 4;
      cnt_clk = prescale < 2;
      divide_count = divide_count + 1;
      if (divide_count >= divide_ratio) begin
        divide_count = 0;
        divide_ratio = n;
      end
      delay_ns = FB_DELAY_NS;
      if (jitter_ps > 0.0)
        delay_ns = FB_DELAY_NS + $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) * 1.0e-6;
      if (delay_ns < 0.0)
        delay_ns = 0.0;
      if (divide_count == 0)
        fb <= #(delay_ns) 1'b1;
      else if (divide_count == divide_ratio / 2)
        fb <= #(delay_ns) 1'b0;
    end
  endtask

  task phase_jump(input integer cycles);
    divide_count = (divide_count + cycles) % divide_ratio;
  endtask

  initial begin : ring
    real f;
    real step_end;
    real t;
    real t_edge;
    reg  edge_due;
    forever begin
      advance;
      f = 0.0;
      if (running)
        f = ring_hz(band, vctl) * vreg_factor($realtime);
      step_end = $realtime + STEP_NS;
      t = $realtime;
      edge_due = f > 0.0;
      while (edge_due) begin
        t_edge = t + (1.0 - fraction) / f * 1.0e9;
        if (t_edge <= step_end) begin
          #(t_edge - $realtime);
          fraction = 0.0;
          t = t_edge;
          ring_edge;
        end else begin
          edge_due = 1'b0;
        end
      end
      #(step_end - $realtime);
      fraction = fraction + f * (step_end - t) * 1.0e-9;
    end
  end

  // DETECTOR
  always @(posedge ref_clk)
    if (close)
      up = 1'b1;

  always @(posedge fb_detector)
    if (close)
      dn = 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(RESET_DELAY_S * 1.0e9);
      up = 1'b0;
      dn = 1'b0;
    end

  always @(negedge close) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // PHASE WINDOW
  // Samples of up XOR dn a detector delay after each edge; the fb sample is retimed on the
  // falling edge of the late reference, and phase_ok is the NOR of the two.
  always @(posedge ref_clk) begin
    #(DETECTOR_DELAY_S * 1.0e9);
    sample_ref = phase_err;
  end

  always @(posedge fb_detector) begin
    #(DETECTOR_DELAY_S * 1.0e9);
    sample_fb = phase_err;
  end

  always @(negedge ref_clk) begin
    #(DETECTOR_DELAY_S * 1.0e9);
    sample_fb_ref = sample_fb;
  end

  always @(sample_ref or sample_fb_ref)
    phase_ok = !(sample_ref || sample_fb_ref);

  // TEST FEEDBACK
  always @(posedge ref_clk)
    if (fb_mode == 1) begin
      test_fb <= #(1.0e9 / REFERENCE_HZ + fb_offset_ns) 1'b1;
      test_fb <= #(1.5e9 / REFERENCE_HZ + fb_offset_ns) 1'b0;
    end

  initial begin : fast_feedback
    wait (fb_mode == 2 && close);
    forever begin
      #(0.5e9 / REFERENCE_HZ / fb_fast_ratio) test_fb = 1'b1;
      #(0.5e9 / REFERENCE_HZ / fb_fast_ratio) test_fb = 1'b0;
    end
  end

  // SET-UP
  initial begin : setup
    integer b;
    integer i;
    real mid_v;
    real mid_hz;
    load_fit;
    if (!$value$plusargs("frequency_scale=%f", frequency_scale)) frequency_scale = 1.0;
    if (!$value$plusargs("gain_scale=%f", gain_scale)) gain_scale = 1.0;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("fb_mode=%d", fb_mode)) fb_mode = 0;
    if (!$value$plusargs("fb_offset_ns=%f", fb_offset_ns)) fb_offset_ns = 0.0;
    if (!$value$plusargs("fb_fast_ratio=%f", fb_fast_ratio)) fb_fast_ratio = 1.04;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("ring_dead=%d", ring_dead)) ring_dead = 0;

    mid_v = VREF_V * 17.0 / 24.0;
    for (b = 0; b < 32; b = b + 1) begin
      mid_hz = raw_hz(b, mid_v);
      for (i = 0; i < VCTL_POINTS; i = i + 1)
        table_hz[b * VCTL_POINTS + i] = frequency_scale
          * (mid_hz + gain_scale * (fit_frequency_hz[b * VCTL_POINTS + i] - mid_hz));
    end

    $display("FIT corner=%0s reference_hz=%.6e frequency_scale=%.4f gain_scale=%.4f", FIT_CORNER, REFERENCE_HZ,
             frequency_scale, gain_scale);
    for (b = 0; b < 32; b = b + 1)
      $display("TABLE band=%0d lo_hz=%.6e mid_hz=%.6e hi_hz=%.6e", b, ring_hz(b, VREF_V * 12.0 / 24.0),
               ring_hz(b, mid_v), ring_hz(b, VREF_V * 22.0 / 24.0));
  end

  initial begin
    phase_ok = 1'b1;
    cnt_clk = 1'b0;
    fb = 1'b0;
  end

endmodule
