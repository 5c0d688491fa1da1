// d_cosim wrapper: one input and one output vector, so the port order is fixed for ngspice
`timescale 1ns / 1ps

module heron_cal_cosim (
    input  logic [3:0] in_vector,  // {cmp_out, en, rst_n, clk}
    output logic [7:0] out_vector  // {done, cal_on, cmp_clk, code[4:0]}
);

  logic [4:0] code;
  logic cmp_clk, cal_on, done;

  heron_cal calibration (
      .clk    (in_vector[0]),
      .rst_n  (in_vector[1]),
      .en     (in_vector[2]),
      .cmp_out(in_vector[3]),
      .code   (code),
      .cmp_clk(cmp_clk),
      .cal_on (cal_on),
      .done   (done)
  );

  assign out_vector = {done, cal_on, cmp_clk, code};

endmodule
