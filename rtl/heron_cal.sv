// Successive-approximation search of the 5-bit bias code. While en is low the code rests at 16.
// Once en is high, the rising edge of each bit sets its trial code, the comparator is strobed at a
// falling edge, and the rising edge after the strobe keeps or clears the bit on the comparator's held
// decision (cmp_out high means the replica's gm R is above target, so the bit is cleared). Bits 4 to 2
// move the bias by 8 to 16 codes and take three cycles, strobed 2.5 cycles after their code; bits 1 and
// 0 take two, strobed 1.5 cycles after. The code is final at cycle 13 and done rises at cycle 14; cal_on
// powers the replica only while the search runs.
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
  localparam logic [3:0] LastCycle = 4'd15;

  logic [3:0] cycle;
  logic [2:0] trial_bit;
  logic       strobe_now;    // the next cycle strobes
  logic       decide_now;    // this edge decides trial_bit
  logic       strobe_cycle;  // high through each strobe cycle
  logic       strobe_late;   // strobe_cycle half a cycle later

  // Schedule of the search, by the count of edges since en rose
  always_comb begin
    strobe_now = 1'b0;
    decide_now = 1'b0;
    trial_bit  = 3'd0;
    case (cycle)
      4'd2:  strobe_now = 1'b1;
      4'd3: begin
        decide_now = 1'b1;
        trial_bit  = 3'd4;
      end
      4'd5:  strobe_now = 1'b1;
      4'd6: begin
        decide_now = 1'b1;
        trial_bit  = 3'd3;
      end
      4'd8:  strobe_now = 1'b1;
      4'd9: begin
        decide_now = 1'b1;
        trial_bit  = 3'd2;
      end
      4'd10: strobe_now = 1'b1;
      4'd11: begin
        decide_now = 1'b1;
        trial_bit  = 3'd1;
      end
      4'd12: strobe_now = 1'b1;
      4'd13: begin
        decide_now = 1'b1;
        trial_bit  = 3'd0;
      end
      default: ;
    endcase
  end

  // Strobe from the falling edge inside the strobe cycle to the rising edge that reads the decision
  assign cmp_clk = strobe_cycle & strobe_late;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_late <= 1'b0;
    else strobe_late <= strobe_cycle;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle        <= '0;
      code         <= ResetCode;
      strobe_cycle <= 1'b0;
      cal_on       <= 1'b0;
      done         <= 1'b0;
    end else if (!en) begin
      cycle        <= '0;
      code         <= ResetCode;
      strobe_cycle <= 1'b0;
      cal_on       <= 1'b0;
      done         <= 1'b0;
    end else if (cycle != LastCycle) begin
      cycle        <= cycle + 4'd1;
      strobe_cycle <= strobe_now;

      if (cycle == 4'd0) begin
        code   <= 5'b10000;
        cal_on <= 1'b1;
      end else if (cycle == LastCycle - 4'd1) begin
        done <= 1'b1;
      end else if (decide_now) begin
        // Decide the bit strobed in the cycle before, then set the next one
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
