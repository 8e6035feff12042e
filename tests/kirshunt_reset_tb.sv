`timescale 1ps / 1ps

module kirshunt_reset_tb;

  localparam time HALF_CYCLE = 6250;
  localparam int RESET_CYCLES = 8;
  localparam int RELEASED_CYCLES = 20;  // the first conversion and its strobe
  localparam int SHOWN = 10;

  // Clock, reset and comparator start unknown. The comparator stays unknown until its first
  // gated clock, because the model drives X before any decision.
  logic       clk;
  logic       rst_n;
  logic       comp;
  logic       sample, sign, valid, comp_enable;
  logic [8:0] dp, dn;
  logic [7:0] mag;

  real current_a = 0.3;
  real avdd = 1.2;
  real vrail = 3.3;

  kirshunt_sar dut (.*);

  kirshunt_model chain (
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

  // UNKNOWN COUNT
  integer unknowns = 0;
  integer looks = 0;
  integer strobes = 0;

  always @(posedge valid) strobes++;

  function automatic integer unknown_bits(input logic [29:0] bits);
    integer count = 0;
    for (int k = 0; k < 30; k++) if (bits[k] === 1'bx || bits[k] === 1'bz) count++;
    return count;
  endfunction

  // Only the track switches, bottom plates, comparator enable and strobe are defined in reset.
  task automatic look(input string where, input logic in_reset);
    logic [29:0] bits;
    integer found;
    bits = in_reset ? {sample, dp, dn, 9'b0, valid, comp_enable}
                    : {sample, dp, dn, sign, mag, valid, comp_enable};
    found = unknown_bits(bits);
    looks++;
    if (found > 0 && unknowns < SHOWN)
      $display("%0t ps %s: %0d unknown (sample %b dp %b dn %b sign %b mag %b valid %b comp_enable %b)",
               $time, where, found, sample, dp, dn, sign, mag, valid, comp_enable);
    unknowns += found;
  endtask

  initial begin
    #20000 clk = 1'b0;
    forever #HALF_CYCLE clk = ~clk;
  end

  initial begin
    #3000 rst_n = 1'b0;
    #1000 look("1 ns after reset, clock unknown", 1'b1);

    repeat (RESET_CYCLES) begin
      @(negedge clk) #1000 look("in reset, clock low", 1'b1);
      @(posedge clk) #1000 look("in reset, clock high", 1'b1);
    end

    // RELEASE
    // Released while the clock is high, as a synchronizer on the falling edge does.
    #1000 rst_n = 1'b1;
    #1000 look("1 ns after release", 1'b0);
    repeat (RELEASED_CYCLES) begin
      @(negedge clk) #1000 look("after release, clock low", 1'b0);
      @(posedge clk) #1000 look("after release, clock high", 1'b0);
    end

    $display("%0d looks at the outputs, VALID high %0d times after release", looks, strobes);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
