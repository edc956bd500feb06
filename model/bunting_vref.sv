// BUNTING-VREF real-number model
//
// A behavioural model of the reference for chip-level simulation in Icarus
// (iverilog -g2012). Its parameters are fitted at one corner to the extracted
// transistors by scripts/model_fit.py; `make model` writes one parameter file
// a corner into model/params/, each defining a parameter list:
//
//   `include "bunting_vref_tt.svh"
//   bunting_vref #(`BUNTING_VREF_TT) u_vref (.vdd(vdd), .temp_c(temp_c), .ccen(1'b1),
//                                          .vref(vref), .idd(idd),
//                                          .vref_bits(), .idd_bits());
//
// Equations (doc/datasheet.md gives them once more, with their units):
//   dT     = T - T0
//   V1(T)  = V0 + TC1 dT + TC2 dT^2                          first-order curve
//   sp(x)  = ln(1 + exp(x))                                  softplus
//   Dc(T)  = GC SC sp((TBC - T) / SC)                        cold correction
//   Dh(T)  = GH SH sp((T - TBH) / SH)                        hot correction
//   Vs     = V1(T) - en (Dc + Dh),   en = 1 unless CCEN is low
//   supply rejection, u = VDD - VDD_NOM:
//   H(s)   = AINF + (A0 - AINF) / (1 + s / (2 pi FP))        DC rejection A0, one pole
//   VREF   = up(t) (Vs + H u)
//   IDD    = up(t) (I0 + IT1 dT + IT2 dT^2 + IV u
//                   + en (IGC SC sp((TBC - T) / SC) + IGH SH sp((T - TBH) / SH)))
//   start-up: up = 0 while VDD < VON; from the time VDD passes VON,
//   up = 1 - exp(-(t - TON_DELAY) / TAU_UP) after TON_DELAY; VDD below VON again
//   takes the output back to 0 (brown-out) and the next crossing starts anew.
//
// The model updates on every change of an input and every TSTEP_NS between;
// the supply path is integrated exactly for a supply held between updates,
// so it holds for supply records sampled at or above the update rate.
// No output is ever x or z: CCEN at x or z counts as high (the pin is tied
// to VDD in use) and is reported once.

`timescale 1ns / 1ps

module bunting_vref #(
    // corner the parameters were fitted at (for messages only)
    parameter string CORNER    = "none",
    parameter real   VDD_NOM   = 0.0,    // V, supply of the fit
    parameter real   T0        = 27.0,   // C, centre of the polynomial
    // first-order curve
    parameter real   V0        = 0.0,    // V
    parameter real   TC1       = 0.0,    // V/K
    parameter real   TC2       = 0.0,    // V/K^2
    // curvature correction, smoothed onsets
    parameter real   GC        = 0.0,    // V/K, cold slope below TBC
    parameter real   TBC       = 0.0,    // C, cold breakpoint
    parameter real   SC        = 1.0,    // K, cold onset width
    parameter real   GH        = 0.0,    // V/K, hot slope above TBH
    parameter real   TBH       = 100.0,  // C, hot breakpoint
    parameter real   SH        = 1.0,    // K, hot onset width
    // supply rejection
    parameter real   A0        = 0.0,    // V/V, DC supply gain
    parameter real   AINF      = 0.0,    // V/V, supply gain well above the pole
    parameter real   FP        = 1.0e6,  // Hz, pole
    // start-up
    parameter real   VON       = 1.2,    // V, supply at which the reference starts
    parameter real   TON_DELAY = 0.0,    // s, from VON to the start of the settle
    parameter real   TAU_UP    = 1.0e-6, // s, settling time constant
    // supply current
    parameter real   I0        = 0.0,    // A at T0, VDD_NOM
    parameter real   IT1       = 0.0,    // A/K
    parameter real   IT2       = 0.0,    // A/K^2
    parameter real   IGC       = 0.0,    // A/K, correction current below TBC
    parameter real   IGH       = 0.0,    // A/K, correction current above TBH
    parameter real   IV        = 0.0,    // A/V
    // update interval between input changes
    parameter real   TSTEP_NS  = 10.0
) (
    input  real         vdd,        // V, VSS is 0
    input  real         temp_c,     // C, die temperature
    input  wire         ccen,       // curvature correction enable, high in use
    output real         vref,       // V
    output real         idd,        // A, drawn from VDD
    output wire [63:0]  vref_bits,  // $realtobits(vref), for vector-only netlists
    output wire [63:0]  idd_bits    // $realtobits(idd)
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real TAU_P  = 1.0 / (TWO_PI * FP);

  real    t_last;   // s, time of the last update
  real    u_held;   // V, supply deviation held since t_last
  real    xp;       // V, state of the supply pole
  real    t_start;  // s, time VDD last passed VON
  bit     running;  // VDD above VON
  bit     warned;

  // softplus without overflow for large arguments
  function automatic real softplus(input real x);
    if (x > 40.0) softplus = x;
    else          softplus = $ln(1.0 + $exp(x));
  endfunction

  function automatic real curve(input real t, input bit en);
    real dt;
    dt = t - T0;
    curve = V0 + TC1 * dt + TC2 * dt * dt;
    if (en) curve = curve - GC * SC * softplus((TBC - t) / SC)
                          - GH * SH * softplus((t - TBH) / SH);
  endfunction

  function automatic real current(input real t, input bit en, input real u);
    real dt;
    dt = t - T0;
    current = I0 + IT1 * dt + IT2 * dt * dt + IV * u;
    if (en) current = current + IGC * SC * softplus((TBC - t) / SC)
                              + IGH * SH * softplus((t - TBH) / SH);
  endfunction

  task automatic update();
    real t, dt, u, up, y;
    bit  en;
    t  = $realtime * 1.0e-9;
    dt = t - t_last;
    u  = vdd - VDD_NOM;
    en = (ccen !== 1'b0);
    if (ccen !== 1'b0 && ccen !== 1'b1 && !warned) begin
      $display("bunting_vref %m: CCEN is %b at %0t; the model takes it as high", ccen, $time);
      warned = 1;
    end
    // supply pole, exact for the supply held over dt
    if (dt > 0.0)
      xp = (A0 - AINF) * u_held + (xp - (A0 - AINF) * u_held) * $exp(-dt / TAU_P);
    // start threshold; the supply path starts from its DC state
    if (vdd >= VON && !running) begin
      running = 1;
      t_start = t;
      xp      = (A0 - AINF) * u;
    end else if (vdd < VON) begin
      running = 0;
    end
    if (running && t - t_start > TON_DELAY)
      up = 1.0 - $exp(-(t - t_start - TON_DELAY) / TAU_UP);
    else
      up = 0.0;
    y      = AINF * u + xp;
    vref   = up * (curve(temp_c, en) + y);
    idd    = up * current(temp_c, en, u);
    u_held = u;
    t_last = t;
  endtask

  assign vref_bits = $realtobits(vref);
  assign idd_bits  = $realtobits(idd);

  initial begin
    t_last  = 0.0;
    u_held  = 0.0;
    xp      = 0.0;
    t_start = 0.0;
    running = 0;
    warned  = 0;
    vref    = 0.0;
    idd     = 0.0;
    if (VDD_NOM <= 0.0 || V0 <= 0.0)
      $fatal(1, "bunting_vref %m: no parameters; include a file of model/params and pass its list");
  end

  always @(vdd or temp_c or ccen) update();
  always #(TSTEP_NS) update();

endmodule
