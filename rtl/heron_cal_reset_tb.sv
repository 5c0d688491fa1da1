`timescale 1ns / 1ps

module heron_cal_reset_tb;

  localparam real PeriodNs = 50.0;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp_out;
  logic [4:0] code;
  logic       cmp_clk;
  logic       cal_on;
  logic       done;

  int     checks = 0;
  int     unknowns = 0;
  integer seed = 11;

  heron_cal dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .cmp_out(cmp_out),
      .code   (code),
      .cmp_clk(cmp_clk),
      .cal_on (cal_on),
      .done   (done)
  );

  // Each output bit that is x or z counts once
  task automatic look(string phase);
    logic [7:0] outputs;
    int found = 0;
    outputs = {done, cal_on, cmp_clk, code};
    checks++;
    for (int i = 0; i < 8; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    end
    if (found > 0) begin
      unknowns += found;
      $display("UNKNOWN at %0t (%s): code %b, cmp_clk %b, cal_on %b, done %b",
               $time, phase, code, cmp_clk, cal_on, done);
    end
  endtask

  function automatic logic coin();
    return 1'($random(seed));
  endfunction

  // One clock period with random cmp_out, looked at after each edge
  task automatic run_cycles(int n, string phase);
    repeat (n) begin
      cmp_out = coin();
      #(PeriodNs / 2 - 1) clk = 1'b1;
      #1 look(phase);
      #(PeriodNs / 2 - 1) clk = 1'b0;
      #1 look(phase);
    end
  endtask

  // en held for a random 1 to 32 cycles at a time, so that some searches finish
  task automatic run_random_en(int n, string phase);
    int left = n;
    int span;
    while (left > 0) begin
      span = 1 + ($random(seed) & 31);
      if (span > left) span = left;
      en = coin();
      run_cycles(span, phase);
      left -= span;
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset with every input unknown
    #10 rst_n = 1'b0;
    repeat (20) #5 look("reset, inputs unknown");

    // Reset with inputs random, the clock among them
    repeat (200) begin
      #5;
      clk = coin();
      en = coin();
      cmp_out = coin();
      #1 look("reset, inputs random");
    end

    // Released with en low, then en random
    clk = 1'b0;
    en  = 1'b0;
    #10 rst_n = 1'b1;
    #1 look("after reset");
    run_cycles(8, "after reset, en low");
    run_random_en(400, "after reset, en random");

    // Reset again in the middle of a search, inputs going unknown while it is held
    en = 1'b1;
    run_cycles(5, "search before the second reset");
    #10 rst_n = 1'b0;
    en = 1'bx;
    cmp_out = 1'bx;
    #1 look("second reset, inputs unknown");
    repeat (20) begin
      #(PeriodNs / 2 - 1) clk = ~clk;
      #1 look("second reset, clock running, inputs unknown");
    end
    clk = 1'b0;
    en = 1'b1;
    #10 rst_n = 1'b1;
    run_random_en(200, "after the second reset, en random");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
