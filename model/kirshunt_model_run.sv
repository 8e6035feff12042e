// Continuous conversion of the model with the SAR logic, timed as the whole-macro deck and printing one line a code.

`timescale 1ps / 1ps

module kirshunt_model_run #(
    parameter real GAIN                   = 7.8125,
    parameter real OFFSET_V               = 0.0,
    parameter real BANDWIDTH_HZ           = 1.5e6,
    parameter real NOISE_V_RMS            = 185.0e-6,
    parameter real AVDD_NOMINAL           = 1.2,
    parameter real AVDD_SENSITIVITY       = 0.0,
    parameter real RAIL_NOMINAL           = 3.3,
    parameter real RAIL_SENSITIVITY       = 1.5e-3,
    parameter real OFFSET_STEP_PLUS_V     = 100.0e-6,
    parameter real OFFSET_STEP_MINUS_V    = 100.0e-6,
    parameter real GAIN_STEP              = 0.0025,
    parameter real DAC_ATTENUATION        = 1.0,
    parameter real COMPARATOR_OFFSET_V    = 0.0,
    parameter real COMPARATOR_NOISE_V_RMS = 0.0,
    parameter int  SEED                   = 1
) ();

  localparam real PI = 3.141592653589793;
  localparam time CONVERSION = 200000;

  // INPUTS
  real    current_ma = 500.0;
  real    amplitude_ma = 0.0;  // sine on the current
  real    frequency_hz = 400.0e3;
  real    slope_ma_per_us = 0.0;
  real    ripple_mv = 0.0;     // AVDD, peak to peak at 1 MHz
  integer offset_pins = 0;     // TRIM_OFS as the pins carry it
  integer gain_word = 16;
  integer conversions = 1;
  integer printed = 0;

  real        current, avdd, vrail;
  logic [7:0] trim_offset;
  logic [4:0] trim_gain;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp, sample, sign, valid, comp_enable;
  logic [8:0] dp, dn;
  logic [7:0] mag;

  kirshunt_model #(
      .GAIN(GAIN), .OFFSET_V(OFFSET_V), .BANDWIDTH_HZ(BANDWIDTH_HZ), .NOISE_V_RMS(NOISE_V_RMS),
      .AVDD_NOMINAL(AVDD_NOMINAL), .AVDD_SENSITIVITY(AVDD_SENSITIVITY), .RAIL_NOMINAL(RAIL_NOMINAL),
      .RAIL_SENSITIVITY(RAIL_SENSITIVITY), .OFFSET_STEP_PLUS_V(OFFSET_STEP_PLUS_V),
      .OFFSET_STEP_MINUS_V(OFFSET_STEP_MINUS_V), .GAIN_STEP(GAIN_STEP), .DAC_ATTENUATION(DAC_ATTENUATION),
      .COMPARATOR_OFFSET_V(COMPARATOR_OFFSET_V), .COMPARATOR_NOISE_V_RMS(COMPARATOR_NOISE_V_RMS), .SEED(SEED)
  ) model (
      .current, .avdd, .vrail, .trim_offset, .trim_gain, .clk, .comp_enable, .sample, .dp, .dn, .comp
  );

  kirshunt_sar sar (.clk, .rst_n, .comp, .sample, .dp, .dn, .sign, .mag, .valid, .comp_enable);

  initial begin
    void'($value$plusargs("current_ma=%f", current_ma));
    void'($value$plusargs("amplitude_ma=%f", amplitude_ma));
    void'($value$plusargs("frequency_hz=%f", frequency_hz));
    void'($value$plusargs("slope_ma_per_us=%f", slope_ma_per_us));
    void'($value$plusargs("ripple_mv=%f", ripple_mv));
    void'($value$plusargs("offset_pins=%d", offset_pins));
    void'($value$plusargs("gain_word=%d", gain_word));
    void'($value$plusargs("conversions=%d", conversions));
    trim_offset = offset_pins[7:0];
    trim_gain = gain_word[4:0];

    // WATCHDOG
    #(CONVERSION * (conversions + 2));
    $display("stopped after %0d codes", printed);
    $finish;
  end

  // CLOCK AND RESET
  // As in the whole-macro deck: the clock first rises at 12.5 ns and reset lifts at 15.5 ns, so
  // the first falling edge, at 18.75 ns, starts the first track.
  initial begin
    #12500;
    forever begin
      clk = 1'b1;
      #6250 clk = 1'b0;
      #6250;
    end
  end

  // Reset falls just after time 0, so the logic sees the edge.
  initial begin
    #1 rst_n = 1'b0;
    #15499 rst_n = 1'b1;
  end

  // SHUNT AND SUPPLIES
  // Updated half a model step off its own steps, so the order of the two loops does not matter.
  function automatic real seconds();
    return $realtime * 1.0e-12;
  endfunction

  always begin
    current = 1.0e-3 * (current_ma + slope_ma_per_us * seconds() * 1.0e6
                        + amplitude_ma * $sin(2.0 * PI * frequency_hz * seconds()));
    avdd = AVDD_NOMINAL + 0.5e-3 * ripple_mv * $sin(2.0 * PI * 1.0e6 * seconds());
    vrail = RAIL_NOMINAL;
    if ($time == 0) #500;
    else #1000;
  end

  // CODES
  // Read 3 ns after VALID rises, as the whole-macro reader does.
  always @(posedge valid) begin
    #3000;
    $display("code %b %b", sign, mag);
    printed++;
    if (printed == conversions) $finish;
  end

endmodule
