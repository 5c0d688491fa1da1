// Successive-approximation search of the 5-bit bias code. While en is low the code rests at 16.
// Once en is high, each bit takes two clock cycles: the first sets the trial bit, the second strobes the
// comparator, and the edge after the strobe keeps or clears the bit on the comparator's held decision
// (cmp_out high means the replica's gm R is above target, so the bit is cleared). The code is final at
// cycle 11 and done rises at cycle 12; cal_on powers the replica only while the search runs.
`timescale 1ns / 1ps

module heron_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic       cmp_clk,
    output logic       cal_on,
    output logic       done
);

  localparam logic [4:0] ResetCode = 5'd16;
  localparam logic [3:0] LastCycle = 4'd12;

  logic [3:0] cycle;
  logic [2:0] trial_bit;

  // Bit decided when the count is even: bit 4 at count 2, down to bit 0 at count 10
  assign trial_bit = 3'(4'd5 - {1'b0, cycle[3:1]});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= '0;
      code    <= ResetCode;
      cmp_clk <= 1'b0;
      cal_on  <= 1'b0;
      done    <= 1'b0;
    end else if (!en) begin
      cycle   <= '0;
      code    <= ResetCode;
      cmp_clk <= 1'b0;
      cal_on  <= 1'b0;
      done    <= 1'b0;
    end else if (cycle != LastCycle) begin
      cycle <= cycle + 4'd1;

      if (cycle == 4'd0) begin
        code   <= 5'b10000;
        cal_on <= 1'b1;
      end else if (cycle == LastCycle - 4'd1) begin
        done <= 1'b1;
      end else if (cycle[0]) begin
        cmp_clk <= 1'b1;
      end else begin
        // Decide the bit strobed in the cycle before, then set the next one
        cmp_clk <= 1'b0;
        code[trial_bit] <= ~cmp_out;
        if (trial_bit != 3'd0) begin
          code[trial_bit-3'd1] <= 1'b1;
        end else begin
          cal_on <= 1'b0;
        end
      end
    end
  end

endmodule
