// Single-bus wrapper of the SAR logic for ngspice d_cosim, most significant bit first.

`timescale 1ps / 1ps

module kirshunt_sar_cosim (
    input  logic [2:0]  in,   // clk, rst_n, comp
    output logic [29:0] out   // sample, dp[8:0], dn[8:0], sign, mag[7:0], valid, comp_enable
);

  // d_cosim drives every output low in the operating point. The four bits that reset high leave
  // inverted, and spice/logic.sp turns them back with kit inverters, so the operating point
  // already has the bottom plates in the sampling pattern.
  localparam logic [8:0] INVERTED = 9'b101000000;

  logic [8:0] dp, dn;

  assign out[28:20] = dp ^ INVERTED;
  assign out[19:11] = dn ^ INVERTED;

  kirshunt_sar sar (
      .clk        (in[2]),
      .rst_n      (in[1]),
      .comp       (in[0]),
      .sample     (out[29]),
      .dp         (dp),
      .dn         (dn),
      .sign       (out[10]),
      .mag        (out[9:2]),
      .valid      (out[1]),
      .comp_enable(out[0])
  );

endmodule
