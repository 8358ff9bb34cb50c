// Single-vector wrapper of kr_cal_sar for ngspice's d_cosim with Icarus.
`timescale 1ns / 1ps

module kr_cal_sar_cosim (
    input  logic [3:0] in_bits,   // {ready, cmp, rst_n, clk}
    output logic [7:0] out_bits   // {done, cal, trim[5:0]}
);

  kr_cal_sar sar (
      .clk  (in_bits[0]),
      .rst_n(in_bits[1]),
      .cmp  (in_bits[2]),
      .ready(in_bits[3]),
      .trim (out_bits[5:0]),
      .cal  (out_bits[6]),
      .done (out_bits[7])
  );

endmodule
