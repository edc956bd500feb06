// BUNTING-VREF model: temperature sweep for the fit's comparison
//
// Run by scripts/model_bench.py: compiled with -I to the folder of a parameter
// file and a file sweep_params.svh that defines BUNTING_VREF_PARAMS as that
// file's list. Holds VDD at VDD_NOM until the model has settled, then steps the
// temperature from +tmin by +tstep for +n points, CCEN high then low, and
// writes one line a point to +out: temperature (C), VREF (V) and IDD (A) with
// CCEN high, then VREF and IDD with CCEN low.

`timescale 1ns / 1ps
`include "sweep_params.svh"

module model_sweep;
  real    vdd, temp_c, vref, idd;
  logic   ccen;
  wire [63:0] vref_bits, idd_bits;
  real    tmin, tstep, v_on, i_on;
  integer n, k, fd;
  string  out;

  bunting_vref #(`BUNTING_VREF_PARAMS) dut (
      .vdd(vdd), .temp_c(temp_c), .ccen(ccen), .vref(vref), .idd(idd),
      .vref_bits(vref_bits), .idd_bits(idd_bits));

  initial begin
    if (!$value$plusargs("tmin=%f", tmin) || !$value$plusargs("tstep=%f", tstep) ||
        !$value$plusargs("n=%d", n) || !$value$plusargs("out=%s", out))
      $fatal(1, "model_sweep: needs +tmin= +tstep= +n= +out=");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_sweep: cannot write %s", out);
    ccen   = 1'b1;
    temp_c = tmin;
    vdd    = 0.0;
    #10;
    vdd    = dut.VDD_NOM;
    // settled: many start-up and supply time constants after VON
    #(1.0e9 * (dut.TON_DELAY + 50.0 * dut.TAU_UP + 50.0 / (6.283185307179586 * dut.FP)) + 100.0);
    for (k = 0; k < n; k = k + 1) begin
      temp_c = tmin + k * tstep;
      ccen   = 1'b1;
      #1;
      v_on = vref;
      i_on = idd;
      ccen = 1'b0;
      #1;
      if ($isunknown(vref_bits) || $isunknown(idd_bits))
        $fatal(1, "model_sweep: unknown output at %f C", temp_c);
      $fwrite(fd, "%.4f %.12e %.12e %.12e %.12e\n", temp_c, v_on, i_on, vref, idd);
    end
    $fclose(fd);
    $finish;
  end
endmodule
