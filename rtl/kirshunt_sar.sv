// Successive-approximation logic for the kirshunt converter back end.

`timescale 1ps / 1ps

module kirshunt_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic       sign,
    output logic [7:0] mag,
    output logic       valid,
    output logic       comp_enable  // gates the comparator clock for the nine decisions
);

  localparam logic [8:0] SAMPLE_PATTERN = 9'b101000000;  // DP8, DP6 (and DN8, DN6)

  logic [3:0] cycle;     // cycle whose falling edge was the last one
  logic [8:0] decision;

  wire [3:0] next_cycle = cycle + 4'd1;

  // Reset holds the top plates in hold with the bottom plates in the sampling pattern, so the
  // bootstrap capacitors charge. The first falling edge after reset starts a full-length track.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 4'd14;
      sample      <= 1'b0;
      dp          <= SAMPLE_PATTERN;
      dn          <= SAMPLE_PATTERN;
      decision    <= 9'd0;
      sign        <= 1'b0;
      mag         <= 8'd0;
      valid       <= 1'b0;
      comp_enable <= 1'b0;
    end else begin
      cycle <= next_cycle;

      case (next_cycle)
        // SAMPLING EDGE
        4'd4: begin
          sample      <= 1'b0;
          comp_enable <= 1'b1;
        end

        // SPLIT MSB
        4'd5: begin
          decision[8] <= comp;
          if (comp) begin
            dp[8] <= 1'b0;
            dn[7] <= 1'b1;
          end else begin
            dn[8] <= 1'b0;
            dp[7] <= 1'b1;
          end
        end

        // SECOND MSB
        4'd6: begin
          decision[7] <= comp;
          if (comp) dp[6] <= 1'b0;
          else      dn[6] <= 1'b0;
        end

        // BINARY BITS
        4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
          decision[13 - next_cycle] <= comp;
          if (comp) dn[12 - next_cycle] <= 1'b1;
          else      dp[12 - next_cycle] <= 1'b1;
        end

        4'd13: begin
          decision[0] <= comp;
          comp_enable <= 1'b0;
        end

        // RESULT
        4'd14: begin
          sign  <= decision[8];
          mag   <= decision[8] ? decision[7:0] : ~decision[7:0];
          valid <= 1'b1;
          dp    <= SAMPLE_PATTERN;
          dn    <= SAMPLE_PATTERN;
        end

        4'd15: begin
          valid  <= 1'b0;
          sample <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
