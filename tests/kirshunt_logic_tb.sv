`timescale 1ps / 1ps

module kirshunt_logic_tb;

  localparam time HALF_CYCLE = 6250;
  localparam time CYCLE = 12500;
  localparam time CONVERSION = 16 * CYCLE;
  localparam time FIRST_VALID = 187500;  // from the first falling edge after RST_N rises
  localparam time SETTLE = 4000000;      // about 37 time constants of the 1.5 MHz band limit
  localparam logic [8:0] SAMPLE_PATTERN = 9'b101000000;
  localparam int SHOWN = 10;             // failures printed in full

  localparam real CENTRE_MA = 500.0;
  localparam real LSB_MA = 2.0;
  localparam real TIE_CODES = 1.0e-6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp;
  logic       sample, sign, valid, comp_enable;
  logic [8:0] dp, dn;
  logic [7:0] mag;

  real current_ma = CENTRE_MA;
  real current_a;
  real avdd = 1.2;
  real vrail = 3.3;

  assign current_a = current_ma * 1.0e-3;

  kirshunt_sar dut (.*);

  // The model's own noise, offsets and supply terms are set to zero and its gain to one unit
  // capacitor per code, so every settled code must equal the code definition exactly.
  kirshunt_model #(
      .GAIN                  (7.8125),
      .OFFSET_V              (0.0),
      .NOISE_V_RMS           (0.0),
      .AVDD_SENSITIVITY      (0.0),
      .RAIL_SENSITIVITY      (0.0),
      .COMPARATOR_OFFSET_V   (0.0),
      .COMPARATOR_NOISE_V_RMS(0.0)
  ) chain (
      .current    (current_a),
      .avdd       (avdd),
      .vrail      (vrail),
      .trim_offset(8'd0),
      .trim_gain  (5'd16),
      .clk        (clk),
      .comp_enable(comp_enable),
      .sample     (sample),
      .dp         (dp),
      .dn         (dn),
      .comp       (comp)
  );

  always #HALF_CYCLE clk = ~clk;

  // FAILURE COUNT
  integer failures = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= SHOWN) $display("FAIL %0t ps: %s", $time, text);
  endtask

  // CODE DEFINITION
  function automatic integer clamp_code(input integer code);
    if (code < 0) return 0;
    if (code > 511) return 511;
    return code;
  endfunction

  function automatic real code_position(input real milliamps);
    return (milliamps - CENTRE_MA) / LSB_MA + 256.0;
  endfunction

  // A current exactly on a transition may land on either side after the model's arithmetic.
  function automatic logic code_allowed(input real milliamps, input integer code);
    real position;
    integer nearest;
    position = code_position(milliamps);
    nearest = $rtoi($floor(position + 0.5));
    if ((position - nearest < TIE_CODES) && (nearest - position < TIE_CODES))
      return code == clamp_code(nearest) || code == clamp_code(nearest - 1);
    return code == clamp_code($rtoi($floor(position)));
  endfunction

  function automatic string expected_text(input real milliamps);
    integer low, high;
    low = 511;
    high = 0;
    for (int code = 0; code < 512; code++) begin
      if (code_allowed(milliamps, code)) begin
        if (code < low) low = code;
        if (code > high) high = code;
      end
    end
    if (low == high) return $sformatf("%0d", low);
    return $sformatf("%0d or %0d", low, high);
  endfunction

  function automatic integer output_code(input logic sign_bit, input logic [7:0] magnitude);
    return sign_bit ? 256 + magnitude : 255 - magnitude;
  endfunction

  // SAMPLING EDGE
  time changed_at = 0;
  time sampled_at;
  real sampled_ma;
  logic sampled_settled = 1'b0;

  always @(negedge sample) begin
    sampled_at = $time;
    sampled_ma = current_ma;
    sampled_settled = rst_n === 1'b1 && $time - changed_at >= SETTLE;
  end

  task automatic drive(input real milliamps);
    current_ma = milliamps;
    changed_at = $time;
  endtask

  // CODE CHECK
  integer checked = 0;
  integer conversions = 0;

  always @(posedge valid) begin
    conversions++;
    if ((^{sign, mag}) === 1'bx)
      fail($sformatf("SIGN %b MAG %b unknown at VALID", sign, mag));
    else if (sampled_settled) begin
      checked++;
      if (!code_allowed(sampled_ma, output_code(sign, mag)))
        fail($sformatf("%.4f mA: code %0d (SIGN %b MAG %0d), expected %s", sampled_ma,
                       output_code(sign, mag), sign, mag, expected_text(sampled_ma)));
    end
  end

  // VALID TIMING
  // expected_valid is zero while no strobe is due, in reset and before the first release.
  time expected_valid = 0;
  time valid_rose = 0;
  logic release_pending = 1'b0;

  always @(posedge rst_n) release_pending = 1'b1;

  always @(negedge rst_n) begin
    release_pending = 1'b0;
    expected_valid = 0;
  end

  always @(negedge clk) begin
    if (release_pending && rst_n === 1'b1) begin
      release_pending = 1'b0;
      expected_valid = $time + FIRST_VALID;
    end
  end

  always @(posedge valid) begin
    valid_rose = $time;
    if (clk !== 1'b0) fail("VALID rose away from a falling clock edge");
    if (rst_n !== 1'b1) fail("VALID rose in reset");
    else if (expected_valid == 0) fail("VALID rose with no conversion due");
    else if ($time != expected_valid)
      fail($sformatf("VALID rose, due at %0t ps", expected_valid));
    expected_valid = $time + CONVERSION;
  end

  always @(negedge valid) begin
    if (rst_n === 1'b1 && $time - valid_rose != CYCLE)
      fail($sformatf("VALID high for %0t ps", $time - valid_rose));
  end

  // A strobe more than a cycle late is counted once, and the next one is then due a conversion later.
  always @(posedge clk) begin
    if (rst_n === 1'b1 && expected_valid != 0 && $time > expected_valid + CYCLE) begin
      fail("VALID missing");
      expected_valid = expected_valid + CONVERSION;
    end
  end

  // SIGN and MAG settle in the same time step as VALID, so the check waits one picosecond.
  always @(sign or mag) begin
    time changed;
    changed = $time;
    #1;
    if (rst_n === 1'b1 && !(valid === 1'b1 && valid_rose == changed))
      fail($sformatf("SIGN or MAG changed without VALID (SIGN %b MAG %b)", sign, mag));
  end

  // RESET
  task automatic check_reset_state(input string where);
    if (valid !== 1'b0) fail($sformatf("VALID %b %s", valid, where));
    if (sample !== 1'b0 || dp !== SAMPLE_PATTERN || dn !== SAMPLE_PATTERN || comp_enable !== 1'b0)
      fail($sformatf("not in hold with the sampling pattern %s", where));
  endtask

  // Reset is released while the clock is high, as a synchronizer on the falling edge releases it.
  task automatic release_reset();
    @(posedge clk);
    #2000 rst_n = 1'b1;
  endtask

  // Reset is asserted at a given time after the sampling edge, between clock edges, and held
  // for some cycles. The aborted conversion must give no strobe.
  task automatic reset_after_sampling(input time delay, input integer cycles);
    @(negedge sample);
    #delay rst_n = 1'b0;
    #1000 check_reset_state("1 ns after reset");
    repeat (cycles) begin
      @(posedge clk) #1000 check_reset_state("in reset, clock high");
      @(negedge clk) #1000 check_reset_state("in reset, clock low");
    end
    release_reset();
  endtask

  task automatic wait_conversions(input integer count);
    repeat (count) begin
      fork
        @(posedge valid);
        #(CONVERSION + 2 * CYCLE);
      join_any
      disable fork;
      #1000;
    end
  endtask

  task automatic convert(input real milliamps, input integer count);
    drive(milliamps);
    #SETTLE;
    wait_conversions(count + 1);
  endtask

  // WATCHDOG
  initial begin
    #2000000000;
    $fatal(1, "logic bench stopped at 2 ms of simulated time");
  end

  real edges [15] = '{-12.0, 500.0, 1012.0, -11.0, 499.0, 501.0, 1011.0, -100.0, 1100.0,
                      498.0, -10.0, 1010.0, 150.0, 850.0, 500.5};
  integer minimum_checked = 0;
  integer microamps;

  initial begin
    // POWER-UP RESET
    #30000 check_reset_state("at power-up");
    release_reset();

    // EDGE CURRENTS
    foreach (edges[i]) begin
      convert(edges[i], 2);
      minimum_checked += 2;
    end

    // RANDOM CURRENTS
    // Microampere steps from 40 mA below the range to 40 mA above it.
    repeat (150) begin
      microamps = $urandom_range(0, 1104000);
      convert((microamps - 52000) / 1000.0, 2);
      minimum_checked += 2;
    end

    // RESET MID-CONVERSION
    drive(333.3);
    #SETTLE;
    reset_after_sampling(3 * CYCLE + 3000, 4);     // in the decisions
    wait_conversions(2);
    reset_after_sampling(10 * CYCLE + 1000, 1);    // while VALID is high
    wait_conversions(2);
    drive(701.7);
    #SETTLE;
    reset_after_sampling(12 * CYCLE - 1000, 2);    // while the top plates track
    wait_conversions(2);
    minimum_checked += 6;

    // A reset shorter than a clock phase, asserted and released while the clock is low
    @(negedge sample);
    #(5 * CYCLE + 1000) rst_n = 1'b0;
    #3000 check_reset_state("in a short reset");
    rst_n = 1'b1;
    wait_conversions(2);
    minimum_checked += 2;

    if (checked < minimum_checked)
      fail($sformatf("%0d settled conversions checked, at least %0d expected", checked, minimum_checked));
    $display("conversions = %0d, checked against the code definition = %0d", conversions, checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
