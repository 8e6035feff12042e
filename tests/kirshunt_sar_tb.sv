// Self-checking testbench of the SAR logic against an ideal capacitor DAC.

`timescale 1ps / 1ps

module kirshunt_sar_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic       sample, sign, valid;
  logic [8:0] dp, dn;
  logic [7:0] mag;

  kirshunt_sar dut (.*);

  always #6250 clk = ~clk;

  // IDEAL DAC AND COMPARATOR
  real held;        // sampled input in codes
  real input_codes;
  real residue;
  integer errors = 0;
  integer checked = 0;

  function automatic real dac_codes(input logic [8:0] p, input logic [8:0] n);
    integer weight [9] = '{1, 2, 4, 8, 16, 32, 64, 64, 64};
    real sum = 0.0;
    for (int k = 0; k < 9; k++) sum += weight[k] * ((p[k] ? 1.0 : 0.0) - (n[k] ? 1.0 : 0.0));
    return sum;
  endfunction

  always @(negedge sample) held = input_codes;
  always @(posedge clk) begin
    residue = (sample ? input_codes : held) + dac_codes(dp, dn);
    comp <= residue > 0.0;
  end

  // CHECK
  integer expected;
  integer code;
  always @(posedge valid) begin
    expected = 256 + $floor(held);
    if (expected > 511) expected = 511;
    if (expected < 0) expected = 0;
    code = sign ? 256 + mag : 255 - mag;
    checked++;
    if (code !== expected) begin
      errors++;
      $display("input %f codes: code %0d, expected %0d", held, code, expected);
    end
  end

  real inputs [8] = '{0.3, 100.5, -200.5, 300.0, -300.0, -0.3, 255.5, -256.0};

  initial begin
    #1 rst_n = 1'b0;
    #1000;
    if ((sample !== 1'b1) || (dp !== 9'b101000000) || (valid !== 1'b0)) errors++;
    // release while clk is low, as a reset synchronizer on the falling edge does
    #26000 rst_n = 1'b1;
    for (int i = 0; i < 8; i++) begin
      input_codes = inputs[i];
      @(posedge valid);
    end
    repeat (200) begin
      input_codes = ($urandom_range(0, 600000) - 300000) / 1000.0;
      @(posedge valid);
    end
    #1000;
    if (errors == 0 && checked > 200) $display("PASS %0d conversions", checked);
    else $display("FAIL %0d errors in %0d conversions", errors, checked);
    $finish;
  end

endmodule
