// BUNTING-VREF real-number model: self-checking bench
//
// Runs the model alone in Icarus (iverilog -g2012, vvp -n; `make model-tb`)
// and holds it to this bench's own transcription of the equations in the
// model's header. Every parameter is read from the instance (dut.V0, ...),
// so the checks hold for any parameter file of model/params. Groups:
//   startup      10 us supply ramp from 0 at 27 C, then a 1.0 V, 20 us brown-out
//   temperature  -40 to 125 C in 5 C steps, CCEN high and low, box-method drift
//   supply       seeded supply-noise record with 10 kHz and 10 MHz tones, read
//                by single-bin DFTs against H(jw); a 100 mV, 10 MHz square wave
//   ccen         CCEN high -> low -> high at -40, 27 and 125 C
//   current      IDD at 27 C, at T0, at VDD_NOM + 0.15 V, at -40 and 125 C
// Every sample checks the outputs for x, z and NaN; each group counts them in
// one check. A group prints "group NAME: N checks, M failed" as it finishes and
// a failed check "FAIL GROUP NAME: got X, expected Y". The last two lines are
// the figures checks and failures; a run that stops early prints neither.

`timescale 1ns / 1ps
`include "bunting_vref_tt.svh"

module model_tb;

  // ---- bench settings (the model's parameters are read from dut) ----------
  localparam real TWO_PI    = 6.283185307179586;
  localparam real SAMPLE_NS = 10.0;     // ns, sample interval at a held supply
  localparam real V_TOL     = 10.0e-6;  // V, VREF against the bench's curve
  localparam real I_TOL     = 1.0e-9;   // A, IDD against the bench's current
  localparam real DRIFT_MAX = 60.0;     // ppm/C, specification, typical drift
  localparam real IDD_MAX   = 16.0e-6;  // A, specification, supply current
  localparam real SQ_MAX    = 8.0e-3;   // V, specification, square-wave peak-to-peak
  localparam real SETTLE_NS = 40.0e3;   // ns, specification, start-up and restart
  localparam real BAND      = 0.01;     // settled: within 1% of the final value
  localparam real RAMP_NS   = 10.0e3;   // ns, supply ramp from 0 to VDD_NOM
  localparam real RAMP_STEP = 5.0;      // ns, ramp drawn in steps
  localparam real EDGE_NS   = 100.0;    // ns, brown-out edges
  localparam real EDGE_STEP = 1.0;      // ns, edges drawn in steps
  localparam real DIP_V     = 1.0;      // V, brown-out supply
  localparam real DIP_NS    = 20.0e3;   // ns, brown-out length
  localparam real T_TOL_NS  = 50.0;     // ns, settle time against its prediction
  // supply-noise record: two 10 kHz periods sampled every 2 ns
  localparam integer REC_N  = 100000;   // samples
  localparam real    REC_DT = 2.0;      // ns
  localparam integer K_LO   = 2;        // bin of 10 kHz: 10 kHz * 200 us
  localparam integer K_HI   = 2000;     // bin of 10 MHz
  localparam real    F_LO   = 10.0e3;   // Hz
  localparam real    F_HI   = 10.0e6;   // Hz
  localparam real NOISE_PK  = 20.0e-3;  // V, uniform white noise, peak
  localparam real TONE_LO   = 3.0e-3;   // V, 10 kHz tone amplitude
  localparam real TONE_HI   = 2.0e-3;   // V, 10 MHz tone amplitude
  localparam bit [31:0] SEED = 32'h2545F491;
  localparam real GAIN_TOL  = 0.5;      // dB
  localparam real PHASE_TOL = 5.0;      // degrees
  // square wave: 100 mV peak-to-peak, 10 MHz, 1 ns edges, 0.25 ns steps
  localparam real    SQ_A     = 50.0e-3; // V, half of peak-to-peak
  localparam real    SQ_STEP  = 0.25;    // ns
  localparam integer SQ_PER   = 400;     // steps a period (100 ns)
  localparam integer SQ_EDGE  = 4;       // steps an edge (1 ns)
  localparam integer SQ_RUN   = 30;      // periods run
  localparam integer SQ_READ  = 10;      // last periods read
  localparam real    SQ_TOL   = 0.10;    // of the predicted peak-to-peak

  // ---- the model -----------------------------------------------------------
  real        vdd    = 0.0;
  real        temp_c = 27.0;
  reg         ccen   = 1'b1;
  real        vref, idd;
  wire [63:0] vref_bits, idd_bits;

  bunting_vref #(`BUNTING_VREF_TT) dut (
      .vdd(vdd), .temp_c(temp_c), .ccen(ccen),
      .vref(vref), .idd(idd), .vref_bits(vref_bits), .idd_bits(idd_bits));

  // the same list once more, into a module that stops the run on a parameter
  // left out of the file (the model would take its default)
  model_tb_params #(`BUNTING_VREF_TT) given ();

  // ---- the equations, from the model's header --------------------------------
  // sp(x) = ln(1 + exp(x)), as x + ln(1 + exp(-x)) above 0
  function automatic real sp(input real x);
    if (x > 0.0) sp = x + $ln(1.0 + $exp(-x));
    else         sp = $ln(1.0 + $exp(x));
  endfunction

  // onsets in K: Dc = GC sp_c, Dh = GH sp_h (IGC, IGH in A/K take the same)
  function automatic real sp_c(input real t);
    sp_c = dut.SC * sp((dut.TBC - t) / dut.SC);
  endfunction

  function automatic real sp_h(input real t);
    sp_h = dut.SH * sp((t - dut.TBH) / dut.SH);
  endfunction

  // Vs = V1(T) - en (Dc + Dh)
  function automatic real vs_expected(input real t, input bit en);
    real dt;
    dt = t - dut.T0;
    vs_expected = dut.V0 + dut.TC1 * dt + dut.TC2 * dt * dt;
    if (en) vs_expected = vs_expected - (dut.GC * sp_c(t) + dut.GH * sp_h(t));
  endfunction

  // IDD of the running reference, u = VDD - VDD_NOM
  function automatic real idd_expected(input real t, input bit en, input real u);
    real dt;
    dt = t - dut.T0;
    idd_expected = dut.I0 + dut.IT1 * dt + dut.IT2 * dt * dt + dut.IV * u;
    if (en) idd_expected = idd_expected + dut.IGC * sp_c(t) + dut.IGH * sp_h(t);
  endfunction

  // s, time constant of the supply pole
  function automatic real tau_p();
    tau_p = 1.0 / (TWO_PI * dut.FP);
  endfunction

  // H(j 2 pi f) = AINF + (A0 - AINF) / (1 + j f / FP), as read from samples of
  // a supply held in steps of hold seconds (0: continuous). AINF sees each
  // held value at once; the pole sees the staircase, whose spectrum is the
  // samples' times (1 - exp(-j w hold)) / (j w hold)
  task automatic rejection(input real f, input real hold, output real re, output real im);
    real x, b, p_re, p_im, th, z_mag, z_re, z_im;
    x    = f / dut.FP;
    b    = dut.A0 - dut.AINF;
    p_re = b / (1.0 + x * x);
    p_im = -b * x / (1.0 + x * x);
    th   = TWO_PI * f * hold;
    if (th > 0.0) begin
      z_mag = $sin(th / 2.0) / (th / 2.0);
      z_re  = z_mag * $cos(th / 2.0);
      z_im  = -z_mag * $sin(th / 2.0);
    end else begin
      z_re = 1.0;
      z_im = 0.0;
    end
    re = dut.AINF + p_re * z_re - p_im * z_im;
    im = p_re * z_im + p_im * z_re;
  endtask

  // VREF once VDD has passed VON: the model saw u_on = VDD - VDD_NOM at t_on
  // and the supply then rises at r V/s to VDD_NOM (times in s); vs is the
  // curve's value. VREF = up(t) (vs + AINF u + x), the pole state x starting
  // from its DC value (A0 - AINF) u_on and following x' = ((A0 - AINF) u - x) / tau,
  // in closed form for a ramp
  function automatic real vref_start(input real t, input real t_on, input real u_on,
                                     input real r, input real vs);
    real b, tau, t_e, up, u, x;
    b   = dut.A0 - dut.AINF;
    tau = tau_p();
    t_e = t_on - u_on / r;       // VDD reaches VDD_NOM
    if (t - t_on <= dut.TON_DELAY) begin
      vref_start = 0.0;
    end else begin
      up = 1.0 - $exp(-(t - t_on - dut.TON_DELAY) / dut.TAU_UP);
      if (t < t_e) begin
        u = u_on + r * (t - t_on);
        x = b * (u - r * tau * (1.0 - $exp(-(t - t_on) / tau)));
      end else begin
        u = 0.0;
        x = -b * r * tau * (1.0 - $exp(-(t_e - t_on) / tau)) * $exp(-(t - t_e) / tau);
      end
      vref_start = up * (vs + dut.AINF * u + x);
    end
  endfunction

  // s, predicted time from which vref_start stays within the band about vs,
  // searched back from t_end in 100 ns steps, then forward in 1 ns steps
  function automatic real entry_time(input real t_on, input real u_on, input real r,
                                     input real vs, input real t_end);
    real t;
    t = t_end;
    while (t > t_on + dut.TON_DELAY
           && abs_real(vref_start(t, t_on, u_on, r, vs) - vs) <= BAND * vs)
      t = t - 100.0e-9;
    while (t < t_end && !(abs_real(vref_start(t, t_on, u_on, r, vs) - vs) <= BAND * vs))
      t = t + 1.0e-9;
    entry_time = t;
  endfunction

  function automatic real abs_real(input real x);
    abs_real = x < 0.0 ? -x : x;
  endfunction

  // ---- checks --------------------------------------------------------------
  string  group;
  integer n_checks = 0, n_fail = 0;          // whole run
  integer g_checks, g_fail, g_samples, g_unknown;

  task automatic group_begin(input string name);
    group     = name;
    g_checks  = 0;
    g_fail    = 0;
    g_samples = 0;
    g_unknown = 0;
  endtask

  task automatic tally(input bit ok);
    g_checks = g_checks + 1;
    n_checks = n_checks + 1;
    if (!ok) begin
      g_fail = g_fail + 1;
      n_fail = n_fail + 1;
    end
  endtask

  // |got - want| <= tol; scale and unit only for the message
  task automatic check_near(input string name, input real got, input real want,
                            input real tol, input real scale, input string unit);
    bit ok;
    ok = (got == got) && (got - want <= tol) && (want - got <= tol);
    tally(ok);
    if (!ok)
      $display("FAIL %0s %0s: got %0.7g %0s, expected %0.7g %0s within %0.3g %0s",
               group, name, got / scale, unit, want / scale, unit, tol / scale, unit);
  endtask

  task automatic check_max(input string name, input real got, input real lim,
                           input real scale, input string unit);
    bit ok;
    ok = (got == got) && (got <= lim);
    tally(ok);
    if (!ok)
      $display("FAIL %0s %0s: got %0.6g %0s, expected at most %0.6g %0s",
               group, name, got / scale, unit, lim / scale, unit);
  endtask

  task automatic check_none(input string name, input integer got, input string what);
    tally(got == 0);
    if (got != 0)
      $display("FAIL %0s %0s: got %0d %0s, expected none", group, name, got, what);
  endtask

  task automatic group_end();
    check_none("unknown", g_unknown, "samples with an output at x, z or NaN");
    if (g_samples == 0) begin
      tally(1'b0);
      $display("FAIL %0s samples: got 0 samples, expected some", group);
    end
    $display("group %0s: %0d checks, %0d failed", group, g_checks, g_fail);
  endtask

  // ---- sampling --------------------------------------------------------------
  // Inputs change at the start of a step and are sampled at its middle, clear
  // of the model's updates at the step's edges.
  real s_vref, s_idd, s_vdd, s_t;   // last sample; s_t in ns

  task automatic sample();
    s_vref    = vref;
    s_idd     = idd;
    s_vdd     = vdd;
    s_t       = $realtime;
    g_samples = g_samples + 1;
    if ($isunknown(vref_bits) || $isunknown(idd_bits) || vref != vref || idd != idd)
      g_unknown = g_unknown + 1;
  endtask

  task automatic step(input real dt_ns);
    #(dt_ns / 2.0);
    sample();
    #(dt_ns / 2.0);
  endtask

  task automatic hold(input real t_ns, input real dt_ns);
    integer k, n;
    n = $rtoi(t_ns / dt_ns + 0.999);
    for (k = 0; k < n; k = k + 1) step(dt_ns);
  endtask

  // wait out the supply pole after a supply disturbance
  task automatic settle_supply();
    hold(14.0 * tau_p() * 1.0e9 + 1000.0, 100.0);
  endtask

  // ---- start-up tracking ------------------------------------------------------
  real    band_ref;      // V, final value
  real    t_spec;        // ns, from here on VREF must be within the band
  real    worst_after;   // worst deviation from t_spec on, of band_ref
  real    t_in;          // ns, first sample of the current run inside the band
  bit     in_band;
  integer n_below, n_below_on;

  task automatic track_reset();
    worst_after = 0.0;
    in_band     = 0;
    t_in        = -1.0;
    n_below     = 0;
    n_below_on  = 0;
  endtask

  task automatic track_step(input real dt_ns);
    real dev;
    step(dt_ns);
    if (s_vdd < dut.VON) begin
      n_below = n_below + 1;
      if (s_vref != 0.0) n_below_on = n_below_on + 1;
    end
    dev = (s_vref - band_ref) / band_ref;
    if (dev < 0.0) dev = -dev;
    if (dev <= BAND) begin
      if (!in_band) t_in = s_t;
      in_band = 1;
    end else begin
      in_band = 0;
    end
    if (s_t >= t_spec && !(dev <= worst_after)) worst_after = dev;
  endtask

  // ---- groups ----------------------------------------------------------------
  task automatic run_startup();
    real    t0, t_on, u_on, r, t_ret, t_pred, t_simple, t_end, t_enter, wait_ns;
    integer k, n, n_dip_zero;
    group_begin("startup");
    // each record runs on until the start-up and the supply pole have settled
    wait_ns   = 14.0 * (dut.TAU_UP + tau_p()) * 1.0e9;
    band_ref  = vs_expected(27.0, 1'b1);
    temp_c    = 27.0;
    ccen      = 1'b1;
    vdd       = 0.0;
    track_reset();
    t_spec = 1.0e30;
    hold(1000.0, SAMPLE_NS);

    // ramp from 0 to VDD_NOM in 10 us; the prediction starts from the step
    // at which the model sees VDD at or above VON
    t0       = $realtime;
    t_spec   = t0 + SETTLE_NS;
    t_simple = t0 + RAMP_NS * dut.VON / dut.VDD_NOM
               + (dut.TON_DELAY + dut.TAU_UP * $ln(100.0)) * 1.0e9;
    r        = dut.VDD_NOM / (RAMP_NS * 1.0e-9);
    t_on     = -1.0;
    n = $rtoi(RAMP_NS / RAMP_STEP + 0.5);
    for (k = 0; k < n; k = k + 1) begin
      vdd = dut.VDD_NOM * (k + 1) / n;
      if (t_on < 0.0 && vdd >= dut.VON) begin
        t_on = $realtime;
        u_on = vdd - dut.VDD_NOM;
      end
      track_step(RAMP_STEP);
    end
    t_end = t0 + SETTLE_NS + 20.0e3;
    if (t_on + dut.TON_DELAY * 1.0e9 + wait_ns > t_end) t_end = t_on + dut.TON_DELAY * 1.0e9 + wait_ns;
    t_pred = entry_time(t_on * 1.0e-9, u_on, r, band_ref, t_end * 1.0e-9) * 1.0e9;
    while ($realtime < t_end) track_step(SAMPLE_NS);
    t_enter = in_band ? t_in : $realtime;
    $display("startup: within 1%% from %0.5g us after the ramp's start; predicted %0.5g us (t(VON) + TON_DELAY + TAU_UP ln 100: %0.5g us)",
             (t_enter - t0) * 1.0e-3, (t_pred - t0) * 1.0e-3, (t_simple - t0) * 1.0e-3);
    check_none("ramp_off", n_below_on, "samples with VREF not 0 while VDD is below VON");
    check_max("ramp_settled_40us", 100.0 * worst_after, 100.0 * BAND, 1.0, "% off");
    check_near("ramp_settle_time", (t_enter - t0) * 1.0e-9, (t_pred - t0) * 1.0e-9,
               (T_TOL_NS + SAMPLE_NS) * 1.0e-9, 1.0e-6, "us");
    check_near("ramp_final", s_vref, band_ref, V_TOL, 1.0e-3, "mV");

    // brown-out: 1.0 V for 20 us with 100 ns edges
    track_reset();
    t_spec = 1.0e30;
    n = $rtoi(EDGE_NS / EDGE_STEP + 0.5);
    for (k = 0; k < n; k = k + 1) begin
      vdd = dut.VDD_NOM + (DIP_V - dut.VDD_NOM) * (k + 1) / n;
      track_step(EDGE_STEP);
    end
    n_dip_zero = 0;
    for (k = 0; k < $rtoi(DIP_NS / SAMPLE_NS + 0.5); k = k + 1) begin
      track_step(SAMPLE_NS);
      if (s_vref == 0.0) n_dip_zero = n_dip_zero + 1;
    end
    t_simple = $realtime + EDGE_NS * (dut.VON - DIP_V) / (dut.VDD_NOM - DIP_V)
               + (dut.TON_DELAY + dut.TAU_UP * $ln(100.0)) * 1.0e9;
    r        = (dut.VDD_NOM - DIP_V) / (EDGE_NS * 1.0e-9);
    t_on     = -1.0;
    for (k = 0; k < n; k = k + 1) begin
      vdd = DIP_V + (dut.VDD_NOM - DIP_V) * (k + 1) / n;
      if (t_on < 0.0 && vdd >= dut.VON) begin
        t_on = $realtime;
        u_on = vdd - dut.VDD_NOM;
      end
      track_step(EDGE_STEP);
    end
    t_ret  = $realtime;        // the supply is back
    t_spec = t_ret + SETTLE_NS;
    t_end  = t_ret + SETTLE_NS + 20.0e3;
    if (DIP_V < dut.VON) begin
      if (t_on + dut.TON_DELAY * 1.0e9 + wait_ns > t_end) t_end = t_on + dut.TON_DELAY * 1.0e9 + wait_ns;
      t_pred = entry_time(t_on * 1.0e-9, u_on, r, band_ref, t_end * 1.0e-9) * 1.0e9;
    end else begin
      if (t_ret + 14.0 * tau_p() * 1.0e9 > t_end) t_end = t_ret + 14.0 * tau_p() * 1.0e9;
    end
    while ($realtime < t_end) track_step(SAMPLE_NS);
    t_enter = in_band ? t_in : $realtime;
    if (DIP_V < dut.VON)
      $display("startup: within 1%% from %0.5g us after the supply's return; predicted %0.5g us (t(VON) + TON_DELAY + TAU_UP ln 100: %0.5g us)",
               (t_enter - t_ret) * 1.0e-3, (t_pred - t_ret) * 1.0e-3, (t_simple - t_ret) * 1.0e-3);
    else
      $display("startup: within 1%% from %0.5g us after the supply's return; VON at or below the dip",
               (t_enter - t_ret) * 1.0e-3);
    check_none("dip_off", n_below_on, "samples with VREF not 0 while VDD is below VON");
    check_max("brownout_settled_40us", 100.0 * worst_after, 100.0 * BAND, 1.0, "% off");
    if (DIP_V < dut.VON)
      check_near("brownout_settle_time", (t_enter - t_ret) * 1.0e-9, (t_pred - t_ret) * 1.0e-9,
                 (T_TOL_NS + SAMPLE_NS) * 1.0e-9, 1.0e-6, "us");
    else
      check_none("dip_running", n_dip_zero, "samples with VREF at 0 while VDD is above VON");
    check_near("brownout_final", s_vref, band_ref, V_TOL, 1.0e-3, "mV");
    group_end();
  endtask

  task automatic run_temperature();
    integer ti, pass, n;
    bit     en;
    real    vmin, vmax, vsum, drift, drift_on, drift_off;
    group_begin("temperature");
    vdd = dut.VDD_NOM;
    for (pass = 0; pass < 2; pass = pass + 1) begin
      en   = (pass == 0);
      ccen = en;
      vmin = 1.0e30;
      vmax = -1.0e30;
      vsum = 0.0;
      n    = 0;
      for (ti = -40; ti <= 125; ti = ti + 5) begin
        temp_c = ti;
        hold(50.0, SAMPLE_NS);
        check_near($sformatf("vref_%0s_%0dc", en ? "on" : "off", ti), s_vref,
                   vs_expected(ti, en), V_TOL, 1.0e-3, "mV");
        if (s_vref < vmin) vmin = s_vref;
        if (s_vref > vmax) vmax = s_vref;
        vsum = vsum + s_vref;
        n    = n + 1;
      end
      // box method over the 165 K of the sweep
      drift = (vmax - vmin) / (vsum / n * 165.0) * 1.0e6;
      if (en) drift_on = drift;
      else    drift_off = drift;
    end
    $display("temperature: drift %0.4g ppm/C with CCEN high, %0.4g ppm/C with CCEN low",
             drift_on, drift_off);
    check_max("drift_on", drift_on, DRIFT_MAX, 1.0, "ppm/C");
    check_max("drift_on_vs_off", drift_on, drift_off, 1.0, "ppm/C");
    ccen   = 1'b1;
    temp_c = 27.0;
    hold(100.0, SAMPLE_NS);
    group_end();
  endtask

  real rec_u [0:REC_N-1];   // V, supply-noise record about VDD_NOM

  task automatic run_supply();
    integer    n, n0, i_lo, i_hi, k, m;
    bit [31:0] rng;
    real       r, u, v_dc, c_lo, s_lo, c_hi, s_hi;
    real       y_lo_re, y_lo_im, u_lo_re, u_lo_im, y_hi_re, y_hi_im, u_hi_re, u_hi_im;
    real       g_re, g_im, h_re, h_im, h0_re, h0_im, den, got_db, want_db, got_ph, want_ph, d;
    real       vmin, vmax, tk, want_pp;
    group_begin("supply");
    temp_c = 27.0;
    ccen   = 1'b1;
    vdd    = dut.VDD_NOM;
    hold(1000.0, SAMPLE_NS);
    v_dc = vs_expected(27.0, 1'b1);
    y_lo_re = 0.0; y_lo_im = 0.0; u_lo_re = 0.0; u_lo_im = 0.0;
    y_hi_re = 0.0; y_hi_im = 0.0; u_hi_re = 0.0; u_hi_im = 0.0;
    // the record: uniform noise from xorshift32, and the two tones
    rng = SEED;
    for (n = 0; n < REC_N; n = n + 1) begin
      rng = rng ^ (rng << 13);
      rng = rng ^ (rng >> 17);
      rng = rng ^ (rng << 5);
      r   = rng;
      r   = r / 4294967296.0;
      rec_u[n] = NOISE_PK * (2.0 * r - 1.0)
                 + TONE_LO * $sin(TWO_PI * ((K_LO * n) % REC_N) / REC_N)
                 + TONE_HI * $sin(TWO_PI * ((K_HI * n) % REC_N) / REC_N);
    end
    // it is periodic: its last 20 pole time constants, played first, bring
    // the supply pole into its periodic state; then the whole record is read
    n0 = REC_N - $rtoi(20.0 * tau_p() * 1.0e9 / REC_DT + 1.0);
    if (n0 < 0) n0 = 0;
    for (n = n0; n < REC_N; n = n + 1) begin
      vdd = dut.VDD_NOM + rec_u[n];
      step(REC_DT);
    end
    for (n = 0; n < REC_N; n = n + 1) begin
      i_lo = (K_LO * n) % REC_N;
      i_hi = (K_HI * n) % REC_N;
      c_lo = $cos(TWO_PI * i_lo / REC_N);
      s_lo = $sin(TWO_PI * i_lo / REC_N);
      c_hi = $cos(TWO_PI * i_hi / REC_N);
      s_hi = $sin(TWO_PI * i_hi / REC_N);
      u    = rec_u[n];
      vdd  = dut.VDD_NOM + u;
      step(REC_DT);
      y_lo_re = y_lo_re + (s_vref - v_dc) * c_lo;
      y_lo_im = y_lo_im - (s_vref - v_dc) * s_lo;
      u_lo_re = u_lo_re + u * c_lo;
      u_lo_im = u_lo_im - u * s_lo;
      y_hi_re = y_hi_re + (s_vref - v_dc) * c_hi;
      y_hi_im = y_hi_im - (s_vref - v_dc) * s_hi;
      u_hi_re = u_hi_re + u * c_hi;
      u_hi_im = u_hi_im - u * s_hi;
    end
    vdd = dut.VDD_NOM;
    // measured gain Y / U at each tone against H(j w)
    for (k = 0; k < 2; k = k + 1) begin
      if (k == 0) begin
        den  = u_lo_re * u_lo_re + u_lo_im * u_lo_im;
        g_re = (y_lo_re * u_lo_re + y_lo_im * u_lo_im) / den;
        g_im = (y_lo_im * u_lo_re - y_lo_re * u_lo_im) / den;
        rejection(F_LO, REC_DT * 1.0e-9, h_re, h_im);
      end else begin
        den  = u_hi_re * u_hi_re + u_hi_im * u_hi_im;
        g_re = (y_hi_re * u_hi_re + y_hi_im * u_hi_im) / den;
        g_im = (y_hi_im * u_hi_re - y_hi_re * u_hi_im) / den;
        rejection(F_HI, REC_DT * 1.0e-9, h_re, h_im);
      end
      rejection(k == 0 ? F_LO : F_HI, 0.0, h0_re, h0_im);
      got_db  = 10.0 * $log10(g_re * g_re + g_im * g_im);
      want_db = 10.0 * $log10(h_re * h_re + h_im * h_im);
      got_ph  = $atan2(g_im, g_re) * 360.0 / TWO_PI;
      want_ph = $atan2(h_im, h_re) * 360.0 / TWO_PI;
      d = got_ph - want_ph;
      while (d > 180.0)   d = d - 360.0;
      while (d <= -180.0) d = d + 360.0;
      $display("supply: gain at %0s %0.4g dB, %0.4g degrees; first-order rejection %0.4g dB, %0.4g degrees for the record's %0g ns steps (%0.4g dB, %0.4g degrees continuous)",
               k == 0 ? "10 kHz" : "10 MHz", got_db, got_ph, want_db, want_ph, REC_DT,
               10.0 * $log10(h0_re * h0_re + h0_im * h0_im), $atan2(h0_im, h0_re) * 360.0 / TWO_PI);
      check_near(k == 0 ? "gain_10k" : "gain_10m", got_db, want_db, GAIN_TOL, 1.0, "dB");
      check_near(k == 0 ? "phase_10k" : "phase_10m", want_ph + d, want_ph, PHASE_TOL, 1.0, "degrees");
    end
    settle_supply();

    // square wave, from a rising edge; step m of a period holds the edge's
    // level at the step's middle
    vmin = 1.0e30;
    vmax = -1.0e30;
    for (n = 0; n < SQ_RUN; n = n + 1) begin
      for (m = 0; m < SQ_PER; m = m + 1) begin
        if (m < SQ_EDGE)
          u = -SQ_A + 2.0 * SQ_A * (m + 0.5) / SQ_EDGE;
        else if (m < SQ_PER / 2)
          u = SQ_A;
        else if (m < SQ_PER / 2 + SQ_EDGE)
          u = SQ_A - 2.0 * SQ_A * (m - SQ_PER / 2 + 0.5) / SQ_EDGE;
        else
          u = -SQ_A;
        vdd = dut.VDD_NOM + u;
        step(SQ_STEP);
        if (n >= SQ_RUN - SQ_READ) begin
          if (s_vref < vmin) vmin = s_vref;
          if (s_vref > vmax) vmax = s_vref;
        end
      end
    end
    vdd = dut.VDD_NOM;
    // steady state of the pole under a square wave of half period TH: its
    // state swings +-(A0 - AINF) A tanh(TH / (2 tau)), and AINF A steps with
    // the supply, so the peak-to-peak is 2 A (|AINF| + |A0 - AINF| tanh(TH / (2 tau)))
    tk = SQ_PER / 2 * SQ_STEP * 1.0e-9 / (2.0 * tau_p());
    tk = (1.0 - $exp(-2.0 * tk)) / (1.0 + $exp(-2.0 * tk));
    want_pp = 2.0 * SQ_A * ((dut.AINF < 0.0 ? -dut.AINF : dut.AINF)
              + (dut.A0 - dut.AINF < 0.0 ? dut.AINF - dut.A0 : dut.A0 - dut.AINF) * tk);
    $display("supply: square wave, VREF peak-to-peak %0.4g mV; first-order rejection %0.4g mV",
             (vmax - vmin) * 1.0e3, want_pp * 1.0e3);
    check_max("square_ptp", vmax - vmin, SQ_MAX, 1.0e-3, "mV");
    check_near("square_ptp_rejection", vmax - vmin, want_pp, SQ_TOL * want_pp, 1.0e-3, "mV");
    settle_supply();
    group_end();
  endtask

  task automatic run_ccen();
    integer k;
    real    t, v_off, v_on;
    group_begin("ccen");
    vdd = dut.VDD_NOM;
    for (k = 0; k < 3; k = k + 1) begin
      t      = k == 0 ? -40.0 : k == 1 ? 27.0 : 125.0;
      temp_c = t;
      ccen   = 1'b1;
      hold(100.0, SAMPLE_NS);
      ccen = 1'b0;
      hold(50.0, SAMPLE_NS);
      v_off = s_vref;
      check_near($sformatf("vref_off_%0dc", $rtoi(t)), s_vref, vs_expected(t, 1'b0), V_TOL, 1.0e-3, "mV");
      check_near($sformatf("idd_off_%0dc", $rtoi(t)), s_idd, idd_expected(t, 1'b0, 0.0), I_TOL, 1.0e-6, "uA");
      ccen = 1'b1;
      hold(50.0, SAMPLE_NS);
      v_on = s_vref;
      check_near($sformatf("vref_on_%0dc", $rtoi(t)), s_vref, vs_expected(t, 1'b1), V_TOL, 1.0e-3, "mV");
      check_near($sformatf("idd_on_%0dc", $rtoi(t)), s_idd, idd_expected(t, 1'b1, 0.0), I_TOL, 1.0e-6, "uA");
      if (k == 1)
        check_max("change_27c", v_on > v_off ? v_on - v_off : v_off - v_on, V_TOL, 1.0e-3, "mV");
    end
    temp_c = 27.0;
    hold(100.0, SAMPLE_NS);
    group_end();
  endtask

  task automatic run_current();
    group_begin("current");
    ccen   = 1'b1;
    vdd    = dut.VDD_NOM;
    temp_c = 27.0;
    hold(100.0, SAMPLE_NS);
    check_near("idd_27c", s_idd, idd_expected(27.0, 1'b1, 0.0), I_TOL, 1.0e-6, "uA");
    check_max("idd_27c_max", s_idd, IDD_MAX, 1.0e-6, "uA");
    // I0 is the current at T0 and VDD_NOM
    temp_c = dut.T0;
    hold(100.0, SAMPLE_NS);
    check_near("idd_t0", s_idd, dut.I0, I_TOL, 1.0e-6, "uA");
    vdd = dut.VDD_NOM + 0.15;
    hold(100.0, SAMPLE_NS);
    check_near("idd_t0_line", s_idd, dut.I0 + 0.15 * dut.IV, I_TOL, 1.0e-6, "uA");
    // and VREF moves by the DC rejection once the pole has settled
    settle_supply();
    check_near("vref_t0_line", s_vref, vs_expected(dut.T0, 1'b1) + 0.15 * dut.A0, V_TOL, 1.0e-3, "mV");
    vdd = dut.VDD_NOM;
    temp_c = 125.0;
    hold(100.0, SAMPLE_NS);
    check_near("idd_125c", s_idd, idd_expected(125.0, 1'b1, 0.0), I_TOL, 1.0e-6, "uA");
    temp_c = -40.0;
    hold(100.0, SAMPLE_NS);
    check_near("idd_m40c", s_idd, idd_expected(-40.0, 1'b1, 0.0), I_TOL, 1.0e-6, "uA");
    temp_c = 27.0;
    settle_supply();
    group_end();
  endtask

  initial begin
    run_startup();
    run_temperature();
    run_supply();
    run_ccen();
    run_current();
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule

// Every parameter that a file of model/params sets, given again, each with
// a default no fit can give: one left out of the file (or misspelt, which
// Icarus also refuses at the model) stops the run at time 0, before any
// figure. T0 and TSTEP_NS may be left to the model's defaults. (Parameters
// without a default would stop the compile instead, but need Icarus 12.)
module model_tb_params #(
    parameter string CORNER    = "",
    parameter real   VDD_NOM   = -1.0e300,
    parameter real   V0        = -1.0e300,
    parameter real   TC1       = -1.0e300,
    parameter real   TC2       = -1.0e300,
    parameter real   GC        = -1.0e300,
    parameter real   TBC       = -1.0e300,
    parameter real   SC        = -1.0e300,
    parameter real   GH        = -1.0e300,
    parameter real   TBH       = -1.0e300,
    parameter real   SH        = -1.0e300,
    parameter real   A0        = -1.0e300,
    parameter real   AINF      = -1.0e300,
    parameter real   FP        = -1.0e300,
    parameter real   VON       = -1.0e300,
    parameter real   TON_DELAY = -1.0e300,
    parameter real   TAU_UP    = -1.0e300,
    parameter real   I0        = -1.0e300,
    parameter real   IT1       = -1.0e300,
    parameter real   IT2       = -1.0e300,
    parameter real   IGC       = -1.0e300,
    parameter real   IGH       = -1.0e300,
    parameter real   IV        = -1.0e300,
    parameter real   T0        = 0.0,      // may be left out; not used here
    parameter real   TSTEP_NS  = 0.0       // may be left out; not used here
) ();

  localparam real NOT_GIVEN = -1.0e300;
  integer missing;

  task automatic need(input string name, input real value);
    if (value == NOT_GIVEN) begin
      $display("model_tb: the parameter file does not set %0s", name);
      missing = missing + 1;
    end
  endtask

  initial begin
    missing = 0;
    if (CORNER == "") begin
      $display("model_tb: the parameter file does not set CORNER");
      missing = missing + 1;
    end
    need("VDD_NOM", VDD_NOM);
    need("V0", V0);
    need("TC1", TC1);
    need("TC2", TC2);
    need("GC", GC);
    need("TBC", TBC);
    need("SC", SC);
    need("GH", GH);
    need("TBH", TBH);
    need("SH", SH);
    need("A0", A0);
    need("AINF", AINF);
    need("FP", FP);
    need("VON", VON);
    need("TON_DELAY", TON_DELAY);
    need("TAU_UP", TAU_UP);
    need("I0", I0);
    need("IT1", IT1);
    need("IT2", IT2);
    need("IGC", IGC);
    need("IGH", IGH);
    need("IV", IV);
    if (missing > 0) $fatal(1, "model_tb: parameters missing from the parameter file: %0d", missing);
  end

endmodule
