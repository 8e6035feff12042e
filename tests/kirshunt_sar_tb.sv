// Self-checking testbench of the SAR logic against an ideal capacitor DAC.

`timescale 1ps / 1ps

module kirshunt_sar_tb;

  localparam logic [8:0] SAMPLE_PATTERN = 9'b101000000;
  localparam time TRACK = 62500;  // five cycles, falling edge to falling edge

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic       sample, sign, valid, comp_enable;
  logic [8:0] dp, dn;
  logic [7:0] mag;

  kirshunt_sar dut (.*);

  always #6250 clk = ~clk;

  // CLOCK GATE
  // Same behaviour as the kit's sg13g2_lgcp_1: the enable is latched while the clock is low.
  logic enable_latched = 1'b0;
  always_latch if (!clk) enable_latched = comp_enable;
  wire comp_clk = clk & enable_latched;

  // IDEAL DAC AND COMPARATOR
  real held;        // sampled input in codes
  real input_codes;
  real residue;
  integer errors = 0;
  integer checked = 0;
  integer unknowns = 0;

  function automatic real dac_codes(input logic [8:0] p, input logic [8:0] n);
    integer weight [9] = '{1, 2, 4, 8, 16, 32, 64, 64, 64};
    real sum = 0.0;
    for (int k = 0; k < 9; k++) sum += weight[k] * ((p[k] ? 1.0 : 0.0) - (n[k] ? 1.0 : 0.0));
    return sum;
  endfunction

  always @(negedge sample) held = input_codes;
  always @(posedge comp_clk) begin
    residue = (sample ? input_codes : held) + dac_codes(dp, dn);
    comp <= residue > 0.0;
  end

  // UNKNOWN OUTPUTS
  // A reduction XOR stands in for $isunknown, which the installed Icarus reported on known buses.
  always @(posedge clk) begin
    if (rst_n !== 1'bx) begin
      if ((^{sample, dp, dn, sign, mag, valid, comp_enable}) === 1'bx) begin
        unknowns++;
        $display("%0t: unknown output %b %b %b %b %b %b %b", $time, sample, dp, dn, sign, mag, valid, comp_enable);
      end
    end
  end

  // COMPARATOR CLOCK
  // Exactly nine gated pulses a conversion, none while the top plates track or in reset.
  integer pulses = 0;
  always @(posedge comp_clk) begin
    pulses++;
    if (sample !== 1'b0 || rst_n !== 1'b1) begin
      errors++;
      $display("%0t: comparator clocked while tracking or in reset", $time);
    end
  end

  // TRACK LENGTH
  time track_start;
  integer tracks = 0;
  always @(posedge sample) track_start = $time;
  always @(negedge sample) begin
    if (rst_n === 1'b1) begin
      tracks++;
      if ($time - track_start != TRACK) begin
        errors++;
        $display("%0t: track of %0t ps", $time, $time - track_start);
      end
    end
  end

  // CODE CHECK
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
    if (pulses != 9) begin
      errors++;
      $display("%0t: %0d comparator clocks in the conversion", $time, pulses);
    end
    pulses = 0;
  end

  task automatic check_reset_state(input string where);
    if ((^{sample, dp, dn, sign, mag, valid, comp_enable}) === 1'bx) begin
      unknowns++;
      $display("%s: unknown output in reset", where);
    end
    if (sample !== 1'b0 || dp !== SAMPLE_PATTERN || dn !== SAMPLE_PATTERN || valid !== 1'b0
        || comp_enable !== 1'b0) begin
      errors++;
      $display("%s: not in hold with the sampling pattern", where);
    end
  endtask

  // Reset is released while the clock is low, as a reset synchronizer on the falling edge does.
  task automatic release_reset();
    @(posedge clk);
    #2000 rst_n = 1'b1;
    @(negedge clk);
    #100;
    if (sample !== 1'b1) begin
      errors++;
      $display("%0t: first falling edge after reset did not start the track", $time);
    end
  endtask

  // WATCHDOG
  initial begin
    #60000000;
    $display("FAIL stopped after 60 us");
    $finish;
  end

  real inputs [8] = '{0.3, 100.5, -200.5, 300.0, -300.0, -0.3, 255.5, -256.0};

  initial begin
    #1 rst_n = 1'b0;
    #30000 check_reset_state("power-up");
    pulses = 0;

    // FIRST CONVERSIONS AFTER RESET
    input_codes = inputs[0];
    release_reset();
    for (int i = 0; i < 8; i++) begin
      input_codes = inputs[i];
      @(posedge valid);
      @(negedge valid);
    end

    // RANDOM INPUTS
    repeat (200) begin
      input_codes = ($urandom_range(0, 600000) - 300000) / 1000.0;
      @(posedge valid);
      @(negedge valid);
    end

    // RESET DURING THE DECISIONS
    input_codes = -77.5;
    @(negedge sample);
    repeat (3) @(posedge clk);
    #3000 rst_n = 1'b0;
    #100 check_reset_state("reset mid-conversion");
    repeat (4) @(posedge clk);
    check_reset_state("held reset");
    if (enable_latched !== 1'b0) begin
      errors++;
      $display("comparator clock still enabled in reset");
    end
    pulses = 0;
    input_codes = 150.5;
    release_reset();
    @(posedge valid);
    @(negedge valid);

    #1000;
    if (errors == 0 && unknowns == 0 && checked > 200 && tracks > 200)
      $display("PASS %0d conversions", checked);
    else
      $display("FAIL %0d errors and %0d unknown outputs in %0d conversions", errors, unknowns, checked);
    $finish;
  end

endmodule
