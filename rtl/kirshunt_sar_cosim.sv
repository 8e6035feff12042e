// Single-bus wrapper of the SAR logic for ngspice d_cosim, most significant bit first.

`timescale 1ps / 1ps

module kirshunt_sar_cosim (
    input  logic [2:0]  in,   // clk, rst_n, comp
    output logic [28:0] out   // sample, dp[8:0], dn[8:0], sign, mag[7:0], valid
);

  kirshunt_sar sar (
      .clk   (in[2]),
      .rst_n (in[1]),
      .comp  (in[0]),
      .sample(out[28]),
      .dp    (out[27:19]),
      .dn    (out[18:10]),
      .sign  (out[9]),
      .mag   (out[8:1]),
      .valid (out[0])
  );

endmodule
