// Real-number model of the kirshunt chain from the shunt current to the comparator decision.

`timescale 1ps / 1ps

module kirshunt_model #(
    // FRONT END, REFERRED TO THE SHUNT
    parameter real SHUNT_OHM        = 0.1,
    parameter real CENTRE_V         = 50.0e-3,   // shunt voltage at the sign toggle
    parameter real GAIN             = 7.8125,    // shunt to top-plate differential at gain word 16
    parameter real OFFSET_V         = 0.0,
    parameter real BANDWIDTH_HZ     = 1.5e6,
    parameter real NOISE_V_RMS      = 185.0e-6,  // after the band limit
    parameter real AVDD_NOMINAL     = 1.2,
    parameter real AVDD_SENSITIVITY = 0.0,       // shunt volts per volt of AVDD
    parameter real RAIL_NOMINAL     = 3.3,
    parameter real RAIL_SENSITIVITY = 1.5e-3,    // shunt volts per volt of VRAIL

    // TRIM
    parameter real OFFSET_STEP_PLUS_V  = 100.0e-6,  // sign bit set, sources into the plus side
    parameter real OFFSET_STEP_MINUS_V = 100.0e-6,
    parameter real GAIN_STEP           = 0.0025,
    parameter int  GAIN_WORD_NOMINAL   = 16,

    // CONVERTER
    parameter real VREF                   = 0.4,
    parameter real DAC_ATTENUATION        = 1.0,  // top-plate step against the ideal step, top-plate parasitics
    parameter real COMPARATOR_OFFSET_V    = 0.0,  // at the top plates
    parameter real COMPARATOR_NOISE_V_RMS = 0.0,
    parameter time DECISION_DELAY         = 1000,

    parameter time STEP = 1000,
    parameter int  SEED = 1
) (
    input  real        current,        // shunt current in A
    input  real        avdd,
    input  real        vrail,
    input  logic [7:0] trim_offset,
    input  logic [4:0] trim_gain,
    input  logic       clk,
    input  logic       comp_enable,
    input  logic       sample,
    input  logic [8:0] dp,
    input  logic [8:0] dn,
    output logic       comp
);

  localparam real PI = 3.141592653589793;
  localparam real TAU = 1.0 / (2.0 * PI * BANDWIDTH_HZ);
  localparam real DECAY = $exp(-real'(STEP) * 1.0e-12 / TAU);
  localparam real UNIT_V = DAC_ATTENUATION * VREF / 256.0;  // one unit of 256 a side, dummy included

  // The pole is stepped as y += (1 - DECAY) (x - y), so white noise of this size at its input
  // leaves NOISE_V_RMS at its output.
  localparam real STEP_NOISE_V = NOISE_V_RMS * $sqrt((1.0 + DECAY) / (1.0 - DECAY));

  real    amplified = 0.0;  // differential amplifier output, V
  real    held = 0.0;       // top-plate differential at the sampling edge, V
  real    residue;          // top-plate differential at the decision, V
  logic   settled = 1'b0;
  integer front_seed = SEED;
  integer comparator_seed = SEED + 1;

  logic [8:0] sampled_dp = 'x;  // bottom plates at the sampling edge
  logic [8:0] sampled_dn = 'x;

  initial comp = 1'bx;

  // TRIM WORDS
  // The offset word is sign-magnitude, and each sign has its own mirror and so its own step.
  function automatic real offset_trim_v(input logic [7:0] word);
    if (word[7]) return OFFSET_STEP_PLUS_V * word[6:0];
    return -OFFSET_STEP_MINUS_V * word[6:0];
  endfunction

  function automatic real gain_trim(input logic [4:0] word);
    return 1.0 + GAIN_STEP * (real'(word) - GAIN_WORD_NOMINAL);
  endfunction

  // A reduction XOR stands in for $isunknown, which this Icarus has reported on known buses.
  function automatic logic unknown(input logic [35:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // FRONT END
  function automatic real input_v();
    return current * SHUNT_OHM - CENTRE_V + OFFSET_V + offset_trim_v(trim_offset)
        + AVDD_SENSITIVITY * (avdd - AVDD_NOMINAL) + RAIL_SENSITIVITY * (vrail - RAIL_NOMINAL);
  endfunction

  // Supply terms enter ahead of the band limit, as an input-referred figure from an AC run does.
  // The first step starts the pole on its target, as a transient from an operating point does.
  always begin
    #STEP;
    if (unknown({trim_offset, trim_gain})) begin
      amplified = 0.0;
      settled = 1'b0;
    end else begin
      real noise, target;
      noise = 0.0;
      if (NOISE_V_RMS > 0.0) noise = STEP_NOISE_V * $dist_normal(front_seed, 0, 1000000) / 1.0e6;
      target = GAIN * gain_trim(trim_gain) * (input_v() + noise);
      if (settled) amplified = amplified + (1.0 - DECAY) * (target - amplified);
      else amplified = GAIN * gain_trim(trim_gain) * input_v();
      settled = 1'b1;
    end
  end

  // TOP-PLATE SAMPLING
  always @(negedge sample) begin
    held = amplified;
    sampled_dp = dp;
    sampled_dn = dn;
  end

  function automatic real dac_v(input logic [8:0] plus, input logic [8:0] minus);
    integer weight [9] = '{1, 2, 4, 8, 16, 32, 64, 64, 64};
    real sum = 0.0;
    for (int k = 0; k < 9; k++) sum += weight[k] * ((plus[k] ? 1.0 : 0.0) - (minus[k] ? 1.0 : 0.0));
    return sum * UNIT_V;
  endfunction

  // CLOCK GATE
  // Latched while the clock is low, as the kit's sg13g2_lgcp_1 does.
  logic enable_latched = 1'b0;
  always @(clk or comp_enable) if (clk === 1'b0) enable_latched = comp_enable;
  wire comparator_clock = clk & enable_latched;

  // COMPARATOR
  // An unknown clock, control, trim word or top-plate charge leaves the decision unknown.
  always @(posedge comparator_clock) begin
    logic decision;
    real noise;
    decision = 1'bx;
    noise = 0.0;
    if (COMPARATOR_NOISE_V_RMS > 0.0)
      noise = COMPARATOR_NOISE_V_RMS * $dist_normal(comparator_seed, 0, 1000000) / 1.0e6;
    if (comparator_clock === 1'b1 && !unknown({trim_offset, trim_gain})) begin
      if (sample === 1'b1) begin
        residue = amplified;
        decision = residue + COMPARATOR_OFFSET_V + noise >= 0.0;
      end else if (sample === 1'b0 && !unknown({dp, dn, sampled_dp, sampled_dn})) begin
        residue = held + dac_v(dp, dn) - dac_v(sampled_dp, sampled_dn);
        decision = residue + COMPARATOR_OFFSET_V + noise >= 0.0;
      end
    end
    comp <= #DECISION_DELAY decision;
  end

endmodule
